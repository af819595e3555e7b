Tail-bias current of the Rasbiq bias block at three trim codes
.include ../cells/bias.spice
.include harness.spice

* BIAS BLOCK ALONE
Xbias vdd 0 iref trim0 trim1 trim2 trim3 pd vbt vbb pdb bias

* TAIL COPIES
* Two copies of one transconductor's tail, both halves each. Their drains are held where the
* pairs' sources sit at typical: 2.42 V for a pair whose well is its tail, 2.68 V on the quiet well.
XMTa tail_low vbt vdd vdd sg13_hv_pmos w=6u l=6u
XMTb tail_low vbt vdd vdd sg13_hv_pmos w=6u l=6u
XMTc tail_high vbt vdd vdd sg13_hv_pmos w=6u l=6u
XMTd tail_high vbt vdd vdd sg13_hv_pmos w=6u l=6u
Vlow tail_low 0 dc 2.42
Vhigh tail_high 0 dc 2.68

.control
* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
foreach trim 0 6 15
  alterparam code = $trim
  reset
  op
  wrdata bias_$trim i(vlow) i(vhigh) v(vbt)
  destroy all
end
.endc
.end
