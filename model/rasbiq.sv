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
  localparam int KEYS = 15;

  // PARAMETER SET
  // Read at time 0 from the file named by the plusarg +parameters=PATH.
  string parameter_file;
  bit    loaded = 0;
  int    set_code;
  real   set_vdd, set_iref;
  real   gm, vl, go, vk, pole_hz, c1, c2;
  real   vos_g1, vos_g2, vos_gq, vos_g3, vos_buffer;

  // STATE
  bit  started = 0;
  real v1, v2;                           // nodes n1 and n2
  real x1, x2, xq, x3;                   // mirror states of G1, G2, GQ and G3
  real decay, ramp;                      // mirror update over one step

  // FILE FORMAT
  function automatic string key_name(input int index);
    case (index)
      0:  return "code";
      1:  return "vdd";
      2:  return "iref";
      3:  return "gm";
      4:  return "vl";
      5:  return "go";
      6:  return "vk";
      7:  return "pole_hz";
      8:  return "c1";
      9:  return "c2";
      10: return "vos_g1";
      11: return "vos_g2";
      12: return "vos_gq";
      13: return "vos_g3";
      14: return "vos_buffer";
      default: return "";
    endcase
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
    int    file, status, number, split, index;
    string line, name, text;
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

        if ((name == "gm" || name == "vl" || name == "pole_hz" || name == "c1" || name == "c2" || name == "vdd"
             || name == "iref") && value <= 0)
          $fatal(1, "%0s line %0d: %0s must be positive", parameter_file, number, name);
        if (name == "go" && value < 0)
          $fatal(1, "%0s line %0d: go must not be negative", parameter_file, number);
        if (name == "code" && (value < 0 || value > 15 || value != $floor(value)))
          $fatal(1, "%0s line %0d: code must be a whole number from 0 to 15", parameter_file, number);
        values[index] = value;
        lines[index] = number;
      end
    end
    $fclose(file);

    for (index = 0; index < KEYS; index++)
      if (lines[index] == 0)
        $fatal(1, "%0s line %0d (end of file): key %0s is missing", parameter_file, number, key_name(index));

    set_code   = $rtoi(values[0]);
    set_vdd    = values[1];
    set_iref   = values[2];
    gm         = values[3];
    vl         = values[4];
    go         = values[5];
    vk         = values[6];
    pole_hz    = values[7];
    c1         = values[8];
    c2         = values[9];
    vos_g1     = values[10];
    vos_g2     = values[11];
    vos_gq     = values[12];
    vos_g3     = values[13];
    vos_buffer = values[14];
  endtask

  // CELLS
  function automatic real transconductor(input real plus, input real minus, input real node, input real offset);
    return gm * vl * $tanh((plus - minus + offset) / vl) + go * (vk - node);
  endfunction

  task automatic currents(input real n1, input real n2, output real i1, output real i2, output real iq, output real i3);
    i1 = transconductor(vref, vin, n1, vos_g1);
    i2 = transconductor(n2, vref, n1, vos_g2);
    iq = transconductor(vref, n1, n1, vos_gq);
    i3 = transconductor(vref, n1, n2, vos_g3);
  endtask

  // The mirror's state follows the cell's current through its pole. The current is taken
  // as a ramp over the step, which keeps the update exact however far above the step rate
  // the pole lies.
  function automatic real mirror(input real state, input real start, input real finish);
    return state * decay + start * (1 - decay) + (finish - start) * ramp;
  endfunction

  // STEP
  // Heun's method on the nodes. Each cell delivers (ideal + mirror state) / 2 into its node.
  task automatic advance();
    real i1, i2, iq, i3;                 // ideal currents at the start of the step
    real e1, e2, eq, e3;                 // ideal currents at the predicted end
    real p1, p2;                         // predicted nodes
    real y1, y2, yq, y3;                 // mirror states at the end

    currents(v1, v2, i1, i2, iq, i3);
    p1 = v1 + TIME_STEP / c1 * (i1 + x1 + i2 + x2 + iq + xq) / 2;
    p2 = v2 + TIME_STEP / c2 * (i3 + x3) / 2;

    currents(p1, p2, e1, e2, eq, e3);
    y1 = mirror(x1, i1, e1);
    y2 = mirror(x2, i2, e2);
    yq = mirror(xq, iq, eq);
    y3 = mirror(x3, i3, e3);

    v1 = v1 + TIME_STEP / c1 * (i1 + x1 + e1 + y1 + i2 + x2 + e2 + y2 + iq + xq + eq + yq) / 4;
    v2 = v2 + TIME_STEP / c2 * (i3 + x3 + e3 + y3) / 4;
    x1 = y1;
    x2 = y2;
    xq = yq;
    x3 = y3;
  endtask

  initial begin
    read_parameters();
    // A pole far below the step rate takes the series, where 1 - decay loses its digits.
    decay = $exp(-2 * PI * pole_hz * TIME_STEP);
    ramp = 2 * PI * pole_hz * TIME_STEP;
    ramp = ramp < 1e-3 ? ramp / 2 - ramp ** 2 / 6 : 1 - (1 - decay) / ramp;
    loaded = 1;

    // The state starts at vref after a #0, so a bench must drive vref at time 0 without delay.
    #0;
    v1 = vref;
    v2 = vref;
    currents(v1, v2, x1, x2, xq, x3);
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

  assign vout = started && applies(trim, vdd, iref) ? v2 + vos_buffer : $bitstoreal(64'h7ff8_0000_0000_0000);

endmodule
