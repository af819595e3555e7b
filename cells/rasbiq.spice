.subckt rasbiq vdd vss vin vref iref trim0 trim1 trim2 trim3 pd vout

* BLOCKS
Xbias vdd vss iref trim0 trim1 trim2 trim3 pd vbt vbb pdb bias
Xcore vdd vss vin vref vbt n2 pd pdb core
Xbuffer vdd vss n2 vout vout vbb pd buffer ; unity gain, inn tied to vout

* WIRE LOADS
XCP1 vbt vss cparasitic c=10f ; tail bias across the core
XCP2 vbb vss cparasitic c=5f
XCP3 n2 vss cparasitic c=5f ; core to buffer
XCP4 vout vss cparasitic c=10f ; to the pin

.ends rasbiq
