Loop gain of the Rasbiq output buffer alone into the ADC load
.include ../cells/buffer.spice
.include harness.spice
.include adc.spice
.param inject=0

* BIAS
* An ideal current into a copy of the bias block's buffer diode (XMPB), at the 0.96 uA
* that its copy of the input mirror gives.
Ivbb vbb 0 dc 0.96u
XMPB vbb vbb vdd vdd sg13_hv_pmos w=4u l=2u

* INPUT AT THE FILTER'S RESTING LEVEL
Vinp inp 0 dc 1.65

* BUFFER IN UNITY GAIN
Xbuffer vdd 0 inp inn vout vbb pd buffer

* TIAN PROBE
Vprobe vout inn dc 0 ac {1-inject}
Iprobe 0 vout dc 0 ac {inject}

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
.include tian_probe.ctl
.endc
.end
