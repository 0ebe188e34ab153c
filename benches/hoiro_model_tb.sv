// HOIRO model bench: frequency at every code, and the calibration engine on the model

`timescale 1ns / 1fs

module hoiro_model_tb;

  localparam real REFERENCE_PERIOD = 62.5;     // ns, 16 MHz
  localparam real CALIBRATION_LIMIT = 20.0e6;  // ns of simulated time

  real HOLD_VDD [0:4] = '{1.62, 1.71, 1.80, 1.89, 1.98};
  real HOLD_TEMPERATURE [0:7] = '{-40.0, -15.0, 0.0, 27.0, 50.0, 85.0, 105.0, 125.0};

  real vdd, temperature;
  logic en = 1'b0;
  logic [6:0] trim_bench = 7'd64;
  logic [1:0] coarse_bench = 2'd1;
  logic calibrating = 1'b0;
  logic clk, reference = 1'b0, rst = 1'b1, start = 1'b0;
  logic [6:0] trim_engine;
  logic [1:0] coarse_engine;
  logic busy, done, fail;

  wire [6:0] trim = calibrating ? trim_engine : trim_bench;
  wire [1:0] coarse = calibrating ? coarse_engine : coarse_bench;

  hoiro_osc oscillator (.vdd(vdd), .temperature(temperature), .en(en), .trim(trim), .coarse(coarse), .clk(clk));

  hoiro_cal engine (.clk(reference), .rst(rst), .start(start), .osc(clk), .trim(trim_engine), .coarse(coarse_engine),
                    .busy(busy), .done(done), .fail(fail));

  always #(REFERENCE_PERIOD / 2) reference = ~reference;

  // Frequency over four periods after one that is discarded
  task automatic measure(output real frequency);
    realtime first;
    @(posedge clk);
    @(posedge clk) first = $realtime;
    repeat (4) @(posedge clk);
    frequency = 4.0 / (($realtime - first) * 1e-9);
  endtask

  initial begin
    real frequency;
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no supply (+vdd=V)");
    if (!$value$plusargs("temperature=%f", temperature)) $fatal(1, "no temperature (+temperature=C)");
    $display("model at %.3f V, %.1f C", vdd, temperature);

    // Sweep every code at every coarse code
    en = 1'b1;
    for (int setting = 0; setting < 4; setting++)
      for (int code = 0; code < 128; code++) begin
        coarse_bench = setting[1:0];
        trim_bench = code[6:0];
        measure(frequency);
        $display("model coarse %0d code %0d frequency_hz %.6f", setting, code, frequency);
      end
    if ($test$plusargs("codes_only")) begin
      $display("bench done");
      $finish;
    end

    // Calibrate
    calibrating = 1'b1;
    repeat (4) @(posedge reference);
    rst = 1'b0;
    @(posedge reference) start = 1'b1;
    @(posedge reference) start = 1'b0;
    fork
      wait (done === 1'b1);
      #(CALIBRATION_LIMIT) $display("calibration did not end within %.0f ns", CALIBRATION_LIMIT);
    join_any
    disable fork;
    if (done === 1'b1) begin
      measure(frequency);
      $display("calibration coarse %0d code %0d fail %0d frequency_hz %.6f at %.0f ns", coarse_engine, trim_engine,
               fail, frequency, $realtime);

      // Hold the trimmed code over supply and temperature
      if ($test$plusargs("hold")) begin
        real trim_vdd, trim_temperature;
        trim_vdd = vdd;
        trim_temperature = temperature;
        foreach (HOLD_VDD[i])
          foreach (HOLD_TEMPERATURE[j]) begin
            vdd = HOLD_VDD[i];
            temperature = HOLD_TEMPERATURE[j];
            measure(frequency);
            $display("hold vdd %.3f temperature %.1f frequency_hz %.6f", vdd, temperature, frequency);
          end
        vdd = trim_vdd;
        temperature = trim_temperature;
      end
    end
    $display("bench done");
    $finish;
  end

endmodule
