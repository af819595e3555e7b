Offset of the Rasbiq core alone, its tails biased at the top trim code
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/transconductor.spice
.include harness.spice

* SIGNAL
Vsig vsig 0 dc 1.65
Rvin vsig vin 10k

* CORE ON THE BIAS BLOCK
* core_cell picks the core, 0 for the second-order core and 1 or 2 for section A or B. The .if lines
* read a copy of it in braces, because signoff looks for a row's condition only in expressions.
.param core_cell=0
.param core_choice={core_cell}
Xbias vdd 0 iref trim0 trim1 trim2 trim3 pd vbt vbb pdb bias
.if (core_choice == 1)
Xcore vdd 0 vin vref vbt n2 pd pdb section_a
.elseif (core_choice == 2)
Xcore vdd 0 vin vref vbt n2 pd pdb section_b
.else
Xcore vdd 0 vin vref vbt n2 pd pdb core
.endif

.control
* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* The top code gives the largest tail current and so the largest mirror residual.
alterparam code = 15
reset
op
wrdata core_op.txt v(n2) v(vin)
.endc
.end
