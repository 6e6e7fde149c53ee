// Self-checking controller testbench on ideal comparator decisions.
`timescale 1ns/1ps
module tb_mrss_ctrl;
  import mrss_pkg::*;

  localparam int  COLUMNS    = 16;
  localparam int  TEST       = COLUMNS - 1;      // test column, converts the calibration level
  localparam real PERIOD     = 50.0;
  localparam real RAMP_LAG   = 4.0;      // ns, line follows the ladder selects
  localparam real SWITCH_GAP = 20.0;     // ns, least break-before-make gap
  localparam int  MAX_CASES  = 12000;
  localparam int  MAX_REPORTS = 20;

  // DUT
  logic                                   clock = 1'b0;
  logic                                   reset_n = 1'b1;
  logic [COLUMNS-1:0]                     comparator = '0;
  logic                                   calibrate = 1'b0;
  logic                                   calibrating;
  logic [3:1][CORRECTION_BITS-1:0]        correction;
  logic [3:1][WHOLE_BITS-1:0]             whole_correction;
  logic                                   az, valid;
  logic [COLUMNS-1:0]                     samp, over;
  logic [COLUMNS-1:0][3:0]                sel;
  logic [LEVEL_BITS-1:0]                  level;
  logic [9:0]                             seg;
  logic [31:0]                            tap;
  logic [COLUMNS-1:0][RAW_BITS-1:0]       raw;
  logic [COLUMNS-1:0][CORRECTED_BITS-1:0] corrected;
  logic [COLUMNS-1:0][9:0]                code;
  logic [2:0]                             cal_overlap;
  logic [7:0]                             cal_step;

  mrss_ctrl #(.COLUMNS(COLUMNS)) dut (
    .clock, .reset_n, .comparator, .calibrate,
    .az, .samp, .sel, .level, .seg, .tap, .raw, .corrected, .code, .over, .valid,
    .cal_overlap, .cal_step, .calibrating, .correction, .whole_correction
  );

  always #(PERIOD / 2) clock = ~clock;

  int passed = 0;
  int failed = 0;

  task automatic fail(input string message);
    failed++;
    if (failed <= MAX_REPORTS)
      $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // CORRECTION SETS
  // Set 1 exercises rounding up, rounding down and a negative correction. Sets 2 and 3 move
  // every ramp by plus and minus 10 LSB, so the flag must follow the corrected output. Each
  // set comes from a calibration in which the test column alone sees its ramps offset.
  function automatic int correction_of(input int set, input int ramp);
    if (set == 0 || ramp == 0)
      return 0;
    if (set == 2)
      return 80;
    if (set == 3)
      return -80;
    case (ramp)
      1: return 3;
      2: return 4;
      default: return -5;
    endcase
  endfunction

  // Test column offsets, in LSB, that the calibration reads as the set's corrections: with
  // levels at whole LSB plus m/8, it finds ceil(8 x offset) eighths.
  function automatic real test_offset_of(input int set, input int ramp);
    if (set == 0 || ramp == 0)
      return 0.0;
    if (set == 2)
      return 9.95;
    if (set == 3)
      return -10.05;
    case (ramp)
      1: return 0.3;
      2: return 0.45;
      default: return -0.65;
    endcase
  endfunction

  // IDEAL COMPARATOR
  real input_level  [COLUMNS];           // L in LSB
  real input_offset [COLUMNS];           // extra line level seen at the decisions
  real line_level = PARK_LEVEL;
  real test_offset [4] = '{0.0, 0.0, 0.0, 0.0};
  real cal_level = 304.5;                // cal_ref, held while its selects are all low
  event inputs_changed;

  real test_input = 304.5;               // cal_ref as sampled by the test column

  always @(cal_overlap, cal_step)
    if ($onehot(cal_overlap) && $onehot(cal_step))
      cal_level = RAMP_SPACING * $clog2(cal_overlap) + 304.0 + $clog2(cal_step) / 8.0;

  always @(samp[TEST], cal_level)
    if (samp[TEST])
      test_input = cal_level;

  // A one-hot select decodes to its index through $clog2.
  always @(seg, tap)
    line_level <= #(RAMP_LAG) 32.0 * $clog2(seg) + $clog2(tap);

  logic [4*COLUMNS-1:0] sel_flat;
  logic                 deciding;
  assign sel_flat = sel;
  assign deciding = (dut.count <= SECOND_DECIDE);

  always @(line_level, sel_flat, az, deciding, inputs_changed, test_input) begin
    for (int column = 0; column < COLUMNS; column++) begin
      logic [3:0] line;
      line = sel_flat[4 * column +: 4];
      if (az)
        comparator[column] = 1'b0;
      else if (line != 4'b0 && column == TEST)
        comparator[column] = RAMP_SPACING * $clog2(line) + line_level
                           + test_offset[$clog2(line)] > test_input;
      else if (line != 4'b0)
        comparator[column] = RAMP_SPACING * $clog2(line) + line_level
                           + (deciding ? input_offset[column] : 0.0) > input_level[column];
    end
  end

  // REFERENCE
  // Follows the ramps level by level, independent of the transfer function.
  task automatic reference(input real level_lsb, input real offset, input int set,
                           output int raw_value, output int corrected_value,
                           output int code_value, output bit over_value);
    int ramp, n, sum, whole;
    bit found;
    ramp = (level_lsb < 544 + offset) ? ((level_lsb < 288 + offset) ? 0 : 1)
                                      : ((level_lsb < 800 + offset) ? 2 : 3);
    found = 1'b0;
    n = RAMP_STEPS;
    for (int step = 0; step < RAMP_STEPS && !found; step++)
      if (RAMP_SPACING * ramp + step > level_lsb) begin
        found = 1'b1;
        n = step;
      end
    raw_value = RAMP_SPACING * ramp - CODE_OFFSET + n;
    sum = 8 * raw_value + correction_of(set, ramp);
    corrected_value = (sum < 0) ? 0 : (sum > 8191) ? 8191 : sum;
    whole = raw_value + ((ramp == 0) ? 0 : int'($signed(whole_correction[ramp])));
    code_value = (whole < 0) ? 0 : (whole > CODE_MAX) ? CODE_MAX : whole;
    // The flag follows the outputs: a clipped code, no trip, or a trip at the first sample of a
    // ramp that starts above the input.
    over_value = !found || (found && n == 0 && ramp != 0) || sum < 0 || sum > 8191
              || whole < 0 || whole > CODE_MAX;
  endtask

  // CASES
  real case_level  [MAX_CASES];
  real case_offset [MAX_CASES];
  int  case_set    [MAX_CASES];
  int  cases = 0;

  task automatic add_case(input real level_lsb, input real offset, input int set);
    case_level[cases]  = level_lsb;
    case_offset[cases] = offset;
    case_set[cases]    = set;
    cases++;
  endtask

  // Codes near the range ends, the ramp ends and the decision thresholds.
  function automatic bit near_edge(input int k);
    int edges [11];
    edges = '{0, 224, 256, 287, 480, 512, 543, 736, 768, 799, 1023};
    foreach (edges[i])
      if (k >= edges[i] - 6 && k <= edges[i] + 6)
        return 1'b1;
    return 1'b0;
  endfunction

  // Every code is converted with exact decisions. Offsets of 30 LSB at the
  // decisions then land inputs on a neighbouring ramp, and set 1 adds corrections.
  // Offsets of 40 LSB put inputs above the top or below the start of the chosen ramp,
  // where the code no longer follows the transfer function and only the flag is checked
  // against the reference. Sets 2 and 3 repeat the range ends with corrections of 10 LSB.
  task automatic build_cases();
    real offsets [3];
    real outside [14];
    real range_edges [4];
    real beyond [6];
    beyond = '{256.0, 320.0, 512.0, 576.0, 768.0, 832.0};
    offsets = '{0.0, 30.0, -30.0};
    outside = '{31.75, 31.25, 20.5, 5.5, 0.25, -3.0, 1056.25, 1056.75,
                1060.5, 1080.25, 1086.5, 1087.5, 1090.0, 1100.0};
    range_edges = '{32.0, 32.999, 1055.0, 1055.999};
    foreach (offsets[o]) begin
      for (int k = 0; k <= CODE_MAX; k++)
        if (offsets[o] == 0.0 || near_edge(k) || k % 32 == 31 || k % 32 == 0 || k % 8 == 3) begin
          add_case(k + 32.25, offsets[o], 0);
          add_case(k + 32.5, offsets[o], 0);
          add_case(k + 32.75, offsets[o], 0);
        end
      foreach (outside[i])
        add_case(outside[i], offsets[o], 0);
      foreach (range_edges[i])
        add_case(range_edges[i], offsets[o], 0);
    end
    for (int k = 0; k <= CODE_MAX; k++)
      if (near_edge(k) || k % 8 == 3)
        add_case(k + 32.5, 0.0, 1);
    foreach (outside[i])
      add_case(outside[i], 0.0, 1);
    for (int set = 2; set <= 3; set++) begin
      for (int k = 0; k <= CODE_MAX; k++)
        if (k < 20 || k > 1003 || near_edge(k))
          add_case(k + 32.5, 0.0, set);
      foreach (outside[i])
        add_case(outside[i], 0.0, set);
      add_case(1050.5, 0.0, set);
      add_case(1060.5, 0.0, set);
    end
    foreach (beyond[i])
      for (real level = beyond[i] - 12.0; level <= beyond[i] + 12.0; level += 1.0) begin
        add_case(level + 0.5, 40.0, 0);
        add_case(level + 0.5, -40.0, 0);
      end
  endtask

  // CHECK ONE COLUMN
  task automatic check_column(input int column, input int index);
    int raw_value, corrected_value, code_value, ideal;
    bit over_value, ok;
    reference(case_level[index], case_offset[index], case_set[index],
              raw_value, corrected_value, code_value, over_value);
    ok = ($signed(raw[column]) == raw_value) && (corrected[column] == corrected_value)
      && (code[column] == code_value) && (over[column] == over_value);

    // Transfer function: code k covers L = k + 32 to k + 33.
    if (case_set[index] == 0 && case_offset[index] <= 30.0 && case_offset[index] >= -30.0) begin
      ideal = $rtoi($floor(case_level[index] - 32.0));
      if (ideal < 0)
        ideal = 0;
      if (ideal > CODE_MAX)
        ideal = CODE_MAX;
      ok = ok && (code[column] == ideal)
         && (over[column] == (case_level[index] < 32.0 || case_level[index] >= 1056.0));
    end

    if (ok)
      passed++;
    else
      fail($sformatf("L = %0.3f offset %0.1f set %0d: code %0d over %0b raw %0d corrected %0d, expected %0d %0b %0d %0d",
                     case_level[index], case_offset[index], case_set[index],
                     code[column], over[column], $signed(raw[column]), corrected[column],
                     code_value, over_value, raw_value, corrected_value));
  endtask

  // UNKNOWNS AND SELECTS
  // Each output is tested on its own, because $isunknown in Icarus reports
  // a false unknown on a concatenation that holds a packed 2-D array.
  bit checking = 1'b0;

  always @(negedge clock)
    if (checking) begin
      if ($isunknown(az) || $isunknown(samp) || $isunknown(sel) || $isunknown(level)
          || $isunknown(seg) || $isunknown(tap) || $isunknown(raw) || $isunknown(corrected)
          || $isunknown(code) || $isunknown(over) || $isunknown(valid) || $isunknown(calibrating)
          || $isunknown(correction) || $isunknown(whole_correction))
        fail("unknown output");
      if (!$onehot(seg) || !$onehot(tap) || 32 * $clog2(seg) + $clog2(tap) != level)
        fail("ladder selects do not match n");
    end

  // BREAK BEFORE MAKE
  for (genvar column = 0; column < COLUMNS; column++) begin : switch_monitor
    logic [4:0] previous = '0;
    realtime    last_open = -1.0e9;
    always @(samp[column], sel[column]) if (checking) begin
      logic [4:0] now;
      now = {samp[column], sel[column]};
      if (|(previous & ~now))
        last_open = $realtime;
      if (|(now & ~previous) && $realtime - last_open < SWITCH_GAP)
        fail($sformatf("column %0d switch closed %0.1f ns after another opened", column, $realtime - last_open));
      if ($countones(now) > 1)
        fail($sformatf("column %0d has two switches on", column));
      previous = now;
    end
  end

  realtime az_open = -1.0e9;
  always @(negedge az)
    az_open = $realtime;
  always @(posedge samp[0])
    if (checking && !az)
      fail("samp closed outside auto-zero");
  always @(negedge samp[0])
    if (checking && (az || $realtime - az_open < SWITCH_GAP))
      fail("auto-zero not released ahead of samp");

  // CALIBRATION
  // The set's corrections must come out exactly, and the whole corrections by their rule:
  // each within 0.75 LSB of its fraction and each seam within 0.75 LSB.
  task automatic calibrate_set(input int set);
    int c [4], k [4];
    for (int ramp = 1; ramp <= 3; ramp++)
      test_offset[ramp] = test_offset_of(set, ramp);
    @(negedge clock);
    calibrate = 1'b1;
    @(negedge clock);
    calibrate = 1'b0;
    for (int clocks = 0; calibrating && clocks < 200 * ROW_CLOCKS; clocks++)
      @(negedge clock);
    c[0] = 0;
    k[0] = 0;
    for (int ramp = 1; ramp <= 3; ramp++) begin
      c[ramp] = $signed(correction[ramp]);
      k[ramp] = $signed(whole_correction[ramp]);
    end
    for (int ramp = 1; ramp <= 3; ramp++) begin
      if (!calibrating && c[ramp] == correction_of(set, ramp) && 8 * k[ramp] - c[ramp] <= 6
          && c[ramp] - 8 * k[ramp] <= 6 && 8 * (k[ramp] - k[ramp - 1]) - (c[ramp] - c[ramp - 1]) <= 6
          && (c[ramp] - c[ramp - 1]) - 8 * (k[ramp] - k[ramp - 1]) <= 6)
        passed++;
      else
        fail($sformatf("set %0d calibration: ramp %0d c = %0d k = %0d, expected c = %0d",
                       set, ramp, c[ramp], k[ramp], correction_of(set, ramp)));
    end
  endtask

  // ROWS
  // Codes of a row are captured at the end of clock 1 of the next row and read in clock 3.
  task automatic run_set(input int set);
    int  next_case, current_first, current_count, previous_first, previous_count;
    bit  have_previous;
    next_case = 0;
    current_count = 0;
    current_first = 0;
    have_previous = 1'b0;
    forever begin
      while (next_case < cases && case_set[next_case] != set)
        next_case++;
      do @(negedge clock); while (dut.count != 0);
      previous_first = current_first;
      previous_count = current_count;

      // One row takes cases of one correction set only.
      current_first = next_case;
      current_count = 0;
      while (current_count < TEST && next_case < cases && case_set[next_case] == set) begin
        current_count++;
        next_case++;
      end
      for (int column = 0; column < TEST; column++) begin
        input_level[column]  = (column < current_count) ? case_level[current_first + column] : 500.5;
        input_offset[column] = (column < current_count) ? case_offset[current_first + column] : 0.0;
      end
      -> inputs_changed;

      do @(negedge clock); while (dut.count != VALID_START);
      if (have_previous) begin
        if (valid !== 1'b1)
          fail("valid flag wrong");
        for (int column = 0; column < previous_count; column++)
          check_column(column, previous_first + column);
      end
      if (have_previous && current_count == 0 && next_case >= cases)
        return;
      have_previous = current_count > 0 || have_previous;
    end
  endtask

  initial begin

    build_cases();
    foreach (input_level[column]) begin
      input_level[column] = 500.5;
      input_offset[column] = 0.0;
    end

    #2 reset_n = 1'b0;
    repeat (3) @(negedge clock);
    checking = 1'b1;
    reset_n = 1'b1;

    // The first row after reset is never valid.
    do @(negedge clock); while (dut.count != VALID_START);
    if (valid !== 1'b0)
      fail("valid flag wrong after reset");

    for (int set = 0; set < 4; set++) begin
      calibrate_set(set);
      run_set(set);
    end
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
