// Row sequencer, shared ramp selects and code formation for the MRSS columns.
`timescale 1ns/1ps
module mrss_ctrl
  import mrss_pkg::*;
#(
  parameter int COLUMNS = 2
) (
  input  logic                                     clock,
  input  logic                                     reset_n,
  input  logic [COLUMNS-1:0]                       comparator,
  input  logic [3:1][CORRECTION_BITS-1:0]          correction,  // c(1) to c(3), signed eighths
  output logic                                     az,
  output logic [COLUMNS-1:0]                       samp,
  output logic [COLUMNS-1:0][3:0]                  sel,
  output logic [LEVEL_BITS-1:0]                    level,       // n
  output logic [9:0]                               seg,         // one-hot n / 32
  output logic [31:0]                              tap,         // one-hot n mod 32
  output logic [COLUMNS-1:0][RAW_BITS-1:0]         raw,
  output logic [COLUMNS-1:0][CORRECTED_BITS-1:0]   corrected,
  output logic [COLUMNS-1:0][9:0]                  code,
  output logic [COLUMNS-1:0]                       over,
  output logic                                     valid,
  output logic [2:0]                               cal_overlap, // one-hot cal_ref overlap
  output logic [7:0]                               cal_step     // one-hot eighth of an LSB
);

  logic [8:0]            count;                 // clock within the row
  logic [8:0]            count_next;
  logic [LEVEL_BITS-1:0] level_next;
  logic [LEVEL_BITS-1:0] sampled_level;         // n of the clock that just ended
  phase_t                target_phase;
  logic                  take_first, take_second, clear, seen, capture;
  logic                  converting;            // a count phase has begun since reset
  logic                  row_done;

  function automatic logic [LEVEL_BITS-1:0] level_at(input logic [8:0] index);
    if (index < SELECT_CLOCK)
      return LEVEL_BITS'(PARK_LEVEL);
    else if (index == SELECT_CLOCK)
      return '0;
    else
      return LEVEL_BITS'(index - COUNT_START);
  endfunction

  // ROW COUNTER
  assign count_next = (count == LAST_CLOCK) ? '0 : count + 1'b1;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      count <= 9'(LAST_CLOCK);
    else
      count <= count_next;
  end

  // STROBES FOR THE EDGE THAT ENDS THIS CLOCK
  // Each column's comparator flop holds the sample of the previous edge, so every strobe that
  // reads it comes one clock after the sample it uses.
  assign take_first  = (count == FIRST_DECIDE + 1);
  assign take_second = (count == SECOND_DECIDE + 1);
  assign clear       = (count == COUNT_START);
  assign seen        = (count > COUNT_START) || (count == 0);
  assign capture     = (count == CAPTURE_CLOCK);

  // Phase of the clock after this one, for the switch targets set on the falling edge.
  always_comb begin
    if (count_next == 0 || count_next >= COUNT_START)
      target_phase = PHASE_CONVERT;
    else if (count_next <= SAMPLE_END)
      target_phase = PHASE_SAMPLE;
    else if (count_next <= FIRST_DECIDE + 1)
      target_phase = PHASE_DECIDE_FIRST;
    else
      target_phase = PHASE_DECIDE_SECOND;
  end

  // AUTO-ZERO
  // Held through clocks 0 to 2 and released on the rising edge half a clock before samp opens.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      az <= 1'b0;
    else
      az <= (count_next <= AZ_END);
  end

  // RAMP LEVEL AND LADDER SELECTS
  assign level_next = level_at(count_next);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      level         <= LEVEL_BITS'(PARK_LEVEL);
      sampled_level <= LEVEL_BITS'(PARK_LEVEL);
      seg           <= 10'b1 << (PARK_LEVEL / 32);
      tap           <= 32'b1 << (PARK_LEVEL % 32);
    end else begin
      level         <= level_next;
      sampled_level <= level;
      seg           <= 10'b1 << level_next[8:5];
      tap           <= 32'b1 << level_next[4:0];
    end
  end

  // CALIBRATION REFERENCE
  assign cal_overlap = CAL_OVERLAP_ROW;
  assign cal_step    = CAL_STEP_ROW;

  // ROW VALID
  // The row cut short by reset is never captured.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      converting <= 1'b0;
      row_done   <= 1'b0;
      valid      <= 1'b0;
    end else begin
      converting <= converting | clear;
      row_done   <= row_done | (capture & converting);
      valid      <= (row_done | (capture & converting)) && (count_next >= VALID_START);
    end
  end

  // COLUMNS
  for (genvar column = 0; column < COLUMNS; column++) begin : columns
    logic [1:0]            ramp;
    logic [LEVEL_BITS-1:0] stored_level;
    logic                  found;
    logic                  first_sample;    // tripped at n = 0 on a ramp that starts above it
    int                    raw_value, sum, rounded;
    logic [RAW_BITS-1:0]       raw_q;
    logic [CORRECTED_BITS-1:0] corrected_q;
    logic [9:0]                code_q;
    logic                      over_q;

    column_logic unit (
      .clock, .reset_n, .target_phase, .take_first, .take_second, .clear, .seen,
      .sampled_level,
      .comparator  (comparator[column]),
      .samp        (samp[column]),
      .sel         (sel[column]),
      .ramp, .stored_level, .found
    );

    // CODE
    // A column that never tripped is read as n = 320. The flag follows the outputs: it is set
    // when either one clips, when the column never tripped, and when it tripped at the first
    // sample of ramps 1 to 3, whose start lies above the input.
    always_comb begin
      raw_value = RAMP_SPACING * int'(ramp) - CODE_OFFSET
                + (found ? int'(stored_level) : RAMP_STEPS);
      sum = raw_value * (1 << FRACTION_BITS)
          + ((ramp == 2'd0) ? 0 : int'($signed(correction[ramp])));
      rounded = (sum + (1 << (FRACTION_BITS - 1))) >>> FRACTION_BITS;
      first_sample = found && (stored_level == '0) && (ramp != 2'd0);
    end

    always_ff @(posedge clock or negedge reset_n) begin
      if (!reset_n) begin
        raw_q       <= '0;
        corrected_q <= '0;
        code_q      <= '0;
        over_q      <= 1'b0;
      end else if (capture && converting) begin
        raw_q       <= RAW_BITS'(raw_value);
        corrected_q <= (sum < 0) ? '0
                     : (sum > (1 << CORRECTED_BITS) - 1) ? '1 : CORRECTED_BITS'(sum);
        code_q      <= (rounded < 0) ? '0 : (rounded > CODE_MAX) ? 10'(CODE_MAX) : 10'(rounded);
        over_q      <= !found || first_sample || sum < 0 || rounded > CODE_MAX;
      end
    end

    assign raw[column]       = raw_q;
    assign corrected[column] = corrected_q;
    assign code[column]      = code_q;
    assign over[column]      = over_q;
  end

endmodule
