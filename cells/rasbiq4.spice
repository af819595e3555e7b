.subckt rasbiq4 vdd vss vin vref iref trim0 trim1 trim2 trim3 pd vout

* BLOCKS
* One bias line and one trim code set all eight tails, so both sections share one f0.
Xbias vdd vss iref trim0 trim1 trim2 trim3 pd vbt vbb pdb bias
Xsection_a vdd vss vin vref vbt n2a pd pdb section_a ; Q 0.541
Xsection_b vdd vss n2a vref vbt n2 pd pdb section_b ; Q 1.307
Xbuffer vdd vss n2 vout vout vbb pd buffer ; unity gain, inn tied to vout

.ends rasbiq4
