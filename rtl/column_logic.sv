// One column's ramp decisions, switch drive and stored ramp level.
`timescale 1ns/1ps
module column_logic
  import mrss_pkg::*;
(
  input  logic                  clock,
  input  logic                  reset_n,
  input  phase_t                next_phase,     // phase of the clock that the next rising edge starts
  input  logic                  decide_first,   // this rising edge latches decision 1
  input  logic                  decide_second,  // this rising edge latches decision 2
  input  logic                  clear,          // this rising edge ends the select clock
  input  logic                  sample,         // this rising edge ends a count clock
  input  logic [LEVEL_BITS-1:0] level,          // n held during the clock that is ending
  input  logic                  comparator,
  output logic                  samp,
  output logic [3:0]            sel,
  output logic [1:0]            ramp,
  output logic [LEVEL_BITS-1:0] stored_level,
  output logic                  found
);

  logic       decision_first;                   // input above line 2
  logic       decision_second;                  // input above line 1 or 3
  logic       first_now, second_now;
  logic [4:0] switch_want;                      // {samp, sel}, set on the rising edge
  logic [4:0] switch_held;                      // switch_want, one falling edge later
  logic [4:0] switch_next;

  // DECISIONS
  // A comparator seen high means the line stands above the input.
  assign first_now  = decide_first  ? !comparator : decision_first;
  assign second_now = decide_second ? !comparator : decision_second;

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
  always_comb begin
    switch_next = 5'b0;
    case (next_phase)
      PHASE_SAMPLE:        switch_next[4] = 1'b1;
      PHASE_DECIDE_FIRST:  switch_next[2] = 1'b1;
      PHASE_DECIDE_SECOND: switch_next[first_now ? 3 : 1] = 1'b1;
      PHASE_CONVERT:       switch_next[{first_now, second_now}] = 1'b1;
      default:             switch_next = 5'b0;
    endcase
  end

  // BREAK BEFORE MAKE
  // A switch opens on the rising edge and closes on the next falling edge,
  // so two switches of a column are never on together.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      switch_want <= 5'b0;
    else
      switch_want <= switch_next;
  end

  always_ff @(negedge clock or negedge reset_n) begin
    if (!reset_n)
      switch_held <= 5'b0;
    else
      switch_held <= switch_want;
  end

  assign {samp, sel} = switch_want & switch_held;

  // STORED LEVEL
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      stored_level <= '0;
      found        <= 1'b0;
    end else if (clear) begin
      stored_level <= '0;
      found        <= 1'b0;
    end else if (sample && comparator && !found) begin
      stored_level <= level;
      found        <= 1'b1;
    end
  end

endmodule
