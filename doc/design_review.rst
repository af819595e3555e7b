Design review
=============

The plan was reviewed before any design work, by reading and by hand arithmetic on the kit's parameters, and a second review added one case later. Each finding below is folded into the design, eases no limit, and has a test or run that covers it. The results column gives what the first whole circuit showed in ``signoff run signoff/rasbiq.toml`` on the schematic, where every block is transistors with estimated wire loads. Nothing here is from an extracted layout yet.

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
     - Exponent 0.64 to 0.67 over the nine points (0.661 at tt 27 C). Slow 85 C picks code 14 at 202.8 kHz (code 15 gives 208.7 kHz). Fast -40 C picks code 1 at 199.7 kHz (code 0 gives 183.7 kHz). Typical picks code 6 at 195.7 kHz. Met, with one code to spare at the slow hot end.
   * - R2
     - The offset budget took the largest mirror residual e (ss, 85 C, top code) with the typical cell gain, so 2e/A came to 2.1 to 2.8 mV.
     - high
     - Budget e and A at the same corner: A of at least 650 at ss, 85 C and the top code.
     - Project rows offset_schematic (within 1.5 mV at every corner and temperature) and cell_gain (at least 650 at code 15). The cell bench prints VK - 1.65 V and A.
     - At slow 85 C and code 15 the cell has A = 1569 and VK - 1.65 V = +444 mV. The lowest A is 1552 (fast 85 C). Worst offset -0.56 mV at slow 85 C. Met.
   * - R3
     - The mirror pole (1 to 2.3 MHz) adds excess phase, so Q rises to 0.74 to 0.9 and the -3 dB point moves 6 to 19% above gm/(2 pi sqrt(C1 C2)).
     - medium
     - Size for the simulated -3 dB point. C1/C2 is 4/11 units (0.36) with 0.5 um mirror segments.
     - Trim bench prints peaking_db at all nine points; project row peaking (under 0.2 dB at typical).
     - Peaking 0.0002 dB at tt 27 C and at most 0.0094 dB at any point. Met.
   * - R4
     - A buffer mirror large enough for 0.5 mV sigma makes the second-stage gate so large that the second pole falls below the gain-bandwidth.
     - high
     - Second stage at the mirror's W/L scaled by current with a 1 um channel, first-stage mirror of 21 um2, buffer sigma budgeted at 1.5 mV.
     - Loop bench at every corner with the switch open and closed; dc bench offset_sigma over 30 samples.
     - Phase margin 57.9 deg (fast, switch closed) to 105.2 deg (slow, open), 64.8 deg at typical with the switch closed. Sigma 1.41 mV for the whole IP. Met.
   * - R5
     - Mirror width mismatch (3 nm absolute) was left out of the sigma budget, which is 2.1 mV a cell at 0.15 um.
     - medium
     - Mirror segments 0.5 um wide in a stack of four; width, threshold and buffer terms in the budget.
     - dc bench offset_sigma over 30 samples.
     - 1.41 mV. Met.
   * - R6
     - The model took f0 from the drawn capacitors and had no term for the mirror's excess phase.
     - medium
     - Node capacitance from an AC run of the loaded node, one pole-zero pair a cell from a one-cell run.
     - Model bench at all three corners; a planted fault that scales C1 by 1.1.
     - Not built yet. The model, its bench and the fault stand in signoff/pending.
   * - R7
     - The mirror and long pairs exceed the 10 um that the hv models were fitted for.
     - medium
     - Series stacks of segments of 10 um or less; widths over 10 um as fingers.
     - scripts/check_devices.py, run on the cells by ``make test``, with a good and a bad netlist in tests/cases/.
     - 68 devices, all inside the fitted range. The bad netlist's five faults are found, including an nmos at 0.42 um, which is legal only for a pmos.
   * - R8
     - ngspice falls back to a transient operating point from zero when every method fails, which leaves a half-started filter whose AC means nothing.
     - low
     - Every deck turns the fallback off (``optran 1 1 1 0 0 0``). The trim bench prints op_error_mv, the worst vout - vin over its 16 operating points, and gives no other figure past 50 mV.
     - Project row operating_point (at most 50 mV) and the planted fault transient_operating_point, which removes the convergence aids and leaves the fallback on.
     - The fault is caught at all nine points: op_error_mv of 1637 to 1640 mV at code 0, where vout sat at 11 mV. In a separate ``signoff sim`` of the trim bench at tt and 27 C on a copy with the aids removed and the fallback off, every operating point failed with an ngspice error instead. Met.
   * - S1
     - No row held the Butterworth shape. With the node capacitances equal, Q is about 1, the trim still finds 200 kHz, and a response with 1.25 dB of peaking passes every row.
     - medium
     - The trim bench prints gain100k_db, the gain at 100 kHz against DC at the picked code, and the project row butterworth_shape holds it within 0.3 dB of the Butterworth -0.26 dB at every corner and temperature. It catches a low Q as well as a high one.
     - Project row butterworth_shape; planted fault split_capacitor_array (three C2 units wired to n1); known-answer tests of the measure (Q of 1 gives +1.2 dB, Q of 0.5 gives -0.87 dB).
     - -0.17 to -0.27 dB over the nine points. Under the fault, in a ``signoff sim`` of the trim bench at tt on a patched copy (schematic), the trim still finds 196.6 kHz at code 3 and every locked row of the trim bench passes, while peaking is 2.0 dB and gain100k_db is +1.77 to +1.85 dB at the three temperatures. butterworth_shape and the peaking row fail. Met.
