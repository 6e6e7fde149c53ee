// Self-checking bench of the controller on the real-number model: conversions, calibration and reset.
`timescale 1ns/1ps
module tb_logic;
  import mrss_pkg::*;

  localparam int    PIXELS      = 16;
  localparam int    TEST        = PIXELS;
  localparam real   PERIOD      = 50.0;
  localparam int    MAX_CASES   = 4096;
  localparam int    MAX_ROWS    = 2048;
  localparam int    MAX_CLOCKS  = 1500 * ROW_CLOCKS;
  localparam real   NO_START    = 1087.0;
  localparam string IDEAL       = "tests/cases/model_ideal.params";
  localparam string OFFSETS     = "tests/cases/model_offsets.params";
  localparam string SEAM        = "tests/cases/model_seam.params";

  // MODEL
  logic clock = 1'b0;
  logic reset_n = 1'b0;
  logic calibrate = 1'b0;
  logic valid, calibrating;
  logic [PIXELS:0][RAW_BITS-1:0]       raw;
  logic [PIXELS:0][CORRECTED_BITS-1:0] corrected;
  logic [PIXELS:0][9:0]                code;
  logic [PIXELS:0]                     over;
  logic [PIXELS:0][1:0]                ramp;
  logic [3:1][CORRECTION_BITS-1:0]     correction;
  logic [3:1][WHOLE_BITS-1:0]          whole_correction;
  logic [2:0]                          cal_overlap;
  logic [7:0]                          cal_step;

  mrss_model #(.PIXELS(PIXELS)) model (
    .clock, .reset_n, .calibrate, .valid, .calibrating, .raw, .corrected, .code, .over, .ramp,
    .correction, .whole_correction, .cal_overlap, .cal_step
  );

  always #(PERIOD / 2) clock = ~clock;

  int failures = 0;
  int checks = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  task automatic expect_int(input string what, input int got, input int wanted);
    checks++;
    if (got != wanted)
      fail($sformatf("%s: %0d, expected %0d", what, got, wanted));
  endtask

  // REFERENCE
  // Decisions and count on the model's static lines, which carry the ramp offsets of the
  // parameter file. The comparator trips when the line stands above the input.
  task automatic reference(input real level_lsb, output int raw_value, output int ramp_value,
                           output bit found, output int n);
    real input_v;
    bit  first, second;
    input_v = model.volts(level_lsb);
    first  = !(model.line_static[2][PARK_LEVEL] > input_v);
    second = first ? !(model.line_static[3][PARK_LEVEL] > input_v)
                   : !(model.line_static[1][PARK_LEVEL] > input_v);
    ramp_value = 2 * first + second;
    found = 1'b0;
    n = RAMP_STEPS;
    for (int level = 0; level < RAMP_STEPS && !found; level++)
      if (model.line_static[ramp_value][level] > input_v) begin
        found = 1'b1;
        n = level;
      end
    raw_value = RAMP_SPACING * ramp_value - CODE_OFFSET + n;
  endtask

  // Codes of one column against the reference with the corrections now in force.
  task automatic check_column(input int column, input real level_lsb, input string label,
                              output int code_seen);
    int raw_value, ramp_value, n, sum, whole, fraction, integer_part;
    bit found, over_value;
    reference(level_lsb, raw_value, ramp_value, found, n);
    fraction = (ramp_value == 0) ? 0 : int'($signed(correction[ramp_value]));
    integer_part = (ramp_value == 0) ? 0 : int'($signed(whole_correction[ramp_value]));
    sum = 8 * raw_value + fraction;
    whole = raw_value + integer_part;
    over_value = !found || (n == 0 && ramp_value != 0) || sum < 0 || sum > 8191 || whole < 0 || whole > CODE_MAX;
    checks++;
    code_seen = code[column];
    if ($signed(raw[column]) !== raw_value || ramp[column] !== ramp_value
        || corrected[column] !== ((sum < 0) ? 0 : (sum > 8191) ? 8191 : sum)
        || code[column] !== ((whole < 0) ? 0 : (whole > CODE_MAX) ? CODE_MAX : whole)
        || over[column] !== over_value)
      fail($sformatf("%s L = %0.3f column %0d: raw %0d ramp %0d corrected %0d code %0d over %0b, expected %0d %0d %0d %0d %0b",
                     label, level_lsb, column, $signed(raw[column]), ramp[column], corrected[column],
                     code[column], over[column], raw_value, ramp_value,
                     (sum < 0) ? 0 : (sum > 8191) ? 8191 : sum,
                     (whole < 0) ? 0 : (whole > CODE_MAX) ? CODE_MAX : whole, over_value));
  endtask

  // ROW RECORD
  // Each row's cal_ref selects at sampling, the test column's ramp once decided, and the
  // calibration flag after clock 8.
  int          row = -1;
  logic [10:0] row_select [MAX_ROWS];
  logic [1:0]  row_test_ramp [MAX_ROWS];
  logic        row_calibrating [MAX_ROWS];
  logic [10:0] select_before = {CAL_OVERLAP_ROW, CAL_STEP_ROW};
  int          select_low_clocks = 0;
  logic        first_clock = 1'b0;                 // first clock after reset

  always @(negedge clock) begin
    if (!reset_n) begin
      select_before = {cal_overlap, cal_step};
      select_low_clocks = 0;
      first_clock = 1'b1;
    end else begin
      if (model.row_clock == 0 && row + 1 < MAX_ROWS)
        row++;
      if (row >= 0 && model.row_clock == SAMPLE_END)
        row_select[row] = {cal_overlap, cal_step};
      if (row >= 0 && model.row_clock == COUNT_START) begin
        row_test_ramp[row]   = model.ctrl.columns[TEST].ramp;
        row_calibrating[row] = calibrating;
      end

      // cal_ref selects change only at clocks 8 and 9, all low for exactly one clock between.
      // Reset opens them, and the first edge after it makes the row's selects.
      if ({cal_overlap, cal_step} !== select_before) begin
        checks++;
        if (model.row_clock != COUNT_START && model.row_clock != COUNT_START + 1
            && !(first_clock && model.row_clock == 0 && select_before === 11'b0))
          fail($sformatf("cal_ref selects changed in clock %0d", model.row_clock));
        if ({cal_overlap, cal_step} !== 11'b0 && select_before !== 11'b0)
          fail("cal_ref selects changed without a break");
        if ({cal_overlap, cal_step} !== 11'b0 && (!$onehot(cal_overlap) || !$onehot(cal_step)))
          fail($sformatf("cal_ref selects %b %b not one-hot", cal_overlap, cal_step));
      end
      first_clock = 1'b0;
      select_low_clocks = ({cal_overlap, cal_step} === 11'b0) ? select_low_clocks + 1 : 0;
      if (select_low_clocks > 1)
        fail("cal_ref selects low for more than one clock");
      select_before = {cal_overlap, cal_step};
    end
  end

  // CASES
  real case_level [MAX_CASES];
  int  case_code  [MAX_CASES];
  int  cases = 0;

  task automatic add(input real level_lsb);
    if (cases == MAX_CASES)
      $fatal(1, "more than %0d cases", MAX_CASES);
    case_level[cases] = level_lsb;
    cases++;
  endtask

  task automatic wait_row_start();
    @(posedge model.az);
  endtask

  // Converts every case, PIXELS a row, and checks each against the reference once its row
  // is captured. The test column converts cal_ref's normal level in every row.
  task automatic convert(input string label);
    int first, count, previous_first, previous_count, seen;
    first = 0;
    previous_first = 0;
    previous_count = 0;
    while (first < cases || previous_count > 0) begin
      wait_row_start();
      count = (cases - first < PIXELS) ? cases - first : PIXELS;
      for (int column = 0; column < PIXELS; column++)
        model.set_pixel(column, (column < count) ? case_level[first + column] : 544.5, NO_START);
      if (previous_count > 0) begin
        @(posedge valid);
        for (int column = 0; column < previous_count; column++) begin
          check_column(column, case_level[previous_first + column], label, seen);
          case_code[previous_first + column] = seen;
        end
        check_column(TEST, 304.5, {label, " test column"}, seen);
      end
      previous_first = first;
      previous_count = count;
      first += count;
    end
  endtask

  task automatic clear_cases();
    cases = 0;
  endtask

  // Every 10-bit code between the lowest and highest of a run of cases is present.
  task automatic check_no_missing_code(input string label, input int first, input int last);
    bit present [1024];
    int lowest, highest;
    lowest = CODE_MAX;
    highest = 0;
    for (int k = 0; k < 1024; k++)
      present[k] = 1'b0;
    for (int index = first; index <= last; index++) begin
      present[case_code[index]] = 1'b1;
      lowest  = (case_code[index] < lowest) ? case_code[index] : lowest;
      highest = (case_code[index] > highest) ? case_code[index] : highest;
    end
    for (int k = lowest; k <= highest; k++) begin
      checks++;
      if (!present[k])
        fail($sformatf("%s: 10-bit code %0d missing", label, k));
    end
  endtask

  // RESET STATE
  task automatic check_reset_state(input string label);
    checks++;
    if (valid !== 1'b0 || calibrating !== 1'b0 || correction !== '0 || whole_correction !== '0
        || cal_overlap !== 3'b000 || cal_step !== 8'b0000_0000)
      fail($sformatf("%s: valid %b calibrating %b corrections %h %h selects %b %b", label, valid,
                     calibrating, correction, whole_correction, cal_overlap, cal_step));
    for (int column = 0; column <= PIXELS; column++) begin
      checks++;
      if (raw[column] !== '0 || corrected[column] !== '0 || code[column] !== '0 || over[column] !== 1'b0)
        fail($sformatf("%s: column %0d outputs not cleared", label, column));
    end
  endtask

  task automatic pulse_reset(input string label);
    @(negedge clock);
    reset_n = 1'b0;
    repeat (2) @(negedge clock);
    check_reset_state(label);
    reset_n = 1'b1;

    // The row cut short is never captured.
    wait_row_start();
    repeat (4) @(negedge clock);
    checks++;
    if (valid !== 1'b0)
      fail($sformatf("%s: valid after a row cut short", label));
  endtask

  // CALIBRATION
  // Known corrections from the static lines: overlap j's offset is the mean over its eight
  // levels of the crossing on ramp j less that on ramp j + 1, in LSB.
  function automatic real crossing(input int j, input real volts);
    for (int n = 1; n < RAMP_STEPS; n++)
      if (model.line_static[j][n] > volts && model.line_static[j][n - 1] <= volts)
        return RAMP_SPACING * j + n - 1
             + (volts - model.line_static[j][n - 1]) / (model.line_static[j][n] - model.line_static[j][n - 1]);
    return -1.0e6;
  endfunction

  function automatic real true_correction(input int i);
    real total;
    total = 0.0;
    for (int j = 0; j < i; j++)
      for (int m = 0; m < 8; m++)
        total += (crossing(j, model.cal_level[j][m]) - crossing(j + 1, model.cal_level[j][m])) / 8.0;
    return total;
  endfunction

  // A held request stays high through the run and two rows after it, which must not start
  // another run.
  task automatic run_calibration(input string label, input bit held = 1'b0);
    int request_row, first_row, rows_waited;
    request_row = row;
    @(negedge clock);
    calibrate = 1'b1;
    @(negedge clock);
    if (!held)
      calibrate = 1'b0;
    checks++;
    if (!calibrating)
      fail($sformatf("%s: calibrating not raised by the request", label));
    rows_waited = 0;
    while (calibrating && rows_waited < 200) begin
      wait_row_start();
      rows_waited++;
    end
    if (calibrating) begin
      fail($sformatf("%s: calibration still running after 200 rows", label));
      return;
    end
    if (held) begin
      repeat (2) wait_row_start();
      checks++;
      if (calibrating)
        fail($sformatf("%s: a request held high started another run", label));
      calibrate = 1'b0;
    end

    // Row sequence: at most two rows to prepare, then 192 rows on the schedule.
    first_row = -1;
    for (int r = request_row; r <= request_row + 2 && first_row < 0; r++)
      if (row_select[r] === 11'b001_0000_0001 && row_test_ramp[r] === 2'd0)
        first_row = r;
    checks++;
    if (first_row < 0) begin
      fail($sformatf("%s: no calibration row 0 within two rows of the request", label));
      return;
    end
    for (int r = 0; r < 192; r++) begin
      int overlap, forced, step;
      overlap = r / 64;
      forced  = overlap + (r % 64) / 32;
      step    = (r % 32) / 4;
      checks++;
      if (row_select[first_row + r] !== {3'b1 << overlap, 8'b1 << step}
          || row_test_ramp[first_row + r] !== forced || row_calibrating[first_row + r] !== 1'b1)
        fail($sformatf("%s: calibration row %0d selects %b ramp %0d calibrating %b, expected %b %0d 1",
                       label, r, row_select[first_row + r], row_test_ramp[first_row + r],
                       row_calibrating[first_row + r], {3'b1 << overlap, 8'b1 << step}, forced));
    end
    checks++;
    if (row_calibrating[first_row + 192] !== 1'b0 || row_select[first_row + 192] !== {CAL_OVERLAP_ROW, CAL_STEP_ROW})
      fail($sformatf("%s: calibration not finished in the row after the last", label));
  endtask

  // Corrections within 1/8 LSB of the known ones, and whole corrections by their rule:
  // each within 0.75 LSB of its fraction and each seam within 0.75 LSB.
  task automatic check_corrections(input string label);
    int c [4], k [4];
    real known;
    c[0] = 0;
    k[0] = 0;
    $display("%s: c = %0d %0d %0d eighths, k = %0d %0d %0d, known %0.3f %0.3f %0.3f LSB", label,
             $signed(correction[1]), $signed(correction[2]), $signed(correction[3]),
             $signed(whole_correction[1]), $signed(whole_correction[2]), $signed(whole_correction[3]),
             true_correction(1), true_correction(2), true_correction(3));
    for (int i = 1; i <= 3; i++) begin
      c[i] = $signed(correction[i]);
      k[i] = $signed(whole_correction[i]);
      known = true_correction(i);
      checks++;
      if (c[i] / 8.0 - known > 0.125 || known - c[i] / 8.0 > 0.125)
        fail($sformatf("%s: c(%0d) = %0d eighths against %0.4f LSB", label, i, c[i], known));
    end
    for (int i = 1; i <= 3; i++) begin
      checks++;
      if (8 * k[i] - c[i] > 6 || c[i] - 8 * k[i] > 6)
        fail($sformatf("%s: k(%0d) = %0d against c(%0d) = %0d eighths", label, i, k[i], i, c[i]));
      checks++;
      if (8 * (k[i] - k[i - 1]) - (c[i] - c[i - 1]) > 6 || (c[i] - c[i - 1]) - 8 * (k[i] - k[i - 1]) > 6)
        fail($sformatf("%s: seam %0d of the whole corrections %0d %0d against %0d %0d eighths",
                       label, i, k[i - 1], k[i], c[i - 1], c[i]));
    end
  endtask

  // CASE SETS
  task automatic add_range();
    real fractions [3];
    real outside [10];
    fractions = '{0.25, 0.5, 0.75};
    outside = '{-5.0, 0.0, 20.5, 31.75, 31.99, 1056.01, 1056.5, 1070.0, 1088.0, 1100.0};
    for (int k = 0; k <= CODE_MAX; k++)
      foreach (fractions[f])
        add(k + 32.0 + fractions[f]);
    foreach (outside[i])
      add(outside[i]);
  endtask

  task automatic add_seams();
    real seams [7];
    real around [10];
    seams = '{32.0, 288.0, 544.0, 800.0, 1056.0, 256.0, 512.0};
    around = '{-1.01, -0.99, -0.5, -0.25, -0.01, 0.01, 0.25, 0.5, 0.99, 1.01};
    foreach (seams[s])
      foreach (around[a])
        add(seams[s] + around[a]);
  endtask

  // Eight levels a code across each decision threshold, 192 cases each.
  localparam int SWEEP_CASES = 192;

  task automatic check_seam_sweeps(input string label);
    for (int s = 0; s < 3; s++)
      check_no_missing_code($sformatf("%s at %0d", label, 288 + 256 * s), SWEEP_CASES * s, SWEEP_CASES * s + SWEEP_CASES - 1);
  endtask

  task automatic add_seam_sweeps();
    real thresholds [3];
    thresholds = '{288.0, 544.0, 800.0};
    foreach (thresholds[s])
      for (int index = -SWEEP_CASES / 2; index < SWEEP_CASES / 2; index++)
        add(thresholds[s] + (index + 0.5) / 8.0);
  endtask

  // WATCHDOG
  initial begin
    repeat (MAX_CLOCKS) @(posedge clock);
    fail($sformatf("bench still running after %0d clocks", MAX_CLOCKS));
    $display("failures = %0d", failures);
    $finish(0);
  end

  // SEQUENCE
  initial begin
    model.load_params(IDEAL);
    model.set_seed(1);

    repeat (3) @(negedge clock);
    check_reset_state("power-up reset");
    reset_n = 1'b1;

    // Ideal lines, no calibration: the transfer function itself.
    add_range();
    add_seams();
    convert("ideal");
    for (int index = 0; index < cases; index++) begin
      int ideal;
      ideal = $rtoi($floor(case_level[index] - 32.0));
      ideal = (ideal < 0) ? 0 : (ideal > CODE_MAX) ? CODE_MAX : ideal;
      checks++;
      if (case_code[index] != ideal)
        fail($sformatf("ideal L = %0.3f: code %0d, transfer function %0d", case_level[index], case_code[index], ideal));
    end
    clear_cases();

    // Known ramp offsets, calibrated
    model.load_params(OFFSETS);
    run_calibration("offsets", 1'b1);
    check_corrections("offsets");
    add_seams();
    for (int k = 0; k <= CODE_MAX; k += 7)
      add(k + 32.5);
    convert("offsets");
    clear_cases();
    add_seam_sweeps();
    convert("offsets seam sweep");
    check_seam_sweeps("offsets seam sweep");
    clear_cases();

    // True corrections of 0.49 and 0.51 LSB on ramps 1 and 2
    model.load_params(SEAM);
    run_calibration("0.49 and 0.51 LSB");
    check_corrections("0.49 and 0.51 LSB");
    add_seam_sweeps();
    convert("0.49 and 0.51 LSB seam sweep");
    check_seam_sweeps("0.49 and 0.51 LSB seam sweep");
    clear_cases();

    // Reset in the middle of a row
    model.load_params(OFFSETS);
    add_seams();
    convert("before reset");
    clear_cases();
    wait_row_start();
    repeat (120) @(negedge clock);
    pulse_reset("reset in a row");
    add_seams();
    convert("after reset in a row");
    clear_cases();

    // Reset in the middle of a calibration, then a full calibration
    @(negedge clock);
    calibrate = 1'b1;
    @(negedge clock);
    calibrate = 1'b0;
    repeat (70) wait_row_start();
    repeat (150) @(negedge clock);
    checks++;
    if (!calibrating)
      fail("calibration not running before its reset");
    pulse_reset("reset in a calibration");
    add_seams();
    convert("after reset in a calibration");
    clear_cases();
    run_calibration("calibration after reset");
    check_corrections("calibration after reset");
    add_seams();
    convert("calibration after reset");
    clear_cases();

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
