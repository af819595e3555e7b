One Rasbiq transconductor on the bias block at every code
.include ../cells/bias.spice
* The extracted core is flat, so the cell under test comes from its schematic.
.include ../cells/transconductor.spice
.include harness.spice
.param drive=0

* CELL UNDER TEST
* Inputs at the signal reference and output held at 1.65 V, where the filter loop holds it.
* Run one drives the input for gm; run two drives the held output for the output conductance.
Xbias vdd 0 iref trim0 trim1 trim2 trim3 pd vbt vbb pdb bias
Vcell vdd cell_vdd 0
Xcell cell_vdd 0 inp vref held vbt vdd tail transconductor
Vinput inp vref dc 0 ac {1-drive}
Vhold held 0 dc 1.65 ac {drive}

.control
* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $trim
  alterparam drive = 0
  reset
  op
  wrdata cell_op_$trim i(vcell) v(xcell.mirror)
  ac lin 1 1 1
  wrdata cell_gm_$trim i(vhold)
  destroy all
  alterparam drive = 1
  reset
  ac lin 1 1 1
  wrdata cell_go_$trim i(vhold)
  destroy all
end
.endc
.end
