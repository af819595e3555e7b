Operating point of Rasbiq inside the core at every code
.include ../cells/rasbiq.spice
.include ../cells/rasbiq4.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice

* SIGNAL
Vsig vsig 0 dc 1.65
Rvin vsig vin 10k

* DEVICE UNDER TEST
.csparam two_sections={sections}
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

* The diode nodes are nets of the extracted core, named by the layout's labels.
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $trim
  reset
  op
  if two_sections = 2
    wrdata offset_budget_sections_$trim v(vout) v(vin) v(xdut.n2) v(xdut.n2a) v(xdut.xsection_a.xg1_mirror) v(xdut.xsection_a.xg2_mirror) v(xdut.xsection_a.xgq_mirror) v(xdut.xsection_a.xg3_mirror) v(xdut.xsection_b.xg1_mirror) v(xdut.xsection_b.xg2_mirror) v(xdut.xsection_b.xgq_mirror) v(xdut.xsection_b.xg3_mirror)
  else
    wrdata offset_budget_op_$trim v(vout) v(vin) v(xdut.n2) v(xdut.xcore.n1) v(xdut.xcore.xg1_mirror) v(xdut.xcore.xg2_mirror) v(xdut.xcore.xgq_mirror) v(xdut.xcore.xg3_mirror)
  end
  destroy all
end
.endc
.end
