// Row sequencer, shared ramp selects and code formation for the MRSS columns.
`timescale 1ns/1ps
module mrss_ctrl
  import mrss_pkg::*;
#(
  parameter int COLUMNS = 2
) (
  input  logic                                     clock,
  input  logic                                     reset_n,
  input  logic [COLUMNS-1:0]                       comparator,  // column COLUMNS-1 is the test column
  input  logic                                     calibrate,   // request, taken while no calibration runs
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
  output logic [7:0]                               cal_step,    // one-hot eighth of an LSB
  output logic                                     calibrating,
  output logic [3:1][CORRECTION_BITS-1:0]          correction,  // c(1) to c(3), signed eighths
  output logic [3:1][WHOLE_BITS-1:0]               whole_correction  // k(1) to k(3), signed LSB
);

  localparam int TEST          = COLUMNS - 1;
  localparam int CORRECTED_MAX = (1 << CORRECTED_BITS) - 1;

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

  // CALIBRATION
  // A request first brings cal_ref to the level of the first calibration row, then 192 rows
  // convert cal_ref on the test column with its ramp forced: for overlap j, ramp j and then
  // ramp j + 1, each eighth of an LSB four times. Row r of the run uses overlap r / 64, ramp
  // j + (r / 32) mod 2 and step (r / 4) mod 8.
  typedef enum logic [2:0] {
    CAL_IDLE,
    CAL_PREPARE,                        // cal_ref moves to the first row's level
    CAL_RUN,                            // this row converts cal_ref on a forced ramp
    CAL_LAST,                           // the last calibration row is captured in this row
    CAL_UPDATE                          // the new corrections are taken at the next edge
  } cal_state_t;

  cal_state_t                        cal_state;
  logic [7:0]                        cal_row;         // row of the run being converted
  logic [7:0]                        captured_row;    // row whose codes are captured next
  logic                              captured_cal;
  logic                              cal_running;
  logic                              request_seen;    // calibrate at the previous edge
  logic [1:0]                        cal_ramp;
  logic                              row_end;
  logic [10:0]                       select_now, select_next;   // {cal_overlap, cal_step}
  logic [SUM_BITS-1:0]               sum_lower, sum_upper;      // n summed on ramps j and j + 1
  logic [SUM_BITS-1:0]               test_level;                // n of the test column
  logic [3:1][CORRECTION_BITS-1:0]   estimate;
  logic [COLUMNS-1:0][LEVEL_BITS-1:0] stored_levels;
  logic [COLUMNS-1:0]                founds;

  logic [7:0]                        next_row;        // calibration row after this one
  logic [10:0]                       select_first, select_following;

  assign next_row         = cal_row + 1'b1;
  assign select_first     = {3'b001, 8'b0000_0001};
  assign select_following = {3'b1 << next_row[7:6], 8'b1 << next_row[4:2]};

  // Whole corrections are chosen together: of the rounding choices that keep every whole
  // correction and every seam within 0.75 LSB (6 eighths), the one with the smallest seam error
  // wins, then the smallest sum of errors. Rounding each on its own could open a seam by 1 LSB.
  function automatic logic [3:1][WHOLE_BITS-1:0] choose_whole(
      input logic [3:1][CORRECTION_BITS-1:0] fraction);
    int best_cost, floor_value, up, error, previous, seam_worst, error_sum, cost, whole;
    logic feasible;
    choose_whole = '0;
    best_cost = 1 << 20;
    for (int choice = 0; choice < 8; choice++) begin
      feasible   = 1'b1;
      previous   = 0;
      seam_worst = 0;
      error_sum  = 0;
      for (int i = 1; i <= 3; i++) begin
        floor_value = int'($signed(fraction[i])) >>> FRACTION_BITS;
        up          = (choice >> (i - 1)) & 1;
        error       = (floor_value + up) * (1 << FRACTION_BITS) - int'($signed(fraction[i]));
        if (error > 6 || error < -6 || error - previous > 6 || previous - error > 6)
          feasible = 1'b0;
        seam_worst = (error - previous > seam_worst) ? error - previous : seam_worst;
        seam_worst = (previous - error > seam_worst) ? previous - error : seam_worst;
        error_sum += (error < 0) ? -error : error;
        previous = error;
      end
      cost = seam_worst * 64 + error_sum;
      if (feasible && cost < best_cost) begin
        best_cost = cost;
        for (int i = 1; i <= 3; i++) begin
          up    = (choice >> (i - 1)) & 1;
          whole = (int'($signed(fraction[i])) >>> FRACTION_BITS) + up;

          choose_whole[i] = WHOLE_BITS'(whole);
        end
      end
    end
  endfunction

  assign row_end     = (count == LAST_CLOCK);
  assign cal_running = (cal_state == CAL_RUN);
  assign cal_ramp    = cal_row[7:6] + {1'b0, cal_row[5]};
  assign calibrating = (cal_state != CAL_IDLE);
  assign test_level  = founds[TEST] ? SUM_BITS'(stored_levels[TEST]) : SUM_BITS'(RAMP_STEPS);

  assign select_next = (cal_state == CAL_PREPARE) ? select_first
                     : (cal_state == CAL_RUN && cal_row != CAL_ROWS - 1) ? select_following
                     : {CAL_OVERLAP_ROW, CAL_STEP_ROW};

  // ROW SEQUENCE OF THE RUN
  // A run starts on the rising edge of the request, so a request still high when the run ends
  // does not start another.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      request_seen <= 1'b0;
    else
      request_seen <= calibrate;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      cal_state    <= CAL_IDLE;
      cal_row      <= '0;
      captured_row <= '0;
      captured_cal <= 1'b0;
    end else begin
      if (row_end) begin
        captured_cal <= cal_running;
        captured_row <= cal_row;
      end

      case (cal_state)
        CAL_IDLE:
          if (calibrate && !request_seen)
            cal_state <= CAL_PREPARE;
        CAL_PREPARE:
          if (row_end && select_now == select_first) begin
            cal_state <= CAL_RUN;
            cal_row   <= '0;
          end
        CAL_RUN:
          if (row_end) begin
            if (cal_row == CAL_ROWS - 1)
              cal_state <= CAL_LAST;
            cal_row <= cal_row + 1'b1;
          end
        CAL_LAST:
          if (capture)
            cal_state <= CAL_UPDATE;
        default:
          cal_state <= CAL_IDLE;
      endcase
    end
  end

  // CAL_REF SELECTS
  // They change only at the start of clock 8, long after the test column has sampled, and
  // break before they make: every select is low for one clock between two divider taps.
  // Reset opens them all, and the first edge after it makes the row's selects.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      select_now <= '0;
    else if (count_next == COUNT_START && select_now != select_next)
      select_now <= '0;
    else if ((count_next == COUNT_START + 1 || count == LAST_CLOCK) && select_now == '0)
      select_now <= select_next;
  end

  assign {cal_overlap, cal_step} = select_now;

  // SUMS AND CORRECTIONS
  // The correction of ramp j + 1 is ramp j's plus the mean raw code on ramp j less the mean on
  // ramp j + 1. With 32 codes a ramp, the mean in eighths is the sum over 4, rounded.
  logic [1:0]         captured_overlap;
  logic signed [17:0] sum_difference;                   // n sums less 32 x 256
  logic signed [15:0] mean_difference, base, updated;   // eighths

  assign captured_overlap = captured_row[7:6];
  assign sum_difference   = $signed({3'b0, sum_lower}) - $signed({3'b0, sum_upper})
                          - $signed({3'b0, test_level}) - 18'(CAL_RAMP_ROWS * RAMP_SPACING);
  assign mean_difference  = 16'((sum_difference + 18'sd2) >>> 2);
  assign base             = (captured_overlap == 2'd0) ? 16'sd0
                          : 16'($signed(estimate[captured_overlap]));
  assign updated          = base + mean_difference;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      sum_lower        <= '0;
      sum_upper        <= '0;
      estimate         <= '0;
      correction       <= '0;
      whole_correction <= '0;
    end else if (capture && captured_cal) begin
      if (!captured_row[5]) begin
        sum_lower <= sum_lower + test_level;
      end else if (captured_row[4:0] != 5'd31) begin
        sum_upper <= sum_upper + test_level;
      end else begin
        estimate[captured_overlap + 1'b1] <= (updated > 16'sd255) ? 9'sd255
                                           : (updated < -16'sd256) ? -9'sd256 : updated[8:0];
        sum_lower <= '0;
        sum_upper <= '0;
      end
    end else if (cal_state == CAL_UPDATE) begin
      correction       <= estimate;
      whole_correction <= choose_whole(estimate);
    end
  end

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
    int                    raw_value, sum, whole;
    logic [RAW_BITS-1:0]       raw_q;
    logic [CORRECTED_BITS-1:0] corrected_q;
    logic [9:0]                code_q;
    logic                      over_q;

    localparam logic is_test = (column == TEST);

    column_logic unit (
      .clock, .reset_n, .target_phase, .take_first, .take_second, .clear, .seen,
      .sampled_level,
      .comparator  (comparator[column]),
      .forced      (is_test && cal_running),
      .forced_ramp (cal_ramp),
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
      whole = raw_value + ((ramp == 2'd0) ? 0 : int'($signed(whole_correction[ramp])));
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
        corrected_q <= (sum < 0) ? '0 : (sum > CORRECTED_MAX) ? '1 : CORRECTED_BITS'(sum);
        code_q      <= (whole < 0) ? '0 : (whole > CODE_MAX) ? 10'(CODE_MAX) : 10'(whole);
        over_q      <= !found || first_sample || sum < 0 || sum > CORRECTED_MAX
                    || whole < 0 || whole > CODE_MAX;
      end
    end

    assign stored_levels[column] = stored_level;
    assign founds[column]        = found;

    assign raw[column]       = raw_q;
    assign corrected[column] = corrected_q;
    assign code[column]      = code_q;
    assign over[column]      = over_q;
  end

endmodule
