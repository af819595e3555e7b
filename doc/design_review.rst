Design review
=============

The plan was reviewed before any design work, by reading and by hand arithmetic on the kit's parameters, and a second review added one case later. A review of the layout, model and datasheet plan added R9 to R13, and a review of the first whole circuit added F1 to F3. Each finding below is folded into the design or stands in signoff/pending, eases no limit, and has a test or run that covers it.

Unless a row says otherwise, the results column gives what ``signoff run signoff/rasbiq.toml`` showed on 2026-12-25 with the core drawn and extracted (capacitance of the wiring included) and the bias and buffer as schematic transistors with estimated wire loads. signoff labels every such row "met on the schematic", because two of its three cells are schematic; the core in those runs is the extracted one. Figures of the drawn core alone come from ``signoff run signoff/core.toml`` on the same day.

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
