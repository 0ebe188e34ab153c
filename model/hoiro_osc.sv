// HOIRO oscillator real-number model

`timescale 1ns / 1fs

module hoiro_osc (
  input  real        vdd,          // V
  input  real        temperature,  // C
  input  logic       en,
  input  logic [6:0] trim,
  input  logic [1:0] coarse,
  output logic       clk
);

  // Block-run parameters, read from the file that +hoiro_osc= names
  real r [0:127];            // vi / I of the reference path, ohm
  real ratio [0:127];        // vth / vi
  real ceff [0:3];           // ramp capacitance at code 64, F
  real ceff_code [0:2];      // ramp capacitance at codes 0, 64 and 127 against code 64
  real delay_a [0:3];        // tdA at code 64, s
  real delay_b [0:3];        // tdB at code 64, s
  real delay_a_code [0:2];   // tdA change at codes 0, 64 and 127 from code 64, s
  real delay_b_code [0:2];
  real grid_vdd [0:2];
  real grid_temperature [0:2];
  real drift [0:2][0:2];     // ramp time against the block runs' own supply and temperature
  real scale_a [0:2][0:2];   // tdA against the block runs' own supply and temperature
  real scale_b [0:2][0:2];

  // Read the parameter file
  initial begin
    string path, key;
    int file;
    if (!$value$plusargs("hoiro_osc=%s", path)) $fatal(1, "hoiro_osc: no parameter file (+hoiro_osc=FILE)");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "hoiro_osc: cannot open %s", path);
    read_key(file, "reference");
    for (int code = 0; code < 128; code++) begin
      read_index(file, code);
      r[code] = read_real(file);
      ratio[code] = read_real(file);
    end
    read_key(file, "ceff");
    for (int setting = 0; setting < 4; setting++) ceff[setting] = read_real(file);
    read_key(file, "ceff_code");
    for (int point = 0; point < 3; point++) ceff_code[point] = read_real(file);
    read_key(file, "delay_a");
    for (int setting = 0; setting < 4; setting++) delay_a[setting] = read_real(file);
    read_key(file, "delay_a_code");
    for (int point = 0; point < 3; point++) delay_a_code[point] = read_real(file);
    read_key(file, "delay_b");
    for (int setting = 0; setting < 4; setting++) delay_b[setting] = read_real(file);
    read_key(file, "delay_b_code");
    for (int point = 0; point < 3; point++) delay_b_code[point] = read_real(file);
    read_key(file, "grid_vdd");
    for (int point = 0; point < 3; point++) grid_vdd[point] = read_real(file);
    read_key(file, "grid_temperature");
    for (int point = 0; point < 3; point++) grid_temperature[point] = read_real(file);
    read_key(file, "grid");
    for (int row = 0; row < 3; row++)
      for (int column = 0; column < 3; column++) begin
        drift[row][column] = read_real(file);
        scale_a[row][column] = read_real(file);
        scale_b[row][column] = read_real(file);
      end
    read_key(file, "end");
    $fclose(file);
  end

  task automatic read_key(input int file, input string word);
    string found;
    if ($fscanf(file, "%s", found) != 1 || found != word)
      $fatal(1, "hoiro_osc: parameter file: expected '%s', found '%s'", word, found);
  endtask

  task automatic read_index(input int file, input int index);
    int found;
    if ($fscanf(file, "%d", found) != 1 || found != index)
      $fatal(1, "hoiro_osc: parameter file: expected row %0d", index);
  endtask

  function automatic real read_real(input int file);
    real value;
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "hoiro_osc: parameter file: a number is missing");
    return value;
  endfunction

  // Quadratic through three points
  function automatic real lagrange(input real x, input real x0, input real x1, input real x2,
                                   input real y0, input real y1, input real y2);
    return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
         + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
         + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  // Quadratic over the supply and temperature grid: 0 drift, 1 scale_a, 2 scale_b
  function automatic real on_grid(input int quantity);
    real column [0:2];
    real row [0:2];
    for (int i = 0; i < 3; i++) begin
      for (int j = 0; j < 3; j++)
        row[j] = quantity == 0 ? drift[i][j] : quantity == 1 ? scale_a[i][j] : scale_b[i][j];
      column[i] = lagrange(temperature, grid_temperature[0], grid_temperature[1], grid_temperature[2],
                           row[0], row[1], row[2]);
    end
    return lagrange(vdd, grid_vdd[0], grid_vdd[1], grid_vdd[2], column[0], column[1], column[2]);
  endfunction

  // Ramp time of one capacitor, Ceff R vth / vi
  function automatic real ramp_time();
    real capacitance = ceff[coarse] * lagrange(real'(trim), 0.0, 64.0, 127.0, ceff_code[0], ceff_code[1], ceff_code[2]);
    return capacitance * r[trim] * ratio[trim] * on_grid(0);
  endfunction

  // Edge delays through comparator and logic
  function automatic real delay_of_a();
    real code_change = lagrange(real'(trim), 0.0, 64.0, 127.0, delay_a_code[0], delay_a_code[1], delay_a_code[2]);
    return (delay_a[coarse] + code_change) * on_grid(1);
  endfunction

  function automatic real delay_of_b();
    real code_change = lagrange(real'(trim), 0.0, 64.0, 127.0, delay_b_code[0], delay_b_code[1], delay_b_code[2]);
    return (delay_b[coarse] + code_change) * on_grid(2);
  endfunction

  // Half periods: phase A (clk low, C1 ramps) and phase B (clk high, C2 ramps)
  real ramp, half_a, half_b;

  always begin
    clk = 1'b0;
    wait (en === 1'b1);
    while (en === 1'b1) begin
      ramp = ramp_time();
      half_a = ramp + delay_of_a();
      half_b = ramp + delay_of_b();
      #(half_a * 1e9) clk = 1'b1;
      #(half_b * 1e9) clk = 1'b0;
    end
  end

endmodule
