.subckt rasbiq vdd vss vin vref iref trim0 trim1 trim2 trim3 pd vout

* BLOCKS
Xbias vdd vss iref trim0 trim1 trim2 trim3 pd vbt vbb pdb bias
Xcore vdd vss vin vref vbt n2 pd pdb core
Xbuffer vdd vss n2 vout vout vbb pd buffer ; unity gain, inn tied to vout


.ends rasbiq
