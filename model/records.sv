// Long records of the Rasbiq model: a tone or a step at vin, written as a table of time, vin and vout.
`timescale 1ns / 1fs

module records;

  localparam real TIME_STEP = 1e-9;      // s
  localparam real STEP_NS = TIME_STEP * 1e9;
  localparam real PI = 3.141592653589793;
  localparam real REFERENCE = 1.65;      // V
  localparam int  DECIMATION = 10;       // model steps a table row

  // SCHEDULE
  // The instants of the transistor decks, so that both records are read the same way.
  localparam real ONSET = 40e-6;         // s, tone starts
  localparam real START = 400e-6;        // s, analysis starts
  localparam real SPAN = 100e-6;         // s, least analysis span
  localparam real EDGE = 400e-6;         // s, step
  localparam real STEP_STOP = 430e-6;    // s
  localparam real TAIL = 1e-6;           // s past the analysis window, against rounding

  real        vdd, vss, vin, vref, iref, vout;
  logic [3:0] trim;

  string record, parameter_file, table_path, settings_path;
  real   amplitude, frequency, step, stop;
  int    periods, output_file;

  rasbiq #(.TIME_STEP(TIME_STEP)) dut (
    .vdd(vdd), .vss(vss), .vin(vin), .vref(vref), .iref(iref), .trim(trim), .vout(vout)
  );

  // CONDITIONS OF THE PARAMETER SET
  // The pins must match the set's code, vdd and iref, or vout is NaN.
  task automatic read_conditions();
    int    file, split;
    string line, name;
    real   value;
    bit    have_code, have_vdd, have_iref;

    file = $fopen(parameter_file, "r");
    if (file == 0) $fatal(1, "records: cannot open %0s", parameter_file);
    while ($fgets(line, file) != 0) begin
      if (line.len() > 0 && line[0] == "#") continue;
      split = -1;
      for (int i = 0; i < line.len() && split < 0; i++)
        if (line[i] == "=") split = i;
      if (split <= 0) continue;
      if ($sscanf(line.substr(0, split - 1), "%s", name) != 1) continue;
      if ($sscanf(line.substr(split + 1, line.len() - 1), "%f", value) != 1) continue;
      if (name == "code") begin
        trim = $rtoi(value);
        have_code = 1;
      end else if (name == "vdd") begin
        vdd = value;
        have_vdd = 1;
      end else if (name == "iref") begin
        iref = value;
        have_iref = 1;
      end
    end
    $fclose(file);
    if (!(have_code && have_vdd && have_iref))
      $fatal(1, "records: %0s lacks code, vdd or iref", parameter_file);
  endtask

  // STIMULUS
  function automatic real input_at(input real time_s);
    if (record == "thd")
      return time_s < ONSET ? REFERENCE : REFERENCE + amplitude / 2 * $sin(2 * PI * frequency * (time_s - ONSET));
    return time_s < EDGE ? REFERENCE : REFERENCE + step;
  endfunction

  // SET-UP
  initial begin
    vss = 0;
    vref = REFERENCE;
    vin = REFERENCE;

    if (!$value$plusargs("parameters=%s", parameter_file)) $fatal(1, "records: give +parameters=PATH");
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "records: give +table=PATH");
    if (!$value$plusargs("settings=%s", settings_path)) $fatal(1, "records: give +settings=PATH");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "records: give +record=thd or +record=step");
    read_conditions();

    output_file = $fopen(settings_path, "w");
    if (output_file == 0) $fatal(1, "records: cannot write %0s", settings_path);
    if (record == "thd") begin
      if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency))
        $fatal(1, "records: a tone needs +amplitude=VPP and +frequency=HZ");
      if (amplitude <= 0 || frequency <= 0) $fatal(1, "records: amplitude and frequency must be positive");
      periods = 2 * $rtoi($ceil(SPAN / 2 * frequency - 1e-6));
      if (periods < 2) periods = 2;
      stop = START + periods / frequency + TAIL;
      $fdisplay(output_file, "frequency = %.9g\namplitude = %.9g\nstart = %.9g\nperiods = %0d", frequency, amplitude, START, periods);
    end else if (record == "step") begin
      if (!$value$plusargs("step=%f", step)) $fatal(1, "records: a step needs +step=VOLTS");
      stop = STEP_STOP;
      $fdisplay(output_file, "step = %.9g\nedge = %.9g", step, EDGE);
    end else
      $fatal(1, "records: unknown record %0s", record);
    $fclose(output_file);

    output_file = $fopen(table_path, "w");
    if (output_file == 0) $fatal(1, "records: cannot write %0s", table_path);
    $fdisplay(output_file, "time vin vout");
  end

  // RECORD
  // vin changes and rows are written half a step after the model's update, clear of its race.
  initial begin
    #(STEP_NS / 2);
    for (longint count = 0; $realtime * 1e-9 <= stop; count++) begin
      vin = input_at($realtime * 1e-9);
      if (count % DECIMATION == 0) begin
        if (!dut.finite(vout)) $fatal(1, "records: vout is not finite at %0t", $realtime);
        $fdisplay(output_file, "%.12e %.12e %.12e", $realtime * 1e-9, vin, vout);
      end
      #(STEP_NS);
    end
    $fclose(output_file);
    $finish;
  end

endmodule
