Common-mode range of one Rasbiq transconductor and the buffer at codes 0 and 15
.include ../cells/rasbiq.spice
* The extracted core is flat, so the cell under test comes from its schematic.
.include ../cells/transconductor.spice
.include harness.spice

* CELL UNDER TEST
* Inputs at the signal reference and output held at 1.65 V, where the filter loop holds it.
* The devices of the cell and the buffer are probed by name, which an extracted block renumbers,
* so this bench runs on the schematic blocks (--schematic). At DC the extraction adds only capacitance.
Xbias vdd 0 iref trim0 trim1 trim2 trim3 pd vbt vbb pdb bias
Xcore vdd 0 vref vref vbt n2 pd pdb core ; the real load on vbt
Xcell vdd 0 vref vref held vbt vdd cell_tail transconductor
Vhold held 0 dc 1.65

* BUFFER
* Unity gain at the signal reference, as it follows n2.
Xbuffer vdd 0 vref follower follower vbb pd buffer

.control
* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

foreach trim 0 15
  alterparam code = $trim
  reset
  op

  * TRANSCONDUCTOR
  let supply = v(vdd)
  let reference = v(vref)
  let held = v(held)
  let tail = v(cell_tail)
  let diode = v(xcell.mirror)
  let sink = v(xcell.sink1)
  let diode_pair_vgs = @n.xcell.xm1.nsg13_hv_pmos[vgs]
  let diode_pair_vdss = @n.xcell.xm1.nsg13_hv_pmos[vdss]
  let output_pair_vgs = @n.xcell.xm2.nsg13_hv_pmos[vgs]
  let output_pair_vdss = @n.xcell.xm2.nsg13_hv_pmos[vdss]
  let tail_vdss = @n.xcell.xmta.nsg13_hv_pmos[vdss]
  let tail_vds = @n.xcell.xmta.nsg13_hv_pmos[vds]
  let sink_vdss = @n.xcell.xm4a.nsg13_hv_nmos[vdss]
  let iref_pin = v(iref)
  wrdata common_mode_cell_$trim supply reference held tail diode sink diode_pair_vgs diode_pair_vdss output_pair_vgs output_pair_vdss tail_vdss tail_vds sink_vdss iref_pin

  * BUFFER
  let buffer_input = v(vref)
  let buffer_output = v(follower)
  let buffer_diode = v(xbuffer.mirror)
  let buffer_first = v(xbuffer.first)
  let feedback_pair_vgs = @n.xbuffer.xm1.nsg13_hv_pmos[vgs]
  let feedback_pair_vdss = @n.xbuffer.xm1.nsg13_hv_pmos[vdss]
  let input_pair_vgs = @n.xbuffer.xm2.nsg13_hv_pmos[vgs]
  let input_pair_vdss = @n.xbuffer.xm2.nsg13_hv_pmos[vdss]
  let buffer_tail_vdss = @n.xbuffer.xmt1.nsg13_hv_pmos[vdss]
  wrdata common_mode_buffer_$trim supply buffer_input buffer_output buffer_diode buffer_first feedback_pair_vgs feedback_pair_vdss input_pair_vgs input_pair_vdss buffer_tail_vdss
  destroy all
end
.endc
.end
