// Self-checking testbench of the Rasbiq model on parameter sets whose answers are known.
`timescale 1ns / 1fs

module testbench;

  localparam real TIME_STEP = 1e-9;      // s
  localparam real STEP_NS = TIME_STEP * 1e9;
  localparam real PI = 3.141592653589793;
  localparam real REFERENCE = 1.65;      // V
  localparam real STEP_SIZE = 4e-3;      // V, DC step at vin
  localparam real AMPLITUDE = 1e-3;      // V, sine at vin
  localparam real SETTLE = 30e-6;        // s

  real        vdd, vss, vin, vref, iref, vout;
  logic [3:0] trim;
  real        guard_vdd, guard_iref, guard_vout;
  logic [3:0] guard_trim;

  string case_name;
  int    errors = 0;
  bit    guard_done = 0;

  rasbiq #(.TIME_STEP(TIME_STEP)) dut (
    .vdd(vdd), .vss(vss), .vin(vin), .vref(vref), .iref(iref), .trim(trim), .vout(vout)
  );

  // A second copy takes the conditions that must turn vout into NaN, so dut stays finite
  // throughout. Its input is held, so it steps coarsely to save run time.
  rasbiq #(.TIME_STEP(100 * TIME_STEP)) guard (
    .vdd(guard_vdd), .vss(vss), .vin(vref), .vref(vref), .iref(guard_iref), .trim(guard_trim), .vout(guard_vout)
  );

  // CHECKS
  task automatic check(input string name, input real value, input real expected, input real tolerance);
    if (dut.finite(value) && value >= expected - tolerance && value <= expected + tolerance)
      $display("pass  %0s = %.10g (expected %.10g +- %.2g)", name, value, expected, tolerance);
    else begin
      errors++;
      $display("FAIL  %0s = %.10g (expected %.10g +- %.2g)", name, value, expected, tolerance);
    end
  endtask

  task automatic check_nan(input string name, input bit expected);
    #1;
    if ((guard_vout != guard_vout) == expected)
      $display("pass  guard %0s: vout = %g", name, guard_vout);
    else begin
      errors++;
      $display("FAIL  guard %0s: vout = %g", name, guard_vout);
    end
  endtask

  // Output at DC of one section with linear cells, a = go / gm, for a section input u from vref.
  // G3 carries no current at n2, so n1 sits at vos_g3 + a (vk - n2) from vref, and the currents
  // at n1 sum to zero. To first order the offset is -2 a (vk - vref), the residuals of G1 and G2,
  // and the gain is 1 / (1 + a + 3 a^2).
  function automatic real section_closed_form(input int s, input real u);
    real a;
    a = dut.go[s] / dut.gm[s];
    return (u - dut.vos_g1[s] - dut.vos_g2[s] - dut.vos_gq[s] + (1 + 3 * a) * dut.vos_g3[s]
            + a * (3 * a - 2) * (dut.vk[s] - REFERENCE)) / (1 + a + 3 * a * a);
  endfunction

  // Offset at vin = vref, each section's output feeding the next.
  function automatic real offset_closed_form();
    real u;
    u = 0;
    for (int s = 0; s < dut.sections; s++) u = section_closed_form(s, u);
    return u + dut.vos_buffer;
  endfunction

  // Output at DC with the cells' tanh, by iterating the same two node equations in each section
  // in turn. A step of a few mV against the cells' offsets bends the gain by a few 1e-4, more than
  // the gain check allows.
  function automatic real settled_output(input real input_voltage);
    real a, vl, shift, step, n1, n2;
    step = input_voltage - REFERENCE;
    for (int s = 0; s < dut.sections; s++) begin
      a = dut.go[s] / dut.gm[s];
      vl = dut.vl[s];
      shift = dut.vk[s] - REFERENCE;
      n1 = 0;
      n2 = 0;
      repeat (100) begin
        n1 = dut.vos_g3[s] + vl * $atanh(a * (shift - n2) / vl);
        n2 = vl * $atanh(-$tanh((dut.vos_g1[s] - step) / vl) - $tanh((dut.vos_gq[s] - n1) / vl)
                         - 3 * a * (shift - n1) / vl) - dut.vos_g2[s];
      end
      step = n2;
    end
    return REFERENCE + step + dut.vos_buffer;
  endfunction

  // STIMULI
  task automatic hold(input real duration, output real peak);
    peak = vout;
    repeat ($rtoi(duration / TIME_STEP)) begin
      #(STEP_NS);
      if (vout > peak) peak = vout;
    end
  endtask

  // Gain of a sine at vin, from sums against sine and cosine over four whole periods.
  task automatic sine_gain(input real frequency, output real gain_db);
    int  period, settle;
    real phase, sine_sum, cosine_sum;
    period = $rtoi(1.0 / (frequency * TIME_STEP) + 0.5);
    settle = $rtoi($ceil(SETTLE / TIME_STEP / period)) * period;
    sine_sum = 0;
    cosine_sum = 0;
    for (int k = 0; k < settle + 4 * period; k++) begin
      phase = 2 * PI * (k % period) / period;
      vin = REFERENCE + AMPLITUDE * $sin(phase);
      #(STEP_NS);
      if (k >= settle) begin
        sine_sum += (vout - REFERENCE) * $sin(phase);
        cosine_sum += (vout - REFERENCE) * $cos(phase);
      end
    end
    vin = REFERENCE;
    gain_db = 20 * $log10(2.0 / (4 * period) * $sqrt(sine_sum ** 2 + cosine_sum ** 2) / AMPLITUDE);
  endtask

  // STEP RESPONSE
  task automatic step_checks(output real overshoot);
    real initial_value, peak, final_value;
    vin = REFERENCE;
    hold(SETTLE, peak);
    initial_value = vout;
    check("offset at vin = vref against the closed form (V)", initial_value - REFERENCE, offset_closed_form(), 1e-6);
    check("offset at vin = vref against the DC solution (V)", initial_value, settled_output(REFERENCE), 1e-9);

    vin = REFERENCE + STEP_SIZE;
    hold(2 * SETTLE, peak);
    final_value = vout;
    check("final value of the step (V)", final_value, settled_output(REFERENCE + STEP_SIZE), 1e-9);
    check("DC gain", (final_value - initial_value) / STEP_SIZE,
          (settled_output(REFERENCE + STEP_SIZE) - settled_output(REFERENCE)) / STEP_SIZE, 1e-5);
    overshoot = (peak - final_value) / (final_value - initial_value);
    vin = REFERENCE;
  endtask

  // CASES
  task automatic need_sections(input int count);
    if (dut.sections != count)
      $fatal(1, "case %0s needs a set of %0d section(s), %0s has %0d", case_name, count, dut.parameter_file, dut.sections);
  endtask

  // Ideal cells with Q = 1/sqrt(2) and f0 = 200 kHz.
  task automatic ideal_checks();
    real overshoot, gain_db;
    need_sections(1);
    step_checks(overshoot);
    check("step overshoot (%)", 100 * overshoot, 100 * $exp(-PI), 0.1);
    sine_gain(200e3, gain_db);
    check("gain at 200 kHz (dB)", gain_db, -10 * $log10(2.0), 0.02);
    sine_gain(100e3, gain_db);
    check("gain at 100 kHz (dB)", gain_db, -10 * $log10(1.0625), 0.01);
  endtask

  // Two sections of ideal cells at f0 = 200 kHz with Q 0.5412 and 1.3066, the fourth-order
  // Butterworth, whose gain is 1 / sqrt(1 + (f / f0)^8). Its step overshoots by 10.83 %.
  task automatic ideal_sections_checks();
    real overshoot, gain_db;
    need_sections(2);
    step_checks(overshoot);
    check("step overshoot (%)", 100 * overshoot, 10.83, 0.1);
    sine_gain(200e3, gain_db);
    check("gain at 200 kHz (dB)", gain_db, -10 * $log10(2.0), 0.02);
    sine_gain(150e3, gain_db);
    check("gain at 150 kHz (dB)", gain_db, -10 * $log10(1 + 0.75 ** 8), 0.01);
    sine_gain(100e3, gain_db);
    check("gain at 100 kHz (dB)", gain_db, -10 * $log10(1 + 0.5 ** 8), 0.01);
  endtask

  // Output conductance, vk away from vref and offsets in every cell.
  task automatic offset_checks();
    real overshoot;
    step_checks(overshoot);
  endtask

  // Prints the set as read, for the parser's own tests.
  task automatic print_set();
    string tail;
    $display("code = %0d", dut.set_code);
    $display("vdd = %.17g", dut.set_vdd);
    $display("iref = %.17g", dut.set_iref);
    for (int s = 0; s < dut.sections; s++) begin
      tail = dut.suffix(dut.sections == 1 ? 0 : 1 + s);
      $display("gm%0s = %.17g", tail, dut.gm[s]);
      $display("vl%0s = %.17g", tail, dut.vl[s]);
      $display("go%0s = %.17g", tail, dut.go[s]);
      $display("vk%0s = %.17g", tail, dut.vk[s]);
      $display("pole_hz%0s = %.17g", tail, dut.pole_hz[s]);
      $display("c1%0s = %.17g", tail, dut.c1[s]);
      $display("c2%0s = %.17g", tail, dut.c2[s]);
      $display("vos_g1%0s = %.17g", tail, dut.vos_g1[s]);
      $display("vos_g2%0s = %.17g", tail, dut.vos_g2[s]);
      $display("vos_gq%0s = %.17g", tail, dut.vos_gq[s]);
      $display("vos_g3%0s = %.17g", tail, dut.vos_g3[s]);
    end
    $display("vos_buffer = %.17g", dut.vos_buffer);
  endtask

  // EVERY STEP
  initial begin
    #(STEP_NS / 2);
    forever begin
      if (!dut.finite(vout)) $fatal(1, "vout is not finite at %0t", $realtime);
      #(STEP_NS);
    end
  end

  // NaN GUARD
  initial begin
    wait (guard.loaded);
    guard_vdd = guard.set_vdd;
    guard_iref = guard.set_iref;
    guard_trim = guard.set_code;
    #(10 * STEP_NS);
    check_nan("at the set's code, vdd and iref", 0);
    guard_trim[2] = 1'bx;
    check_nan("trim[2] at X", 1);
    guard_trim[2] = guard.set_code[2];
    guard_trim[0] = 1'bz;
    check_nan("trim[0] at Z", 1);
    guard_trim = guard.set_code ^ 1;
    check_nan("trim one code away", 1);
    guard_trim = guard.set_code;
    guard_vdd = guard.set_vdd + 0.011;
    check_nan("vdd 11 mV high", 1);
    guard_vdd = guard.set_vdd - 0.011;
    check_nan("vdd 11 mV low", 1);
    guard_vdd = guard.set_vdd + 0.009;
    check_nan("vdd 9 mV high", 0);
    guard_iref = guard.set_iref * 1.011;
    check_nan("iref 1.1% high", 1);
    guard_iref = guard.set_iref * 0.989;
    check_nan("iref 1.1% low", 1);
    guard_iref = guard.set_iref * 0.991;
    check_nan("iref 0.9% low", 0);
    guard_vdd = guard.set_vdd;
    guard_iref = guard.set_iref;
    check_nan("back at the set's conditions", 0);
    guard_done = 1;
  end

  // MAIN
  initial begin
    vss = 0;
    vref = REFERENCE;
    vin = REFERENCE;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "give the case as +case=ideal, ideal_sections, offset or load");
    wait (dut.loaded);
    vdd = dut.set_vdd;
    iref = dut.set_iref;
    trim = dut.set_code;
    #(STEP_NS / 2);

    if (case_name == "ideal") ideal_checks();
    else if (case_name == "ideal_sections") ideal_sections_checks();
    else if (case_name == "offset") offset_checks();
    else if (case_name == "load") print_set();
    else $fatal(1, "unknown case %0s", case_name);

    wait (guard_done);
    if (errors != 0) $fatal(1, "%0d checks failed on %0s", errors, dut.parameter_file);
    $display("all checks passed on %0s", dut.parameter_file);
    $finish(0);
  end

endmodule
