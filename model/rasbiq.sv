// Real-number model of the Rasbiq gm-C low-pass filter, stepped at a fixed time step.
`timescale 1ns / 1fs

module rasbiq #(
  parameter real TIME_STEP = 1e-9        // s
) (
  input  real        vdd,
  input  real        vss,
  input  real        vin,
  input  real        vref,
  input  real        iref,
  input  logic [3:0] trim,
  output real        vout
);

  localparam real PI = 3.141592653589793;
  localparam int SECTIONS = 2;           // at most
  localparam int SHARED_KEYS = 4;
  localparam int SECTION_KEYS = 11;
  localparam int KEYS = SHARED_KEYS + 3 * SECTION_KEYS;

  // PARAMETER SET
  // Read at time 0 from the file named by the plusarg +parameters=PATH. A set of one section
  // gives the section keys bare (gm, c1, ...), a set of two gives each with _a for the section
  // on vin and _b for the one on the buffer.
  string parameter_file;
  bit    loaded = 0;
  int    sections;
  int    set_code;
  real   set_vdd, set_iref, vos_buffer;
  real   gm [SECTIONS];
  real   vl [SECTIONS];
  real   go [SECTIONS];
  real   vk [SECTIONS];
  real   pole_hz [SECTIONS];
  real   c1 [SECTIONS];
  real   c2 [SECTIONS];
  real   vos_g1 [SECTIONS];
  real   vos_g2 [SECTIONS];
  real   vos_gq [SECTIONS];
  real   vos_g3 [SECTIONS];

  // STATE
  bit  started = 0;
  real v1 [SECTIONS];                    // nodes n1 and n2 of each section
  real v2 [SECTIONS];
  real x1 [SECTIONS];                    // mirror states of G1, G2, GQ and G3
  real x2 [SECTIONS];
  real xq [SECTIONS];
  real x3 [SECTIONS];
  real decay [SECTIONS];                 // mirror update over one step
  real ramp [SECTIONS];
  real output_node;                      // n2 of the last section

  // FILE FORMAT
  // Shared keys first, then the section keys bare, with _a and with _b.
  function automatic string shared_key(input int index);
    case (index)
      0: return "code";
      1: return "vdd";
      2: return "iref";
      3: return "vos_buffer";
      default: return "";
    endcase
  endfunction

  function automatic string section_key(input int index);
    case (index)
      0:  return "gm";
      1:  return "vl";
      2:  return "go";
      3:  return "vk";
      4:  return "pole_hz";
      5:  return "c1";
      6:  return "c2";
      7:  return "vos_g1";
      8:  return "vos_g2";
      9:  return "vos_gq";
      10: return "vos_g3";
      default: return "";
    endcase
  endfunction

  // A key's form is -1 when shared, 0 for a bare section key, 1 for section a and 2 for section b.
  function automatic int key_form(input int index);
    return index < SHARED_KEYS ? -1 : (index - SHARED_KEYS) / SECTION_KEYS;
  endfunction

  function automatic string key_base(input int index);
    if (index < SHARED_KEYS) return shared_key(index);
    return section_key((index - SHARED_KEYS) % SECTION_KEYS);
  endfunction

  function automatic string suffix(input int form);
    if (form == 1) return "_a";
    if (form == 2) return "_b";
    return "";
  endfunction

  function automatic string key_name(input int index);
    return {key_base(index), suffix(key_form(index))};
  endfunction

  // Index of a section key for section s of the set that was read.
  function automatic int section_index(input int s, input int key);
    return SHARED_KEYS + (sections == 1 ? 0 : 1 + s) * SECTION_KEYS + key;
  endfunction

  function automatic int key_index(input string name);
    for (int index = 0; index < KEYS; index++)
      if (key_name(index) == name) return index;
    return -1;
  endfunction

  function automatic bit blank(input byte character);
    return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string trimmed(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && blank(text[first])) first++;
    while (last >= first && blank(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic string lowered(input string text);
    string result;
    byte character;
    result = "";
    for (int i = 0; i < text.len(); i++) begin
      character = text[i];
      if (character >= "A" && character <= "Z") character = character + 8'd32;
      result = {result, string'(character)};
    end
    return result;
  endfunction

  // A decimal number with an optional sign and exponent, and nothing else.
  function automatic bit is_number(input string text);
    int i, digits;
    i = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    digits = 0;
    while (i < text.len() && digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit finite(input real value);
    logic [63:0] bits;
    bits = $realtobits(value);
    return bits[62:52] != 11'h7ff;
  endfunction

  // READING
  task automatic read_parameters();
    int    file, status, number, split, index, form, key;
    string line, name, text, base;
    real   value;
    real   values [KEYS];
    int    lines [KEYS];

    if (!$value$plusargs("parameters=%s", parameter_file))
      $fatal(1, "rasbiq: no parameter file, give +parameters=PATH");
    file = $fopen(parameter_file, "r");
    if (file == 0)
      $fatal(1, "rasbiq: cannot open the parameter file %0s", parameter_file);
    for (index = 0; index < KEYS; index++) lines[index] = 0;

    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      line = trimmed(line);
      if (line.len() != 0 && line[0] != "#") begin
        split = -1;
        for (int i = 0; i < line.len() && split < 0; i++)
          if (line[i] == "=") split = i;
        if (split <= 0)
          $fatal(1, "%0s line %0d: not a 'name = value' line", parameter_file, number);
        name = trimmed(line.substr(0, split - 1));
        text = "";
        if (split < line.len() - 1) text = trimmed(line.substr(split + 1, line.len() - 1));

        index = key_index(name);
        if (index < 0)
          $fatal(1, "%0s line %0d: unknown key '%0s'", parameter_file, number, name);
        if (lines[index] != 0)
          $fatal(1, "%0s line %0d: %0s is given again (first on line %0d)", parameter_file, number, name, lines[index]);
        if (!is_number(text)) begin
          text = lowered(text);
          if (text == "nan" || text == "+nan" || text == "-nan" || text == "inf" || text == "+inf" || text == "-inf"
              || text == "infinity" || text == "+infinity" || text == "-infinity")
            $fatal(1, "%0s line %0d: %0s is not finite", parameter_file, number, name);
          $fatal(1, "%0s line %0d: the value of %0s is not a number", parameter_file, number, name);
        end
        status = $sscanf(text, "%f", value);
        if (status != 1 || !finite(value))
          $fatal(1, "%0s line %0d: %0s is not finite", parameter_file, number, name);

        base = key_base(index);
        if ((base == "gm" || base == "vl" || base == "pole_hz" || base == "c1" || base == "c2" || base == "vdd"
             || base == "iref") && value <= 0)
          $fatal(1, "%0s line %0d: %0s must be positive", parameter_file, number, name);
        if (base == "go" && value < 0)
          $fatal(1, "%0s line %0d: %0s must not be negative", parameter_file, number, name);
        if (base == "code" && (value < 0 || value > 15 || value != $floor(value)))
          $fatal(1, "%0s line %0d: code must be a whole number from 0 to 15", parameter_file, number);
        values[index] = value;
        lines[index] = number;
      end
    end
    $fclose(file);

    // SECTIONS
    // One key with _a or _b makes a set of two, and a bare section key has no place in it.
    sections = 1;
    for (index = SHARED_KEYS + SECTION_KEYS; index < KEYS; index++)
      if (lines[index] != 0) sections = 2;
    if (sections == 2)
      for (key = 0; key < SECTION_KEYS; key++)
        if (lines[SHARED_KEYS + key] != 0)
          $fatal(1, "%0s line %0d: %0s names no section in a set of sections a and b", parameter_file,
                 lines[SHARED_KEYS + key], section_key(key));

    for (index = 0; index < KEYS; index++) begin
      form = key_form(index);
      if (lines[index] == 0 && (form < 0 || (sections == 1) == (form == 0)))
        $fatal(1, "%0s line %0d (end of file): key %0s is missing", parameter_file, number, key_name(index));
    end

    set_code   = $rtoi(values[0]);
    set_vdd    = values[1];
    set_iref   = values[2];
    vos_buffer = values[3];
    for (int s = 0; s < sections; s++) begin
      gm[s]      = values[section_index(s, 0)];
      vl[s]      = values[section_index(s, 1)];
      go[s]      = values[section_index(s, 2)];
      vk[s]      = values[section_index(s, 3)];
      pole_hz[s] = values[section_index(s, 4)];
      c1[s]      = values[section_index(s, 5)];
      c2[s]      = values[section_index(s, 6)];
      vos_g1[s]  = values[section_index(s, 7)];
      vos_g2[s]  = values[section_index(s, 8)];
      vos_gq[s]  = values[section_index(s, 9)];
      vos_g3[s]  = values[section_index(s, 10)];
    end
  endtask

  // CELLS
  function automatic real transconductor(input int s, input real plus, input real minus, input real node, input real offset);
    return gm[s] * vl[s] * $tanh((plus - minus + offset) / vl[s]) + go[s] * (vk[s] - node);
  endfunction

  // The section's input is vin for the first section and the n2 before it for the second.
  task automatic currents(input int s, input real drive, input real n1, input real n2,
                          output real i1, output real i2, output real iq, output real i3);
    i1 = transconductor(s, vref, drive, n1, vos_g1[s]);
    i2 = transconductor(s, n2, vref, n1, vos_g2[s]);
    iq = transconductor(s, vref, n1, n1, vos_gq[s]);
    i3 = transconductor(s, vref, n1, n2, vos_g3[s]);
  endtask

  // The mirror's state follows the cell's current through its pole. The current is taken
  // as a ramp over the step, which keeps the update exact however far above the step rate
  // the pole lies.
  function automatic real mirror(input int s, input real state, input real start, input real finish);
    return state * decay[s] + start * (1 - decay[s]) + (finish - start) * ramp[s];
  endfunction

  // STEP
  // Heun's method on the nodes, one section after the other. Each cell delivers (ideal + mirror
  // state) / 2 into its node. The second section's input is the first one's n2 at the start of
  // the step for the predictor and its predicted n2 for the corrector.
  task automatic advance();
    real drive, drive_end;               // section input at the start and at the predicted end
    real i1, i2, iq, i3;                 // ideal currents at the start of the step
    real e1, e2, eq, e3;                 // ideal currents at the predicted end
    real p1, p2;                         // predicted nodes
    real y1, y2, yq, y3;                 // mirror states at the end

    drive = vin;
    drive_end = vin;
    for (int s = 0; s < sections; s++) begin
      currents(s, drive, v1[s], v2[s], i1, i2, iq, i3);
      p1 = v1[s] + TIME_STEP / c1[s] * (i1 + x1[s] + i2 + x2[s] + iq + xq[s]) / 2;
      p2 = v2[s] + TIME_STEP / c2[s] * (i3 + x3[s]) / 2;

      currents(s, drive_end, p1, p2, e1, e2, eq, e3);
      y1 = mirror(s, x1[s], i1, e1);
      y2 = mirror(s, x2[s], i2, e2);
      yq = mirror(s, xq[s], iq, eq);
      y3 = mirror(s, x3[s], i3, e3);

      drive = v2[s];
      drive_end = p2;
      v1[s] = v1[s] + TIME_STEP / c1[s] * (i1 + x1[s] + e1 + y1 + i2 + x2[s] + e2 + y2 + iq + xq[s] + eq + yq) / 4;
      v2[s] = v2[s] + TIME_STEP / c2[s] * (i3 + x3[s] + e3 + y3) / 4;
      x1[s] = y1;
      x2[s] = y2;
      xq[s] = yq;
      x3[s] = y3;
    end
    output_node = v2[sections - 1];
  endtask

  initial begin
    real drive;
    read_parameters();
    // A pole far below the step rate takes the series, where 1 - decay loses its digits.
    for (int s = 0; s < sections; s++) begin
      decay[s] = $exp(-2 * PI * pole_hz[s] * TIME_STEP);
      ramp[s] = 2 * PI * pole_hz[s] * TIME_STEP;
      ramp[s] = ramp[s] < 1e-3 ? ramp[s] / 2 - ramp[s] ** 2 / 6 : 1 - (1 - decay[s]) / ramp[s];
    end
    loaded = 1;

    // The state starts at vref after a #0, so a bench must drive vref at time 0 without delay.
    #0;
    drive = vin;
    for (int s = 0; s < sections; s++) begin
      v1[s] = vref;
      v2[s] = vref;
      currents(s, drive, v1[s], v2[s], x1[s], x2[s], xq[s], x3[s]);
      drive = v2[s];
    end
    output_node = v2[sections - 1];
    started = 1;
    forever begin
      #(TIME_STEP * 1e9);
      advance();
    end
  end

  // OUTPUT
  // vout is NaN whenever the parameter set does not apply: a trim bit that is X or Z, a trim
  // code other than the set's, vdd more than 10 mV or iref more than 1% from the set's value.
  function automatic bit applies(input logic [3:0] bits, input real supply, input real current);
    if (^bits === 1'bx) return 0;
    if (bits != set_code[3:0]) return 0;
    if (supply - set_vdd > 0.01 || set_vdd - supply > 0.01) return 0;
    if (current - set_iref > 0.01 * set_iref || set_iref - current > 0.01 * set_iref) return 0;
    return 1;
  endfunction

  assign vout = started && applies(trim, vdd, iref) ? output_node + vos_buffer : $bitstoreal(64'h7ff8_0000_0000_0000);

endmodule
