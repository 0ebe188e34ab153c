// HOIRO calibration engine testbench

`timescale 1ns / 1ps

module hoiro_cal_tb;

  localparam int PERIODS = 128;
  localparam int TARGET = 2048;
  localparam int SETTLE = 16;
  localparam int TOLERANCE = 9;
  localparam real REFERENCE_HALF_NS = 31.25;
  localparam real GOAL_HZ = 1.0e6;
  localparam real TRIMMED_PCT = 0.5;
  localparam int WINDOWS = 12;
  localparam int FULL_COUNT = 8191;
  localparam real HOLD_NS = 20.0e3;
  localparam real SIMULATION_LIMIT_NS = 60.0e6;
  localparam real SWEEP_LIMIT_NS = 1500.0e6;
  localparam int SWEEP_SEED = 7919;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic start = 1'b0;
  logic osc = 1'b0;
  logic [6:0] trim;
  logic [1:0] coarse;
  logic busy, done, fail;

  // Check unknowns on a named vector, because Icarus gives wrong answers for $isunknown of a concatenation
  wire [11:0] outputs = {trim, coarse, busy, done, fail};

  hoiro_cal #(.PERIODS(PERIODS), .TARGET(TARGET), .SETTLE(SETTLE), .TOLERANCE(TOLERANCE)) dut (
    .clk(clk), .rst(rst), .start(start), .osc(osc),
    .trim(trim), .coarse(coarse), .busy(busy), .done(done), .fail(fail)
  );

  always #(REFERENCE_HALF_NS) clk = ~clk;

  // Oscillator law, F64 at coarse 1 given per case, with an optional gap from code 63 to 64
  real base_hz = GOAL_HZ;
  real gap = 1.0;
  bit running = 1'b0;

  // Ramp capacitance of each coarse code with 0.5 pF of parasitic and comparator delay, in pF
  function automatic real ramp_pf(input int c);
    case (c)
      0: ramp_pf = 5.8 + 0.5;
      1: ramp_pf = 7.4 + 0.5;
      2: ramp_pf = 9.4 + 0.5;
      default: ramp_pf = 11.0 + 0.5;
    endcase
  endfunction

  function automatic real f64(input real base, input int c);
    f64 = base * ramp_pf(1) / ramp_pf(c);
  endfunction

  function automatic real law(input real base, input int c, input real code);
    law = f64(base, c) * ((496.0 + code) / (623.0 - code)) / ((496.0 + 64.0) / (623.0 - 64.0)) * (code >= 63.5 ? gap : 1.0);
  endfunction

  // Base that puts a given frequency at a fractional code of one coarse code
  function automatic real base_for(input int c, input real code, input real frequency);
    base_for = frequency / law(1.0, c, code);
  endfunction

  // Stretch the first periods after a code change, so that a window without its settle part is caught
  localparam int DISTURBED = SETTLE / 2;
  localparam real DISTURBED_STRETCH = 1.25;
  int disturbed = DISTURBED;
  real stretch = DISTURBED_STRETCH;
  int calm = 0;
  logic [8:0] codes_driven;

  // Drive osc from the codes the engine sets
  initial begin
    forever begin
      if (running) begin
        if ({coarse, trim} !== codes_driven) begin
          codes_driven = {coarse, trim};
          calm = disturbed;
        end
        if (calm > 0) begin
          #(0.5e9 * stretch / law(base_hz, int'(coarse), real'(trim)));
          if (osc) calm--;
        end else begin
          #(0.5e9 / law(base_hz, int'(coarse), real'(trim)));
        end
        if (running) osc = ~osc;
      end else begin
        @(running);
      end
    end
  end

  // Verdicts
  int failures = 0;
  int cases = 0;
  string current = "setup";
  string detail = "";

  // Join the findings with if and else, because Icarus returns an empty string from a ternary on strings
  task automatic note(input bit ok, input string what);
    if (!ok) begin
      if (detail == "") detail = what;
      else detail = {detail, "; ", what};
    end
  endtask

  task automatic open_case(input string name);
    current = name;
    detail = "";
  endtask

  task automatic close_case();
    cases++;
    if (detail == "") begin
      $display("check %s pass", current);
    end else begin
      $display("check %s FAIL %s", current, detail);
      failures++;
    end
  endtask

  function automatic real error_pct(input real frequency);
    error_pct = (frequency > GOAL_HZ ? frequency / GOAL_HZ - 1.0 : 1.0 - frequency / GOAL_HZ) * 100.0;
  endfunction

  // Reference counts of a window, and the change in error_pct that one count makes there
  function automatic real window_counts(input real frequency);
    window_counts = TARGET * GOAL_HZ / frequency;
  endfunction

  function automatic real count_pct(input real frequency);
    count_pct = 100.0 * TARGET / (window_counts(frequency) * (window_counts(frequency) - 1.0));
  endfunction

  function automatic real count_error(input real frequency);
    count_error = window_counts(frequency) > TARGET ? window_counts(frequency) - TARGET
                                                    : TARGET - window_counts(frequency);
  endfunction

  // Nearest codes in frequency by the law, a tie to the lower code
  function automatic int nearest_coarse(input real base);
    nearest_coarse = 0;
    for (int c = 1; c < 4; c++)
      if (error_pct(law(base, c, 64.0)) < error_pct(law(base, nearest_coarse, 64.0))) nearest_coarse = c;
  endfunction

  function automatic int nearest_code(input real base, input int c);
    nearest_code = 0;
    for (int code = 1; code < 128; code++)
      if (error_pct(law(base, c, real'(code))) < error_pct(law(base, c, real'(nearest_code)))) nearest_code = code;
  endfunction

  // Stimulus
  task automatic reset_engine();
    @(negedge clk);
    rst = 1'b1;
    start = 1'b0;
    repeat (4) @(negedge clk);
    rst = 1'b0;
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // Wait on done itself rather than on every clock, which keeps the sweep fast
  task automatic wait_done(input real begun, input real limit_ns, output bit finished, output real elapsed_ns);
    fork
      wait (done === 1'b1);
      #(begun + limit_ns - $realtime);
    join_any
    disable fork;
    @(negedge clk);
    finished = done === 1'b1;
    elapsed_ns = $realtime - begun;
  endtask

  // Limit from the law: every window at the slowest code (coarse 3, code 0)
  function automatic real calibration_limit_ns(input real base);
    calibration_limit_ns = WINDOWS * (SETTLE + PERIODS + 2) * 1.0e9 / law(base, 3, 0.0);
  endfunction

  task automatic calibrate(input real base, output bit finished, output real elapsed_ns);
    real begun;
    base_hz = base;
    running = 1'b1;
    pulse_start();
    begun = $realtime;
    note(busy === 1'b1, "busy not asserted after start");
    wait_done(begun, calibration_limit_ns(base), finished, elapsed_ns);
    note(finished, $sformatf("no done within %.1f us", calibration_limit_ns(base) / 1.0e3));
  endtask

  // Check that done and the codes stay put after a calibration
  task automatic check_hold();
    logic [6:0] trim_done;
    logic [1:0] coarse_done;
    logic fail_done;
    trim_done = trim;
    coarse_done = coarse;
    fail_done = fail;
    repeat (int'(HOLD_NS / (2.0 * REFERENCE_HALF_NS))) begin
      @(negedge clk);
      if (done !== 1'b1 || busy !== 1'b0 || trim !== trim_done || coarse !== coarse_done || fail !== fail_done) begin
        note(1'b0, "outputs moved after done");
        break;
      end
    end
  endtask

  // Judge a calibrated part against the law
  task automatic judge_part(input real base, input bit finished, input real elapsed_ns);
    int best_coarse, best_code, end_code;
    real best_counts, got_pct, best_pct;

    best_coarse = nearest_coarse(base);
    best_code = nearest_code(base, best_coarse);
    best_counts = count_error(law(base, best_coarse, real'(best_code)));
    if (law(base, best_coarse, 0.0) > GOAL_HZ) end_code = 0;
    else if (law(base, best_coarse, 127.0) < GOAL_HZ) end_code = 127;
    else end_code = -1;

    $display("case %s: F64 %.6f MHz, settle %0d x %.3f, coarse %0d, trim %0d, %.6f MHz, fail %b, %.1f us",
             current, base / 1.0e6, disturbed, stretch, coarse, trim,
             law(base, int'(coarse), real'(trim)) / 1.0e6, fail, elapsed_ns / 1.0e3);
    if (finished) begin
      note(!$isunknown(outputs), "unknown outputs at done");
      note(busy === 1'b0, "busy with done");

      // Require fail beyond TOLERANCE + 1 counts and forbid it within TOLERANCE - 1, since a window is
      // within one count; accept either outcome between
      if (fail === 1'b1) begin
        note(best_counts >= TOLERANCE - 1,
             $sformatf("fail with code %0d at coarse %0d %.2f counts off", best_code, best_coarse, best_counts));
      end else begin
        note(fail === 1'b0, "fail unknown");
        note(best_counts <= TOLERANCE + 1,
             $sformatf("no fail with code %0d at coarse %0d %.2f counts off", best_code, best_coarse, best_counts));
      end

      // A part beyond a range end holds that end; any other part holds the nearest codes
      if (fail === 1'b1 && end_code >= 0) begin
        note(coarse == 2'(best_coarse) && trim == 7'(end_code),
             $sformatf("fail at coarse %0d, trim %0d, range end is coarse %0d, trim %0d",
                       coarse, trim, best_coarse, end_code));
      end else begin
        // Accept the nearest coarse code or one within two counts of it, since two measurements pick it
        got_pct = error_pct(law(base, int'(coarse), 64.0));
        best_pct = error_pct(law(base, best_coarse, 64.0));
        note(coarse == 2'(best_coarse) || got_pct <= best_pct + count_pct(law(base, int'(coarse), 64.0))
                                                   + count_pct(law(base, best_coarse, 64.0)),
             $sformatf("coarse %0d is %.4f%% off at code 64, the nearest coarse %0d %.4f%%",
                       coarse, got_pct, best_coarse, best_pct));

        // Accept the nearest code or one within two counts of it, since two measurements pick it
        best_code = nearest_code(base, int'(coarse));
        got_pct = error_pct(law(base, int'(coarse), real'(trim)));
        best_pct = error_pct(law(base, int'(coarse), real'(best_code)));
        note(trim == 7'(best_code) || got_pct <= best_pct + count_pct(law(base, int'(coarse), real'(trim)))
                                                + count_pct(law(base, int'(coarse), real'(best_code))),
             $sformatf("code %0d is %.4f%% off, the nearest code %0d %.4f%%", trim, got_pct, best_code, best_pct));
      end

      if (fail !== 1'b1) begin
        // TOLERANCE + 1 counts is 0.49%, so a part that passes lies within 0.5% of 1 MHz
        got_pct = error_pct(law(base, int'(coarse), real'(trim)));
        note(got_pct <= TRIMMED_PCT, $sformatf("%.4f%% off 1 MHz", got_pct));
      end
      check_hold();
    end
  endtask

  // Judge a part that must pass, or one outside the trim range that must fail at a given range end
  task automatic judge_trimmed(input real base, input bit finished, input real elapsed_ns);
    judge_part(base, finished, elapsed_ns);
    note(fail !== 1'b1, "fail asserted on a trimmable part");
  endtask

  task automatic judge_untrimmable(input real base, input bit finished, input real elapsed_ns,
                                   input logic [1:0] end_coarse, input logic [6:0] end_trim);
    judge_part(base, finished, elapsed_ns);
    if (finished) begin
      note(fail === 1'b1, "no fail on a part outside the trim range");
      note(coarse === end_coarse && trim === end_trim,
           $sformatf("coarse %0d, trim %0d, range end is coarse %0d, trim %0d", coarse, trim, end_coarse, end_trim));
    end
  endtask

  // Judge a stopped oscillator: done and fail within one full count, codes at reset values
  task automatic judge_stopped(input real stopped_at, input bit finished);
    real limit_ns;
    limit_ns = (FULL_COUNT + 8) * 2.0 * REFERENCE_HALF_NS;
    $display("case %s: coarse %0d, trim %0d, fail %b, %.1f us after the stop",
             current, coarse, trim, fail, ($realtime - stopped_at) / 1.0e3);
    note(finished, "no done");
    if (finished) begin
      note($realtime - stopped_at <= limit_ns, $sformatf("done %.1f us after the stop, limit %.1f us",
                                                         ($realtime - stopped_at) / 1.0e3, limit_ns / 1.0e3));
      note(fail === 1'b1, "no fail on a stopped oscillator");
      note(busy === 1'b0, "busy with done");
      note(coarse === 2'd1 && trim === 7'd64, $sformatf("coarse %0d, trim %0d, reset values are 1 and 64", coarse, trim));
      check_hold();
    end
  endtask

  task automatic check_reset_values(input string when);
    note(trim === 7'd64 && coarse === 2'd1 && busy === 1'b0 && done === 1'b0 && fail === 1'b0,
         $sformatf("%s: trim %0d, coarse %0d, busy %b, done %b, fail %b", when, trim, coarse, busy, done, fail));
  endtask

  task automatic finish_bench();
    $display("cases failed: %0d of %0d", failures, cases);
    $display("bench done");
    $finish(0);
  endtask

  // Sweep of parts over the law from a fixed seed: a spread over the whole law, parts near the three
  // midpoints between coarse codes in frequency, and parts across both ends of the range
  localparam int SPREAD_PARTS = 160;
  localparam int MIDPOINT_PARTS = 40;
  localparam int END_PARTS = 60;
  localparam real MIDPOINT_SPAN = 0.008;
  localparam real END_SPAN = 0.012;
  localparam real SPREAD_LOW_HZ = 1.03e6;
  localparam real SPREAD_HIGH_HZ = 0.97e6;
  int seed = SWEEP_SEED;

  function automatic real uniform();
    uniform = $unsigned($random(seed)) / 4294967296.0;
  endfunction

  function automatic real midpoint(input int c);
    midpoint = 2.0 * GOAL_HZ / (law(1.0, c, 64.0) + law(1.0, c + 1, 64.0));
  endfunction

  // Draw the disturbance after each code change too, ending two periods short of SETTLE because the
  // synchronizer may count one edge from before the change
  task automatic draw_part(input int n, output real base);
    real u, lowest, highest;
    u = uniform();
    lowest = base_for(3, 0.0, SPREAD_LOW_HZ);
    highest = base_for(0, 127.0, SPREAD_HIGH_HZ);
    if (n < SPREAD_PARTS) base = lowest * ((highest / lowest) ** u);
    else if (n < SPREAD_PARTS + 3 * MIDPOINT_PARTS)
      base = midpoint((n - SPREAD_PARTS) / MIDPOINT_PARTS) * (1.0 + MIDPOINT_SPAN * (2.0 * u - 1.0));
    else if (n < SPREAD_PARTS + 3 * MIDPOINT_PARTS + END_PARTS)
      base = base_for(3, 0.0, GOAL_HZ) * (1.0 + END_SPAN * (2.0 * u - 1.0));
    else base = base_for(0, 127.0, GOAL_HZ) * (1.0 + END_SPAN * (2.0 * u - 1.0));
    disturbed = int'($floor(uniform() * (SETTLE - 1)));
    stretch = 0.5 + 1.5 * uniform();
  endtask

  task automatic run_sweep();
    bit finished;
    real elapsed_ns, base;
    for (int n = 0; n < SPREAD_PARTS + 3 * MIDPOINT_PARTS + 2 * END_PARTS; n++) begin
      open_case($sformatf("sweep_%03d", n));
      draw_part(n, base);
      reset_engine();
      calibrate(base, finished, elapsed_ns);
      judge_part(base, finished, elapsed_ns);
      close_case();
    end
  endtask

  // Hang guard in simulated time
  initial begin
    real limit_ns;
    limit_ns = $test$plusargs("sweep") ? SWEEP_LIMIT_NS : SIMULATION_LIMIT_NS;
    #(limit_ns);
    $display("check %s FAIL simulation time limit of %.0f ms reached", current, limit_ns / 1.0e6);
    $finish(0);
  end

  // Cases
  initial begin
    bit finished;
    real elapsed_ns, clean_ns, begun, stopped_at, base;

    if ($test$plusargs("sweep")) begin
      run_sweep();
      finish_bench();
    end

    // 1 MHz in the middle of coarse 1
    open_case("coarse1_middle");
    reset_engine();
    check_reset_values("after reset");
    base = base_for(1, 63.6, GOAL_HZ);
    calibrate(base, finished, elapsed_ns);
    clean_ns = elapsed_ns;
    judge_trimmed(base, finished, elapsed_ns);
    close_case();

    // Walk down to coarse 0
    open_case("coarse0");
    reset_engine();
    base = base_for(0, 58.2, GOAL_HZ);
    calibrate(base, finished, elapsed_ns);
    judge_trimmed(base, finished, elapsed_ns);
    close_case();

    // Walk up to coarse 3
    open_case("coarse3");
    reset_engine();
    base = base_for(3, 70.4, GOAL_HZ);
    calibrate(base, finished, elapsed_ns);
    judge_trimmed(base, finished, elapsed_ns);
    close_case();

    // 1 MHz just above code 0 at coarse 3
    open_case("range_end_code0");
    reset_engine();
    base = base_for(3, 0.3, GOAL_HZ);
    calibrate(base, finished, elapsed_ns);
    judge_trimmed(base, finished, elapsed_ns);
    close_case();

    // 1 MHz just below code 127 at coarse 0
    open_case("range_end_code127");
    reset_engine();
    base = base_for(0, 126.7, GOAL_HZ);
    calibrate(base, finished, elapsed_ns);
    judge_trimmed(base, finished, elapsed_ns);
    close_case();

    // Too fast at coarse 3, code 0
    open_case("above_range");
    reset_engine();
    base = base_for(3, 0.0, 1.02 * GOAL_HZ);
    calibrate(base, finished, elapsed_ns);
    judge_untrimmable(base, finished, elapsed_ns, 2'd3, 7'd0);
    close_case();

    // Too slow at coarse 0, code 127
    open_case("below_range");
    reset_engine();
    base = base_for(0, 127.0, 0.98 * GOAL_HZ);
    calibrate(base, finished, elapsed_ns);
    judge_untrimmable(base, finished, elapsed_ns, 2'd0, 7'd127);
    close_case();

    // A 1.2% gap on top of the law's step from code 63 to 64, as a slip in a trim segment gives, with
    // 1 MHz in its middle: the nearest code lies 0.9% off, so the part must fail inside the range
    open_case("trim_gap");
    reset_engine();
    gap = 1.012;
    base = GOAL_HZ / $sqrt(law(1.0, 1, 63.0) * law(1.0, 1, 64.0));
    calibrate(base, finished, elapsed_ns);
    judge_part(base, finished, elapsed_ns);
    if (finished) note(fail === 1'b1, "no fail with 1 MHz in a gap of the law");
    gap = 1.0;
    close_case();

    // Oscillator stopped before the start
    open_case("stopped");
    reset_engine();
    running = 1'b0;
    osc = 1'b0;
    pulse_start();
    stopped_at = $realtime;
    wait_done(stopped_at, (FULL_COUNT + 64) * 2.0 * REFERENCE_HALF_NS, finished, elapsed_ns);
    judge_stopped(stopped_at, finished);
    close_case();

    // Oscillator stopping in the middle of a calibration
    open_case("stopped_midway");
    reset_engine();
    base = base_for(1, 63.6, GOAL_HZ);
    base_hz = base;
    running = 1'b1;
    pulse_start();
    #(1.0e6);
    running = 1'b0;
    stopped_at = $realtime;
    note(done === 1'b0 && busy === 1'b1, "calibration over before the stop");
    wait_done(stopped_at, (FULL_COUNT + 64) * 2.0 * REFERENCE_HALF_NS, finished, elapsed_ns);
    judge_stopped(stopped_at, finished);
    close_case();

    // Reset in the middle of a calibration, then a clean calibration
    open_case("reset_midway");
    reset_engine();
    base = base_for(0, 58.2, GOAL_HZ);
    base_hz = base;
    running = 1'b1;
    pulse_start();
    #(0.9e6);
    note(busy === 1'b1, "not busy before the reset");
    reset_engine();
    @(negedge clk);
    check_reset_values("after the reset");
    begun = $realtime;
    while ($realtime - begun < 300.0e3) begin
      @(negedge clk);
      if (busy !== 1'b0 || done !== 1'b0 || trim !== 7'd64 || coarse !== 2'd1) begin
        check_reset_values("idle after the reset");
        break;
      end
    end
    calibrate(base, finished, elapsed_ns);
    judge_trimmed(base, finished, elapsed_ns);
    close_case();

    // Starts while busy are ignored: same duration as the clean run
    open_case("start_while_busy");
    reset_engine();
    base = base_for(1, 63.6, GOAL_HZ);
    base_hz = base;
    running = 1'b1;
    pulse_start();
    begun = $realtime;
    #(0.3e6);
    note(busy === 1'b1, "not busy at the second start");
    pulse_start();
    #(0.7e6);
    note(busy === 1'b1, "not busy at the third start");
    pulse_start();
    #(0.4e6);
    note(busy === 1'b1, "not busy at the held start");
    @(negedge clk);
    start = 1'b1;
    #(50.0e3);
    @(negedge clk);
    start = 1'b0;
    note(busy === 1'b1 && done === 1'b0, "calibration over before the end of the held start");
    wait_done(begun, calibration_limit_ns(base), finished, elapsed_ns);
    note(finished, "no done");
    note(elapsed_ns < clean_ns + 20.0e3 && elapsed_ns > clean_ns - 20.0e3,
         $sformatf("%.1f us, the clean run took %.1f us", elapsed_ns / 1.0e3, clean_ns / 1.0e3));
    judge_trimmed(base, finished, elapsed_ns);
    close_case();

    // A second calibration after done, on another part
    open_case("second_calibration");
    reset_engine();
    base = base_for(3, 70.4, GOAL_HZ);
    calibrate(base, finished, elapsed_ns);
    judge_trimmed(base, finished, elapsed_ns);
    base = base_for(0, 58.2, GOAL_HZ);
    calibrate(base, finished, elapsed_ns);
    judge_trimmed(base, finished, elapsed_ns);
    close_case();

    finish_bench();
  end

endmodule
