* DEFAULTS
.param code=7 adc_switch=1 supply_ac=0 ramp=10u pd=0 iref_current=1u iref_resistance=50meg vref_level=1.65
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* SUPPLY
* Operating points and AC take the dc values; a transient starts at zero and ramps.
Vsupply vsupply 0 dc {vdd} ac {supply_ac} pwl(0 0 {ramp} {vdd})
Rsupply vsupply vdd 1

* REFERENCE CURRENT
Iref vdd iref dc {iref_current} pwl(0 0 {ramp} {iref_current})
Riref vdd iref {iref_resistance}

* SIGNAL REFERENCE
Vvref vref_source 0 dc {vref_level} pwl(0 0 {ramp} {vref_level})
Rvref vref_source vref 1k

* TRIM PINS
Vtrim0 trim0_source 0 dc {vdd*bit0} pwl(0 0 {ramp} {vdd*bit0})
Vtrim1 trim1_source 0 dc {vdd*bit1} pwl(0 0 {ramp} {vdd*bit1})
Vtrim2 trim2_source 0 dc {vdd*bit2} pwl(0 0 {ramp} {vdd*bit2})
Vtrim3 trim3_source 0 dc {vdd*bit3} pwl(0 0 {ramp} {vdd*bit3})
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k

* POWER-DOWN PIN
* Driven like the trim pins, low unless a bench sets pd.
Vpd pd_source 0 dc {vdd*pd} pwl(0 0 {ramp} {vdd*pd})
Rpd pd_source pd 1k
