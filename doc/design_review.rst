Design review
=============

The plan was reviewed before any design work, by reading and by hand arithmetic on the kit's parameters, and a second review added one case later. A review of the layout, model and datasheet plan added R9 to R13, and a review of the first whole circuit added F1 to F3. A review of the drawn core and of the IP in use added F4 to F12, a review of the plan beyond the specification (input range, power-down, the bias and buffer drawn, the assembled IP and the fourth-order variant) added R14 to R18, a review of the IP with its filtered pair wells added F13 and F14, a review of the quiet-well plan added R19 and R20, and a review of the fourth-order variant added F15 to F17. Each finding below is folded into the design, stands in signoff/pending or is recorded, eases no limit, and has a test or run that covers it.

Unless a row says otherwise, the results column of rows R1 to F3 gives what ``signoff run signoff/rasbiq.toml`` showed on 2026-12-25, before the changes that rows F4 to R18 caused (the design at commit 584e7a9), with the core drawn and extracted (capacitance of the wiring included) and the bias and buffer as schematic transistors with estimated wire loads. signoff labels every such row "met on the schematic", because two of its three cells are schematic; the core in those runs is the extracted one. Figures of the drawn core alone come from ``signoff run signoff/core.toml`` on the same day.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 20 22 24

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - R1
     - gm grows only as I^0.68 at the pairs' inversion level, so 11 + code units gave 1.81:1 in f0 against a 1.9:1 spread, and ss at 85 C with high capacitance fell short of 190 kHz at code 15.
     - high
     - Tail current of 8 fixed units plus 1, 2, 4 and 8 (2.9:1 in current), typical at code 6 or 7.
     - Trim bench at every corner and temperature with the project rows corner_frequency_margin (193.8 to 205.9 kHz) and trim_code_inside (codes 1 to 14). The cell bench fits gm against tail current over the 16 codes.
     - Exponent 0.64 to 0.68 over the nine points (0.661 at tt 27 C). Slow 85 C picks code 13 at 198.8 kHz (code 15 gives 211.0 kHz). Fast -40 C picks code 1 at 200.7 kHz (code 0 gives 184.7 kHz). Typical picks code 6 at 197.3 kHz. With the drawn core the picked codes are 3, 6 and 9 at tt (-40, 27, 85 C), 5, 9 and 13 at slow and 1, 4 and 6 at fast. The slow hot end now has two codes to spare and typical sits at code 6, so the trim unit was not re-centred after the extraction. The fast cold end stays at code 1, as before. Met.
   * - R2
     - The offset budget took the largest mirror residual e (ss, 85 C, top code) with the typical cell gain, so 2e/A came to 2.1 to 2.8 mV.
     - high
     - Budget e and A at the same corner: A of at least 650 at ss, 85 C and the top code.
     - Project rows offset_schematic (within 1.5 mV at every corner and temperature) and cell_gain (at least 650 at code 15). The cell bench prints VK - 1.65 V and A.
     - At slow 85 C and code 15 the cell has A = 1570 and VK - 1.65 V = +445 mV. The lowest A is 1556 (fast 85 C). Worst offset -0.49 mV at slow 85 C for the whole IP, and -0.64 mV for the extracted core alone at the top code (core_offset of signoff/core.toml). Met.
   * - R3
     - The mirror pole (1 to 2.3 MHz) adds excess phase, so Q rises to 0.74 to 0.9 and the -3 dB point moves 6 to 19% above gm/(2 pi sqrt(C1 C2)).
     - medium
     - Size for the simulated -3 dB point. C1/C2 is 4/11 units (0.36) with 0.5 um mirror segments.
     - Trim bench prints peaking_db at all nine points; project row peaking (under 0.2 dB at typical).
     - Peaking 0.009 dB at tt 27 C and at most 0.034 dB at any point. The wiring on the mirror nodes raised Q a little against the schematic (0.0002 dB at tt). Met.
   * - R4
     - A buffer mirror large enough for 0.5 mV sigma makes the second-stage gate so large that the second pole falls below the gain-bandwidth.
     - high
     - Second stage at the mirror's W/L scaled by current with a 1 um channel, first-stage mirror of 21 um2, buffer sigma budgeted at 1.5 mV.
     - Loop bench at every corner with the switch open and closed; dc bench offset_sigma over 30 samples.
     - Phase margin 59.0 deg (fast, switch closed) to 96.5 deg (slow, open), 64.7 deg at typical with the switch closed, after the compensation change of F1. Sigma 2.06 mV for the whole IP (see R5). Met.
   * - R5
     - Mirror width mismatch (3 nm absolute) was left out of the sigma budget, which is 2.1 mV a cell at 0.15 um.
     - medium
     - Mirror segments 0.5 um wide in a stack of four; width, threshold and buffer terms in the budget.
     - dc bench offset_sigma over 30 samples.
     - 2.06 mV with the extracted core, against 1.42 mV for the same 30 seeds with the schematic core. The two netlists hand the draws to the devices in a different order, so the same seed is not the same sample. In a rerun of the dc bench's deck outside signoff at tt with seeds 31 to 90, the schematic core gave 1.69 mV and the extracted core 1.80 mV, so most of the step is the draw. Met, with less room than the schematic figure suggested.
   * - R6
     - The model took f0 from the drawn capacitors and had no term for the mirror's excess phase.
     - medium
     - Node capacitance from an AC run of the loaded node, one pole-zero pair a cell from a one-cell run.
     - Model bench at all three corners, and its row model_agreement.
     - The bench reads C1 and C2 at their operating points with n1 and n2 held (4.19 to 4.87 pF and 9.32 to 11.24 pF against the drawn 3.51 and 9.66 pF), and the mirror pole from one cell loaded with G3's drawn wiring. The model's corner is +0.22 to +0.33% from the transistors' in the full run. Taken from the schematic cell alone, the pole put it about 2% low (doc/failures, Model corner low on the schematic cell). Met.
   * - R7
     - The mirror and long pairs exceed the 10 um that the hv models were fitted for.
     - medium
     - Series stacks of segments of 10 um or less; widths over 10 um as fingers.
     - scripts/check_devices.py, run on the cells by ``make test``, with a good and a bad netlist in tests/cases/.
     - 70 devices, all inside the fitted range. The bad netlist's five faults are found, including an nmos at 0.42 um, which is legal only for a pmos.
   * - R8
     - ngspice falls back to a transient operating point from zero when every method fails, which leaves a half-started filter whose AC means nothing.
     - low
     - Every deck turns the fallback off (``optran 1 1 1 0 0 0``). The trim bench prints op_error_mv, the worst vout - vin over its 16 operating points, and gives no other figure past 50 mV.
     - Project row operating_point (at most 50 mV) and the planted fault transient_operating_point, which removes the convergence aids and leaves the fallback on.
     - The fault is caught at all nine points: op_error_mv of 1636 to 1640 mV. In a separate ``signoff sim`` of the trim bench at tt and 27 C on a copy with the aids removed and the fallback off, every operating point failed with an ngspice error instead. Met.
   * - S1
     - No row held the Butterworth shape. With the node capacitances equal, Q is about 1, the trim still finds 200 kHz, and a response with 1.25 dB of peaking passes every row.
     - medium
     - The trim bench prints gain100k_db, the gain at 100 kHz against DC at the picked code, and the project row butterworth_shape holds it within 0.3 dB of the Butterworth -0.26 dB at every corner and temperature. It catches a low Q as well as a high one.
     - Project row butterworth_shape; planted fault split_capacitor_array (three C2 units wired to n1); known-answer tests of the measure (Q of 1 gives +1.2 dB, Q of 0.5 gives -0.87 dB).
     - -0.09 to -0.26 dB over the nine points. When the fault was first planted, a ``signoff sim`` of the trim bench at tt on a patched copy (schematic core) still found 196.6 kHz at code 3 and passed every locked row of the trim bench, while peaking was 2.0 dB. On the extracted core the fault redraws the array (R9) and gain100k_db is +1.83 to +2.13 dB at the nine points, all outside butterworth_shape. Met.
   * - R9
     - A fault planted in a drawn block's schematic no longer reaches the simulation, because rasbiq.toml simulates the netlist extracted from the GDS.
     - high
     - split_capacitor_array patches layout/core.py together with cells/core.spice, and its [[fault]] build (``make -B layout``) redraws the GDS before the rows are rerun.
     - The faults check of ``signoff run signoff/rasbiq.toml`` on the extracted core.
     - Caught by butterworth_shape at all nine points, gain100k_db +1.83 to +2.13 dB. Met.
   * - R10
     - The extracted core is flat, so a bench that instantiates one transconductor loses its subcircuit.
     - high
     - benches/cell.sp includes cells/transconductor.spice itself. The cell under test is the schematic cell, loaded by the bias block and the extracted core on vbt, so the cell figures are schematic figures.
     - Cell bench at the three corners after the core was drawn.
     - Before the include, ngspice stopped on an unknown subcircuit at every point. After it, cell_gain is 1556 to 2516 over the nine points. The model bench includes it as well and loads the cell with G3's wiring from the extracted netlist; it runs at the three corners in the full run. Met.
   * - R11
     - A C1 scaled by 1.1 moves the trimmed response too little for any row to catch it.
     - medium
     - The model fault must change Q or the DC gain by a wide margin after trim, and the model bench prints the model's own gain at 100 kHz.
     - The planted fault swapped_capacitor_nodes (the four-unit and eleven-unit groups wired to each other's node, in the schematic and in layout/core.py) and the project row model_shape on the model's own gain at 100 kHz.
     - Q rises near 2.75 times and the model's gain at 100 kHz goes from -0.22 to -0.06 dB to +4.82 to +5.72 dB at the three corners, all outside model_shape (at most +0.04 dB). Met.
   * - R12
     - Common-mode limits taken at the three locked corners alone miss the worst floor of the diode-side input.
     - medium
     - The datasheet's common-mode table covers all nine corner and temperature points at codes 0 and 15.
     - Cell bench operating points at the nine points and both end codes.
     - The datasheet's common-mode table from ``make datasheet-runs``. The tightest floor is that of the diode-side input at slow, 85 C, code 15: VK is 2.095 V and the floor 1.49 V, 131 mV below a 60 mVpp signal at 1.65 V (the review estimated 1.47 V). At the code that the trim picks there (13) it is lower still. Met.
   * - R13
     - An even but not fourfold finger count leaves the pair's end dummies on the mirror node.
     - medium
     - Four fingers a side, each side two 2-finger devices of 7.5 um fingers, drawn as dummy AABBBBAA dummy so that the row ends in the tail diffusion. Each dummy's gate and diffusions are tied to the tail.
     - LVS of ``signoff run signoff/core.toml``; butterworth_shape on the extracted core.
     - LVS matches 63 devices and 6 ports, DRC finds no violation, and butterworth_shape is -0.09 to -0.26 dB. Met.
   * - F1
     - The buffer's loop gain flattened near -5 to -10 dB above its unity-gain point, leaving 11.2 dB of gain margin at slow with the switch open.
     - medium
     - The nulling resistor goes from twice to 1.5 times 1/gm of the second stage (about 25 kOhm), which halves the flat level, and Cc grows from 1.0 to 1.33 pF to win back phase. The loop bench prints gm_db, and the project row gain_margin holds at least 10 dB at every corner, switch open and closed.
     - Loop bench at every corner in the full run, and at the five crossing points (Crossings of the ranges).
     - Gain margin 15.8 dB (slow, open) to 35.4 dB (fast, closed); phase margin 59.0 to 96.5 deg. At the crossings the least are 15.6 dB and 59.1 deg. Met.
   * - F2
     - The DC gain gm1/gm2 spread with a sigma of 0.10 to 0.115 dB over the 30 samples, set by the 8 um2 tails.
     - medium
     - Each tail is two 6 um by 6 um pmos (72 um2 at the same W/L of 2), and the four tails sit in one common-centroid array G1 G2 GQ G3 G3 GQ G2 G1 in an n-well at vdd. The project rows dc_gain_samples (every sample inside 0.5 dB) and dc_gain_sigma (our aim of 0.06 dB) hold it.
     - dc bench over the 30 samples at tt, -40, 27 and 85 C.
     - Sigma 0.044 to 0.053 dB, worst sample +0.119 dB (-40 C). Met.
   * - F3
     - f0 at a fixed code moves with temperature and supply, by about 16% either way over temperature with a constant iref.
     - low
     - The datasheet states it, with the curve of f0 against temperature and supply at one code and what iref must do to hold f0.
     - Trim bench at a fixed code over temperature and supply, recorded.
     - The datasheet's table of f0 at code 6 from ``make datasheet-runs``. At tt f0 is +19.3% at -40 C and -12.9% at 85 C against 27 C, and moves by less than 0.5% over 3.0 to 3.6 V. To hold it, iref must scale by 0.766 at -40 C and 1.218 at 85 C, within 2.1% of a current proportional to absolute temperature. Recorded.

Rows F4 to F12, R14, R15 and R17 take their results from ``signoff run signoff/rasbiq.toml`` and ``signoff run signoff/core.toml`` of 2026-12-25 after the changes that they caused: the core drawn with its dummies, power-down switches and pair-well filter, and the bias and buffer schematic. The power-down figures come from ``signoff sim signoff/rasbiq.toml powerdown`` of the same day on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 20 22 24

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - F4
     - G1's tail halves alone sat at the edge of the tail array's well, so an edge shift on them alone would move the DC gain gm1/gm2.
     - medium
     - A dummy tail at each end of the array, gate, source and drain on vdd, with the well and its tie extended over them.
     - LVS of ``signoff run signoff/core.toml``; dc_gain_samples.
     - LVS matches 70 devices and 8 ports, the dummies dropped as shorted devices. The kit's hv models have no well-proximity term, so no simulation shows the edge effect itself. dc_gain_samples worst +0.109 dB (tt, -40 C, sample 24), sigma 0.039 to 0.048 dB. Met.
   * - F5
     - Each mirror row ended on the diode side, and a saturated stack weights its segments unequally, which left about 0.3 slot between the two sides' current centroids.
     - medium
     - A dummy at each end of every mirror row, tied to vss, and the order 4d 3c 3b 4a 3a 4b 4c 3d. Each stack level's diode (3) and output (4) segments sit at slots mirrored about the row's centre, and the drain-end level a, which carries about half of a stack's threshold sensitivity, takes the centre pair.
     - LVS; core_offset and offset.
     - Weighted by each segment's threshold sensitivity, read from a one-cell deck outside the project at tt, ss and ff, -40 to 85 C and 0.35 to 1.2 uA, the two sides' centroids differ by at most 0.068 slot, against 0.25 to 0.34 slot before. The order 3a 4b 3c 4d 3d 4c 3b 4a, also symmetric by level, would put the sides' plain centroids a whole slot apart, so it was not used. core_offset worst -0.52 mV (slow, 85 C); offset worst -0.44 mV (slow, 85 C). Met.
   * - F6
     - The extracted C2/C1 was 2.652, not the drawn 2.75, mostly from the pair gate wiring on n1.
     - low
     - Kept, and recorded with ``scripts/datasheet.py capacitance``, which sums the drawn MIM and the wiring on n1 and n2 of an extracted netlist. C2 now takes the array's sixteenth unit (F8), so the drawn ratio is 12/4.
     - ``python3 scripts/datasheet.py capacitance`` on the extracted core; butterworth_shape.
     - On the core of the earlier drawing (the netlist extracted for a function run of the same day): n1 189.0 fF and n2 154.1 fF of wiring, C2/C1 2.652. On the drawn core now (build/signoff/core/netlists/core.spice): n1 182.5 fF and n2 159.2 fF, C2/C1 2.895 against 3.0 drawn. butterworth_shape -0.32 to -0.19 dB at the nine points, near the Butterworth -0.26 dB. Recorded.
   * - F7
     - C2 held 14 of the MIM array's 16 outward unit sides, so a plate-edge bias would move C2/C1.
     - low
     - Accepted. With twelve C2 units and no dummy, C2 now holds all 16 outward sides and C1 none, so an edge bias moves the ratio by about 0.3% (the review's estimate for 50 nm).
     - None.
     - Recorded; no run.
   * - F8
     - The DC input window (vout - vin within 1 mV of its value at 1.65 V) was only 1.60 to 1.72 V at slow, 85 C, because a diode-side pair device leaves saturation when VK is high.
     - high
     - A range bench (benches/range.sp) repeats the trim search and sweeps vin outward from 1.65 V at the picked code. The pairs' n-wells sit on a filtered supply (about 1 MOhm of rppd from vdd and 1.5 pF to vss), which raises their VSG by the body effect without coupling the supply into n1 and n2. The gate capacitance to the well raised Q, so C2 took the array's former dummy unit and the trim unit and mirror segments grew to keep the corner and VK at typical. Project rows range_low (at most 1.55 V) and range_high (at least 1.75 V) at the nine points. The note Input range floor at slow, 85 C records the three attempts.
     - Range bench at the nine points.
     - 1.547 to 1.782 V at slow, 85 C, the worst point for both ends; the floor is 1.243 to 1.547 V and the ceiling 1.782 to 1.888 V over the nine points. Met. In the datasheet run of 2026-12-26 (all three blocks extracted) a 200 mVpp tone at 20 kHz gives -29.3 dBc at slow, 85 C, code 14 against -41.0 dBc at typical, and 150 mVpp gives -48.8 dBc there; the datasheet gives the sweep and rates 60 mVpp.
   * - F9
     - 100 mV between vref and the input's common mode lowers f0 by 25 to 36% and the THD to -32 dBc at slow.
     - medium
     - The datasheet states the tolerance.
     - Datasheet run at vref 25, 50 and 100 mV from the input.
     - Datasheet run of 2026-12-26 (all three blocks extracted), tt 27 C and slow -40 C at the trimmed code: 25 mV moves f0 by at most 2.8% with THD below -47 dBc; 100 mV lowers f0 by 21 to 35% and gives -32.5 dBc at slow. The datasheet specifies vref within 25 mV of the input's common mode.
   * - F10
     - The supply rejection fell to 41 dB at 1 MHz and 23 dB at 4 to 5 MHz, where the SAR ADC's switching lands, and the buffer passed it.
     - medium
     - The buffer's tail and load gates hang on their own node, fed through about 200 kOhm of rppd and held to vdd by 4 pF, so they follow vdd at high frequency (note Buffer supply rejection and offset share). The psrr bench sweeps to 10 MHz and prints psrr_1mhz_db; project row psrr_1mhz (at least 40 dB at every corner, our aim 50 dB).
     - psrr bench at every corner.
     - 46.8 to 46.9 dB at 1 MHz, short of the 50 dB aim because n2 itself carries -48 to -50 dB of supply at 1 MHz (buffer work on the schematic core). At 1 kHz 70.7 to 72.4 dB, against 96 dB before, because the wells now follow vdd at low frequency (note Pair wells on vdd carried the supply). Met. The datasheet run of 2026-12-26 (all three blocks extracted, 27 C) draws the curve from 1 kHz to 10 MHz with the switch closed and open: 44.2 to 46.9 dB at 1 MHz, and at 10 MHz 36.7 to 38.0 dB closed and 30.6 to 30.7 dB open.
   * - F11
     - A missing reference is silent: with 50 MOhm left on the pin the filter settles into a 15 kHz low-pass, and with the pin open vout parks near 0.37 V.
     - low
     - The datasheet says so.
     - Datasheet run of the missing reference (benches/missing_reference.sp).
     - Datasheet run of 2026-12-26 (tt, code 7, all three blocks extracted): with 50 MOhm left on the pin the DC level stays normal and a 20 kHz tone loses 4.9 dB; with the pin open vout rests at 0.42 V. The datasheet says so and recommends a system check of the reference.
   * - F12
     - ``make typical`` failed on a fresh clone, because the function bench needs the drawn core's GDS.
     - medium
     - The typical target depends on the layout, and .ci/run runs ``make typical`` first, before ``make test``.
     - .ci/run on a clean clone.
     - Passed in the .ci/run of 2026-12-25 on a clean clone (the closing run). Met.
   * - R14
     - Cutting the buffer's share of the offset sigma to 0.6 mV with a larger mirror brings its pole beside the unity-gain frequency and the phase margin to about 45 degrees.
     - high
     - The mirror is degenerated by 110 kOhm of rppd a side instead of enlarged, the input pair is 256 um2 a side, Cc is 1.94 pF and Rz about 23 kOhm.
     - Loop bench at every corner, switch open and closed; the offset-by-group run; dc bench offset_sigma.
     - Phase margin 60.5 deg (fast, switch closed) to 95.9 deg, gain margin 13.8 dB (slow, switch open) to 35.5 dB. The buffer's share is 0.77 mV with the core extracted, against 1.48 mV before and the 1.0 mV aim (offset-by-group run of ``make datasheet-runs``, tt, 30 samples), and the IP's offset sigma 1.46 mV over the 30 samples, against 2.06 mV before. Met.
   * - R15
     - Parking iref to vss in power-down would keep the upstream 1 uA flowing, 50 times the 20 nA aim.
     - medium
     - A transmission gate opens between the pin and the cascode gate line, the pin is pulled to vdd, and the mirror's gate line goes to vss. The power-down bench feeds iref from a PMOS mirror on vdd and counts its output device.
     - Project rows pd_current (at most 20 nA; stretch aim 5 nA), wakeup (at most 20 us) and pd_vout_leak (at most 1 nA) at the nine points; pd_toggle_gain and pd_toggle_thd at every corner.
     - pd_current 0.13 to 0.46 nA (worst fast, 85 C), inside the 5 nA aim too; wake-up 8.6 to 10.6 us (worst slow, -40 C); vout leakage 0.16 to 0.36 nA (worst fast, 85 C). After the second wake-up the 20 kHz gain moves by at most 0.00014 dB and the THD by at most 0.028 dB. Met.
   * - R16
     - rasbiq4's section A slews its n2 from 0 V on one tail current, close to the startup row's 30 us.
     - medium
     - The startup row at every corner and at ff, -40 C for rasbiq4; the power-down switches can hold the section nodes at vref until the bias settles.
     - Function bench for rasbiq4: the locked startup row at every corner, and the project row startup_cold at fast, -40 C, code 1.
     - vout - vin 30 us after the ramp is +0.16 to +0.33 mV at the three corners and -0.16 mV at fast, -40 C, code 1, with both sections extracted. The hold was not needed. The same run at code 0, a code the trim never picks there, still reads +129 mV at slow, -40 C (and -5.6 mV at tt), so a part that powers up before its trim code is loaded starts more slowly. Met.
   * - R17
     - The assembled IP's LVS would meet the top level's estimated wire loads, and a flat extraction would count them twice.
     - medium
     - The top level's wire loads move into an include used only by the per-block runs.
     - LVS of the assembled IP.
     - The four estimates now sit in cells/wire_loads.spice, which every bench that assembles the blocks includes beside cells/rasbiq.spice, and the top cell carries none. The assembled layout and its LVS are not built yet, so the run that closes the row has not been made.
   * - R18
     - rasbiq4's power budget was low by 3 uA.
     - low
     - Budget restated at 34 uA (112 uW) at tt and code 15.
     - Power row for rasbiq4.
     - 120.2 uW at tt and code 15 against 90.1 uW for rasbiq, so the second section's four tails draw 9.1 uA, 2.3 uA each, as the first section's do. That is 7% over the restated budget of 112 uW and inside the locked 150 uW. Met.

Rows R16 and R18 take their results from ``signoff run signoff/rasbiq4.toml`` in the clean-clone .ci/run of 2026-12-26, with the two section cores drawn and extracted beside the bias and the buffer.

Rows F13, F14, R19 and R20 take their results from ``signoff run signoff/rasbiq.toml`` (11 min 48 s) and ``signoff run signoff/core.toml`` of 2026-12-25 on the design with the quiet pair well, the core drawn and extracted and the bias and buffer schematic, and from the runs that each row names.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 20 22 24

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - F13
     - The four pair wells sat on vdd through about 1 MOhm and 1.5 pF, a corner near 60 kHz, so in the band they followed vdd and the pairs' gate-to-body capacitance carried the ripple into n1 and n2. Worst rejection from 1 kHz to 200 kHz 40.1 dB (fast, 141 kHz) on the extracted core, while the rows at 1 kHz and 1 MHz passed.
     - high
     - GQ's and G3's wells are back on their own sources. G1's and G2's wells share one node held near vdd by six 0.3 by 10 um PMOS segments in triode with their gates on vbt (about 17 MOhm at slow 85 C) into the 1.5 pF and the pairs' gate capacitance, a corner of a few kHz. A diode-connected PMOS lifts the well at power-up (note Quiet pair well slow after power-up). The project row psrr_band holds the worst rejection from 1 kHz to 200 kHz at 50 dB at the nine points, and the stretch row psrr_band_aim at 57 dB.
     - psrr bench at the nine points (psrr_band, psrr_band_aim); range rows; the planted fault swapped_pair_wells (G2's and GQ's wells swapped in the schematic and in layout/core.py), caught by range_low_leak.
     - psrr_band 50.78 dB worst (fast 85 C, at 200 kHz), 54.8 dB at -40 C and 52.5 to 52.7 dB at 27 C; the same bench on the schematic core (``signoff sim ... psrr --schematic`` at the nine points) gives 54.3 dB worst, and the 57 dB aim is not reached. In scratch runs at tt, 27 C on copies of the extracted netlist, removing vbt's wiring capacitance was worth about 1.9 dB and the tails' (GQ's and G3's gate lines over their wells) about 1.7 dB. A well held by 1 nF made the worst crossing worse (48.0 against 49.9 dB), so on this design the ideal-well figure is no target (note In-band rejection at a crossing). The rejection at 1 kHz is 70.3 dB and at 1 MHz 44.5 dB, against 46.8 dB before. The range stays at 1.547 to 1.781 V at slow 85 C. In the same run the fault moved the floor to 1.586 to 1.603 V at 85 C at the three corners, which range_low_leak catches. Met, short of the aim.
   * - F14
     - The records and the crossings described the design of commit 584e7a9.
     - medium
     - Both were rerun on the design with the quiet well, and the crossings now cover the range and rejection benches as well.
     - ``make crossings``; ``make records-transistors``; ``make model-parameters records``.
     - See the notes Crossings of the ranges and Records of the filter, which name their runs. Met.
   * - R19
     - A very high-impedance well sags at 85 C, where the wells' junction leakage (about 20 pA, not in any simulation) flows, and the range floor has 3 mV of margin.
     - high
     - The stack is the well's DC path, about 58 nS at slow 85 C (the well sat 0.33 mV below vdd without the added leak and 1.37 mV with it, in a range run on the schematic core), so 60 pA (three times the estimate) drops about 1 mV.
     - The range bench draws 60 pA from the well node at 85 C at every corner: rows well_sag (at most 10 mV), range_low_leak and range_high_leak.
     - well_sag 1.47 to 2.28 mV (worst fast 85 C); with the leak the range at slow 85 C is 1.547 to 1.781 V, within 0.1 mV of the run without it. Met.
   * - R20
     - A well with a corner far below 1 kHz settles for milliseconds after a wake-up or a power-up, and the range floor needs its body effect at once.
     - medium
     - A PMOS switch from vdd to the well, on while pd is high, starts every wake-up with the well at vdd. After a power-up with pd low the well comes up through the catch device and then the stack; the datasheet states the time and recommends pd high during power-up.
     - Row wakeup_floor (powerdown bench at slow 85 C with the input at 1.55 V); the datasheet's power-up run (benches/powerup.sp, slow 85 C, input at 1.55 V, pd low).
     - wakeup_floor 9.44 us (limit 20 us). After a power-up with pd low vout is back within 1 mV at the range floor after 257 us, and the well within 10 mV of vdd after 406 us (``make datasheet-runs``). Met.


Review of the fourth-order variant
----------------------------------

rasbiq4 was reviewed by its sign-off in the clean-clone .ci/run of 2026-12-26 (commit 376a1f7), by the section cores' runs in the same CI, by ``make datasheet4-runs``, and by scratch runs on the schematic sections that the notes name. None eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 20 22 24

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - F15
     - Whole units set the sections' ratios, and the neighbouring maps move the gain at 150 kHz by 0.3 dB or more, while the mirror pole and the trim step spread it over the nine points by 0.68 dB against a window of 0.70 dB.
     - medium
     - None yet: a smaller unit for the sections or a transconductor whose mirror pole moves Q less (note Section ratios in whole units).
     - Project rows shape_150k and model_shape of signoff/rasbiq4.toml.
     - -0.64 dB at slow -40 C to +0.044 dB at fast 85 C, missed at one point; model_shape -0.027 dB at fast. Open (signoff/pending).
   * - F16
     - Section B's resonance carries the supply ripple that enters its own n1 to the output near f0.
     - medium
     - None yet: less supply coupling into section B's n1 (note Supply rejection of the fourth-order variant).
     - Project row psrr_band of signoff/rasbiq4.toml.
     - 39.1 to 43.1 dB, worst at fast 85 C at 200 kHz, against at least 50 dB. Open (signoff/pending).
   * - F17
     - A part that powers up at code 0, before its trim code is loaded, starts more slowly: at slow -40 C section A's n2 slews on the least tail current.
     - low
     - None needed at the codes that the trim picks; the hold switches can keep the sections at vref until the code is loaded.
     - The function bench of the sign-off at code 0, which prints vout - vin 30 us after the ramp; no row holds it.
     - +129 mV at slow -40 C and -5.6 mV at tt at code 0, against +0.16 to +0.33 mV at the default code and -0.16 mV at fast -40 C, code 1. Recorded.
