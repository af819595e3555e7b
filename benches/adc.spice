* ADC SAMPLING SWITCH
* Static in operating points and AC, set by adc_switch; clocked at 1 MS/s with a
* 500 ns acquisition in a transient once the supply is up.
Vclock clock_source 0 dc {vdd*adc_switch} pulse(0 {vdd} {ramp} 2n 2n 496n 1u)
Vclockb clockb_source 0 dc {vdd*(1-adc_switch)} pulse({vdd} 0 {ramp} 2n 2n 496n 1u)
Rclock clock_source clock 100
Rclockb clockb_source clockb 100
XMadcn vout clock vadc 0 sg13_hv_nmos w=2u l=0.45u
XMadcp vout clockb vadc vdd sg13_hv_pmos w=4u l=0.4u
XCadc vadc 0 cap_cmim w=36.5u l=36.5u ; 2 pF

* ADC INPUT LEAKAGE
* Gives the held node a DC path, so an operating point exists with the switch open.
* Its 2 ms time constant is negligible over a 500 ns hold.
Rleak vadc vref_source 1g
