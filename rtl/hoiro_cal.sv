// HOIRO calibration engine

module hoiro_cal #(
  parameter int PERIODS = 128,   // oscillator periods a window
  parameter int TARGET  = 2048,  // reference counts of a window at 1 MHz with a 16 MHz reference
  parameter int SETTLE  = 16,    // oscillator periods discarded after each code change
  parameter int TOLERANCE = 9    // counts from TARGET accepted at an end of the trim range
) (
  input  logic       clk,        // reference clock, 16 MHz
  input  logic       rst,        // synchronous reset, active high
  input  logic       start,      // synchronous to clk; high while idle or done starts a calibration
  input  logic       osc,        // oscillator clock, asynchronous to clk
  output logic [6:0] trim,
  output logic [1:0] coarse,
  output logic       busy,
  output logic       done,       // high from the end of a calibration until the next start or reset
  output logic       fail        // with done: the part cannot be trimmed
);

  localparam int COUNT_BITS = 13;
  localparam int EDGE_BITS = $clog2((PERIODS > SETTLE ? PERIODS : SETTLE) + 1);
  localparam int DISTANCE_BITS = 2 * COUNT_BITS + 2;

  localparam logic [COUNT_BITS-1:0] FULL = '1;
  localparam logic [COUNT_BITS-1:0] GOAL = COUNT_BITS'(TARGET);
  localparam logic [COUNT_BITS-1:0] ACCEPTED = COUNT_BITS'(TOLERANCE);
  localparam logic [EDGE_BITS-1:0] LAST_SETTLE = EDGE_BITS'(SETTLE - 1);
  localparam logic [EDGE_BITS-1:0] LAST_PERIOD = EDGE_BITS'(PERIODS - 1);
  localparam logic [6:0] MIDDLE = 7'd64;
  localparam logic [6:0] TOP = 7'd127;
  localparam logic [1:0] FIRST_COARSE = 2'd1;
  localparam logic [1:0] SLOWEST_COARSE = 2'd3;
  localparam logic [1:0] FASTEST_COARSE = 2'd0;
  localparam logic [2:0] TOP_BIT = 3'd6;

  typedef enum logic [2:0] {IDLE, COARSE_WALK, SEARCH, LOWER, UPPER, FINISHED} step_t;
  typedef enum logic [1:0] {SETTLING, ARMED, COUNTING} phase_t;

  localparam phase_t FIRST_PHASE = (SETTLE > 0) ? SETTLING : ARMED;

  // Oscillator synchronizer and edge detect
  logic osc_meta, osc_sync, osc_last, rising;

  always_ff @(posedge clk) begin
    if (rst) begin
      osc_meta <= 1'b0;
      osc_sync <= 1'b0;
      osc_last <= 1'b0;
    end else begin
      osc_meta <= osc;
      osc_sync <= osc_meta;
      osc_last <= osc_sync;
    end
  end

  assign rising = osc_sync & ~osc_last;

  // Measurement state
  step_t step;
  phase_t phase;
  logic [COUNT_BITS-1:0] count;
  logic [EDGE_BITS-1:0] edges;
  logic saturated, measured, fast;
  logic [COUNT_BITS-1:0] error;

  assign saturated = count == FULL;
  assign measured = phase == COUNTING && rising && edges == LAST_PERIOD;
  assign fast = count < GOAL;
  assign error = fast ? GOAL - count : count - GOAL;

  // Search state, with the held measurement of the best coarse code and then of the lower trim code
  logic [6:0] code;
  logic [2:0] bit_index;
  logic [1:0] best_coarse;
  logic [COUNT_BITS-1:0] held_error;
  logic walk_up, held_fast;

  // Distance in frequency of this measurement and of the held one
  logic [COUNT_BITS-1:0] fast_error, slow_error;
  logic [DISTANCE_BITS-1:0] product, fast_distance, slow_distance, distance, held_distance;
  logic nearer, level;

  // Compare counts on one side of the target directly. Across it, the fast count TARGET - a is nearer
  // in frequency than the slow count TARGET + b when a * (TARGET + b) < b * (TARGET - a); adding a * b
  // to both sides gives TARGET * a + 2 * a * b < TARGET * b, which needs one multiplier and no sign.
  always_comb begin
    fast_error = fast ? error : held_error;
    slow_error = fast ? held_error : error;
    product = DISTANCE_BITS'(fast_error) * DISTANCE_BITS'(slow_error);
    fast_distance = DISTANCE_BITS'(TARGET) * DISTANCE_BITS'(fast_error) + (product << 1);
    slow_distance = DISTANCE_BITS'(TARGET) * DISTANCE_BITS'(slow_error);

    if (fast == held_fast) begin
      distance = DISTANCE_BITS'(error);
      held_distance = DISTANCE_BITS'(held_error);
    end else begin
      distance = fast ? fast_distance : slow_distance;
      held_distance = fast ? slow_distance : fast_distance;
    end
    nearer = distance < held_distance;
    level = distance == held_distance;
  end

  // Coarse walk decisions
  logic first_coarse, walk_up_next, taken, walk_over;
  logic [1:0] best_coarse_next;

  // Coarse 1 is measured only first, because the walk never turns back toward it
  always_comb begin
    first_coarse = coarse == FIRST_COARSE;
    walk_up_next = first_coarse ? fast : walk_up;

    // Break a tie toward the lower coarse code
    if (first_coarse) taken = 1'b1;
    else if (walk_up) taken = nearer;
    else taken = nearer || level;
    best_coarse_next = taken ? coarse : best_coarse;

    walk_over = (!first_coarse && fast != walk_up)
                || (walk_up_next ? coarse == SLOWEST_COARSE : coarse == FASTEST_COARSE);
  end

  // Trim decisions
  logic [6:0] kept_code, next_trial, chosen_code;
  logic [COUNT_BITS-1:0] chosen_error;
  logic out_of_range;

  always_comb begin
    kept_code = fast ? code : trim;
    next_trial = kept_code | (7'd1 << (bit_index - 3'd1));
    chosen_code = nearer ? trim : code;
    chosen_error = nearer ? error : held_error;

    // Fail any part whose kept code lies beyond TOLERANCE: a target outside the range, or inside a gap
    // of the trim law. A healthy part lies within half a step and one count, about 5 counts.
    out_of_range = chosen_error > ACCEPTED;
  end

  // Sequencer
  always_ff @(posedge clk) begin
    if (rst) begin
      step <= IDLE;
      phase <= FIRST_PHASE;
      count <= '0;
      edges <= '0;
      trim <= MIDDLE;
      coarse <= FIRST_COARSE;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      code <= '0;
      bit_index <= TOP_BIT;
      best_coarse <= FIRST_COARSE;
      held_error <= '0;
      held_fast <= 1'b0;
      walk_up <= 1'b0;
    end else if (step == IDLE || step == FINISHED) begin
      if (start) begin
        step <= COARSE_WALK;
        phase <= FIRST_PHASE;
        count <= '0;
        edges <= '0;
        trim <= MIDDLE;
        coarse <= FIRST_COARSE;
        busy <= 1'b1;
        done <= 1'b0;
        fail <= 1'b0;
      end
    end else if (saturated) begin
      // Stop at once on a stopped or far too slow oscillator
      step <= FINISHED;
      count <= '0;
      trim <= MIDDLE;
      coarse <= FIRST_COARSE;
      busy <= 1'b0;
      done <= 1'b1;
      fail <= 1'b1;
    end else if (!measured) begin
      // Count reference cycles and oscillator edges
      count <= count + 1'b1;
      if (rising) begin
        case (phase)
          SETTLING: begin
            edges <= edges + 1'b1;
            if (edges == LAST_SETTLE) phase <= ARMED;
          end
          ARMED: begin
            phase <= COUNTING;
            count <= {{(COUNT_BITS-1){1'b0}}, 1'b1};
            edges <= '0;
          end
          default: edges <= edges + 1'b1;
        endcase
      end
    end else begin
      // Start the next measurement
      phase <= FIRST_PHASE;
      count <= '0;
      edges <= '0;

      case (step)
        COARSE_WALK: begin
          walk_up <= walk_up_next;
          best_coarse <= best_coarse_next;
          if (taken) begin
            held_error <= error;
            held_fast <= fast;
          end
          if (walk_over) begin
            step <= SEARCH;
            coarse <= best_coarse_next;
            code <= '0;
            bit_index <= TOP_BIT;
            trim <= 7'd1 << TOP_BIT;
          end else begin
            coarse <= walk_up_next ? coarse + 2'd1 : coarse - 2'd1;
          end
        end

        // Keep the bit when the frequency is at or below the target
        SEARCH: begin
          code <= kept_code;
          if (bit_index == 3'd0) begin
            step <= LOWER;
            trim <= kept_code;
          end else begin
            bit_index <= bit_index - 3'd1;
            trim <= next_trial;
          end
        end

        LOWER: begin
          step <= UPPER;
          held_error <= error;
          held_fast <= fast;
          if (code != TOP) trim <= code + 7'd1;
        end

        // Keep the nearer code, a tie to the lower one
        default: begin
          step <= FINISHED;
          trim <= chosen_code;
          busy <= 1'b0;
          done <= 1'b1;
          fail <= out_of_range;
        end
      endcase
    end
  end

endmodule
