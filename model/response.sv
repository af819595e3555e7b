// Prints the -3 dB point of the Rasbiq model and its gain at 100 and 150 kHz against DC for one parameter set.
`timescale 1ns / 1fs

module response;

  parameter real TIME_STEP = 2e-9;       // s
  parameter real REFERENCE = 1.65;       // V

  localparam real STEP_NS = TIME_STEP * 1e9;
  localparam real PI = 3.141592653589793;
  localparam real AMPLITUDE = 1e-3;      // V, at vin
  localparam real AGREEMENT = 1e-5;      // relative change between two windows that counts as settled
  localparam int  MINIMUM_WINDOWS = 3;
  localparam int  MAXIMUM_WINDOWS = 200;
  localparam real LEVEL_DB = -3.0;
  localparam int  SHORTEST_PERIOD = 20;  // steps
  localparam int  WIDENINGS = 12;        // steps of 1.25 from the expected f0

  real        vdd, vss, vin, vref, iref, vout;
  logic [3:0] trim;
  int         window;                    // steps, about one period at the expected f0
  real        dc_gain;

  rasbiq #(.TIME_STEP(TIME_STEP)) model (
    .vdd(vdd), .vss(vss), .vin(vin), .vref(vref), .iref(iref), .trim(trim), .vout(vout)
  );

  function automatic real magnitude(input real value);
    return value < 0 ? -value : value;
  endfunction

  task automatic advance(input real level);
    vin = level;
    #(STEP_NS);
    if (!model.finite(vout)) $fatal(1, "response: vout of the model is not finite at %0t", $realtime);
  endtask

  // MEASUREMENTS
  // Every measurement repeats its window until two windows in a row agree, so the output
  // has settled from whatever came before.
  task automatic dc_level(input real level, output real mean);
    int  count;
    real previous, sum;
    bit  settled;
    count = 0;
    previous = 0;
    settled = 0;
    while (!settled) begin
      if (count == MAXIMUM_WINDOWS) $fatal(1, "response: the output does not settle at a DC input");
      count++;
      sum = 0;
      repeat (window) begin
        advance(level);
        sum += vout - REFERENCE;
      end
      mean = sum / window;
      settled = count >= MINIMUM_WINDOWS && magnitude(mean - previous) <= AGREEMENT * AMPLITUDE;
      previous = mean;
    end
  endtask

  // Amplitude at the output for a sine of the given period in steps, from sums against sine
  // and cosine over whole periods.
  task automatic sine_amplitude(input int period, output real amplitude);
    int  periods, count;
    real previous, phase, sine, sine_sum, cosine_sum;
    bit  settled;
    periods = (window + period - 1) / period;
    count = 0;
    previous = 0;
    settled = 0;
    while (!settled) begin
      if (count == MAXIMUM_WINDOWS) $fatal(1, "response: the output does not settle at a period of %0d steps", period);
      count++;
      sine_sum = 0;
      cosine_sum = 0;
      for (int k = 0; k < periods * period; k++) begin
        phase = 2 * PI * (k % period) / period;
        sine = $sin(phase);
        advance(REFERENCE + AMPLITUDE * sine);
        sine_sum += (vout - REFERENCE) * sine;
        cosine_sum += (vout - REFERENCE) * $cos(phase);
      end
      amplitude = 2.0 / (periods * period) * $sqrt(sine_sum ** 2 + cosine_sum ** 2);
      settled = count >= MINIMUM_WINDOWS && magnitude(amplitude - previous) <= AGREEMENT * amplitude;
      previous = amplitude;
    end
  endtask

  // Gain against DC in dB at a sine of the given period in steps.
  task automatic relative_gain(input int period, output real gain_db);
    real amplitude;
    sine_amplitude(period, amplitude);
    gain_db = 20 * $log10(amplitude / (AMPLITUDE * dc_gain));
  endtask

  function automatic int period_steps(input real frequency);
    return $rtoi(1.0 / (frequency * TIME_STEP) + 0.5);
  endfunction

  // The lowest f0 of the sections, whose ringing lasts longest.
  function automatic real expected_f0();
    real lowest, f0;
    lowest = 0;
    for (int s = 0; s < model.sections; s++) begin
      f0 = model.gm[s] / (2 * PI * $sqrt(model.c1[s] * model.c2[s]));
      if (s == 0 || f0 < lowest) lowest = f0;
    end
    return lowest;
  endfunction

  // -3 dB POINT
  // The search runs on whole periods in steps, so every window holds whole periods. It brackets
  // the crossing by steps of 1.25 from the expected f0, narrows it by regula falsi (Illinois) in
  // log frequency until the bracket is one step of period wide, then interpolates the two ends.
  task automatic corner(output real frequency);
    int  short_period, long_period, period, side;
    real short_error, long_error, short_weight, long_weight, error, share;

    long_period = period_steps(expected_f0());
    relative_gain(long_period, long_error);
    long_error -= LEVEL_DB;
    short_period = long_period;
    short_error = long_error;
    for (int count = 0; (short_error > 0) == (long_error > 0); count++) begin
      if (count >= WIDENINGS || short_period / 1.25 < SHORTEST_PERIOD)
        $fatal(1, "response: no -3 dB point within a factor of %.3g of the expected f0", 1.25 ** count);
      if (long_error > 0) begin
        long_period = short_period;
        long_error = short_error;
        short_period = $rtoi(short_period / 1.25);
        relative_gain(short_period, short_error);
        short_error -= LEVEL_DB;
      end else begin
        short_period = long_period;
        short_error = long_error;
        long_period = $rtoi(long_period * 1.25 + 0.5);
        relative_gain(long_period, long_error);
        long_error -= LEVEL_DB;
      end
    end

    short_weight = short_error;
    long_weight = long_error;
    side = 0;
    while (long_period - short_period > 1) begin
      share = long_weight / (long_weight - short_weight);
      period = $rtoi($exp($ln(long_period) + share * ($ln(short_period) - $ln(long_period))) + 0.5);
      if (period <= short_period) period = short_period + 1;
      if (period >= long_period) period = long_period - 1;
      relative_gain(period, error);
      error -= LEVEL_DB;
      if (error > 0) begin
        long_period = period;
        long_error = error;
        long_weight = error;
        if (side > 0) short_weight /= 2;
        side = 1;
      end else begin
        short_period = period;
        short_error = error;
        short_weight = error;
        if (side < 0) long_weight /= 2;
        side = -1;
      end
    end

    share = long_error / (long_error - short_error);
    frequency = 1.0 / (TIME_STEP * $exp($ln(long_period) + share * ($ln(short_period) - $ln(long_period))));
  endtask

  // MAIN
  initial begin
    real low, high, f3db, gain100k, gain150k;
    vss = 0;
    vref = REFERENCE;
    vin = REFERENCE;
    wait (model.loaded);
    vdd = model.set_vdd;
    iref = model.set_iref;
    trim = model.set_code;
    window = period_steps(expected_f0());
    #(STEP_NS / 2);

    dc_level(REFERENCE - AMPLITUDE, low);
    dc_level(REFERENCE + AMPLITUDE, high);
    dc_gain = (high - low) / (2 * AMPLITUDE);
    if (!(dc_gain > 0)) $fatal(1, "response: the DC gain is %g", dc_gain);
    relative_gain(period_steps(100e3), gain100k);
    relative_gain(period_steps(150e3), gain150k);
    corner(f3db);
    if (!model.finite(f3db) || !model.finite(gain100k) || !model.finite(gain150k))
      $fatal(1, "response: f3db_hz = %g, gain100k_db = %g, gain150k_db = %g", f3db, gain100k, gain150k);

    $display("f3db_hz = %.7g", f3db);
    $display("gain100k_db = %.5f", gain100k);
    $display("gain150k_db = %.5f", gain150k);
    $finish(0);
  end

endmodule
