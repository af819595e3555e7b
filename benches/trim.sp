Trim search of Rasbiq at every code
.include ../cells/rasbiq.spice
.include ../cells/rasbiq4.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice

* SIGNAL
Vsig vsig 0 dc 1.65 ac 1
Rvin vsig vin 10k

* RESPONSE CODES
* The datasheet's runs set every_code to 1 for the response of all 16 codes.
.param every_code=0
.csparam every_code_run={every_code}

* DEVICE UNDER TEST
.if (sections == 2)
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq4
Xsection_wire 0 xdut.n2a section_wire ; estimated wiring between the sections
.else
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq
.endif
Xwires 0 xdut.vbt xdut.vbb xdut.n2 vout wire_loads ; estimated top-level wiring


.control
* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* OPERATING POINTS
* Every code, so that a half-started circuit at any code is seen.
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $trim
  reset
  op
  wrdata trim_op_$trim v(vout) v(vin)
  destroy all
end

* RESPONSES
* The search leaves the responses of the codes it tried, the picked code and its neighbour among
* them. A run that sets every_code, for the datasheet, takes all 16 in its place.
if every_code_run = 1
  foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code = $trim
    reset
    ac dec 40 1k 10meg
    wrdata trim_ac_$trim v(vout) v(vsig)
    destroy all
  end
else
.include trim_search.ctl
end
.endc
.end
