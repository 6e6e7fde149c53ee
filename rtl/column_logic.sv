// One column's ramp decisions, switch drive and stored ramp level.
`timescale 1ns/1ps
module column_logic
  import mrss_pkg::*;
(
  input  logic                  clock,
  input  logic                  reset_n,
  input  phase_t                target_phase,   // phase of the clock after this one
  input  logic                  take_first,     // this rising edge ends the clock after decision 1
  input  logic                  take_second,    // this rising edge ends the clock after decision 2
  input  logic                  clear,          // this rising edge ends the first count clock
  input  logic                  seen,           // compare_q holds a count sample at this rising edge
  input  logic [LEVEL_BITS-1:0] sampled_level,  // n of the clock whose end compare_q sampled
  input  logic                  comparator,
  input  logic                  forced,         // decisions taken from forced_ramp (calibration)
  input  logic [1:0]            forced_ramp,
  output logic                  samp,
  output logic [3:0]            sel,
  output logic [1:0]            ramp,
  output logic [LEVEL_BITS-1:0] stored_level,
  output logic                  found
);

  // COMPARATOR SAMPLE
  // The comparator is asynchronous to the clock, so it enters exactly one flop, and every
  // decision, select and stored level is taken from that flop.
  logic compare_q;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      compare_q <= 1'b0;
    else
      compare_q <= comparator;
  end

  // DECISIONS
  // A comparator seen high means the line stands above the input. A forced column keeps the
  // whole sequence of a normal row and only takes its decisions from forced_ramp.
  logic decision_first;                         // input above line 2
  logic decision_second;                        // input above line 1 or 3
  logic first_now, second_now;

  assign first_now  = take_first  ? (forced ? forced_ramp[1] : !compare_q) : decision_first;
  assign second_now = take_second ? (forced ? forced_ramp[0] : !compare_q) : decision_second;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      decision_first  <= 1'b0;
      decision_second <= 1'b0;
    end else begin
      decision_first  <= first_now;
      decision_second <= second_now;
    end
  end

  assign ramp = {decision_first, decision_second};

  // SWITCH TARGETS
  // Computed in the second half of a clock for the next one. During the clock after a
  // decision sample, compare_q already holds that decision.
  logic [4:0] target;                           // {samp, sel}

  always_comb begin
    target = 5'b0;
    case (target_phase)
      PHASE_SAMPLE:        target[4] = 1'b1;
      PHASE_DECIDE_FIRST:  target[2] = 1'b1;
      PHASE_DECIDE_SECOND: target[first_now ? 3 : 1] = 1'b1;
      PHASE_CONVERT:       target[{first_now, second_now}] = 1'b1;
      default:             target = 5'b0;
    endcase
  end

  // BREAK BEFORE MAKE
  // A switch that leaves the target opens on the falling edge and one that joins it closes
  // on the next rising edge, so two switches of a column are never on together.
  logic [4:0] switch_next;                      // falling edge
  logic [4:0] switch_now;                       // rising edge

  always_ff @(negedge clock or negedge reset_n) begin
    if (!reset_n)
      switch_next <= 5'b0;
    else
      switch_next <= target;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      switch_now <= 5'b0;
    else
      switch_now <= switch_next;
  end

  assign {samp, sel} = switch_now & switch_next;

  // STORED LEVEL
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      stored_level <= '0;
      found        <= 1'b0;
    end else if (clear) begin
      stored_level <= '0;
      found        <= 1'b0;
    end else if (seen && compare_q && !found) begin
      stored_level <= sampled_level;
      found        <= 1'b1;
    end
  end

endmodule
