// HOIRO calibration engine reset test

`timescale 1ns / 1ps

module hoiro_cal_reset_tb;

  localparam real REFERENCE_HALF_NS = 31.25;
  localparam real OSCILLATOR_HALF_NS = 500.0;
  localparam int RESET_UNKNOWN_CYCLES = 4;
  localparam int RESET_TOGGLING_CYCLES = 40;
  localparam int IDLE_CYCLES = 4000;
  localparam int BUSY_CYCLES = 8000;
  localparam int OUTPUT_BITS = 12;

  logic clk = 1'b0;
  logic rst = 1'bx;
  logic start = 1'bx;
  logic osc = 1'bx;
  logic [6:0] trim;
  logic [1:0] coarse;
  logic busy, done, fail;

  // Check unknowns on a named vector, because Icarus gives wrong answers for $isunknown of a concatenation
  wire [OUTPUT_BITS-1:0] outputs = {trim, coarse, busy, done, fail};

  hoiro_cal dut (
    .clk(clk), .rst(rst), .start(start), .osc(osc),
    .trim(trim), .coarse(coarse), .busy(busy), .done(done), .fail(fail)
  );

  always #(REFERENCE_HALF_NS) clk = ~clk;

  // Oscillator at 1 MHz once enabled
  bit toggling = 1'b0;

  always begin
    if (toggling) begin
      #(OSCILLATOR_HALF_NS);
      osc = (osc === 1'b1) ? 1'b0 : 1'b1;
    end else begin
      @(toggling);
    end
  end

  // Record every output bit seen unknown once the reset has taken effect
  bit checking = 1'b0;
  logic [OUTPUT_BITS-1:0] seen_unknown = '0;
  int checked = 0;

  always @(negedge clk) begin
    if (checking) begin
      checked++;
      for (int i = 0; i < OUTPUT_BITS; i++) begin
        if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
          seen_unknown[i] = 1'b1;
          $display("output bit %0d unknown at %.1f ns", i, $realtime);
        end
      end
    end
  end

  initial begin
    int unknown;

    // Leave every input unknown, then hold reset with osc unknown and then toggling
    repeat (2) @(negedge clk);
    rst = 1'b1;
    @(posedge clk);
    @(negedge clk);
    checking = 1'b1;
    $display("reset taken at %.1f ns", $realtime);
    repeat (RESET_UNKNOWN_CYCLES) @(negedge clk);
    toggling = 1'b1;
    repeat (RESET_TOGGLING_CYCLES) @(negedge clk);

    // Release reset with start low
    rst = 1'b0;
    start = 1'b0;
    $display("reset released at %.1f ns", $realtime);
    repeat (IDLE_CYCLES) @(negedge clk);

    // Run into a calibration
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    $display("calibration started at %.1f ns", $realtime);
    repeat (BUSY_CYCLES) @(negedge clk);

    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (seen_unknown[i]) unknown++;
    $display("cycles checked: %0d", checked);
    $display("unknown_outputs = %0d", unknown);
    $display("bench done");
    $finish(0);
  end

endmodule
