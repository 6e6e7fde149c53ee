// Comparator edges across the decision sampling edges, checked for one consistent decision.
`timescale 1ns/1ps
module tb_aperture;
  import mrss_pkg::*;

  localparam real PERIOD   = 50.0;
  localparam real RAMP_LAG = 4.0;

  // DUT
  logic                            clock = 1'b0;
  logic                            reset_n = 1'b0;
  logic [0:0]                      comparator = '0;
  logic                            calibrate = 1'b0;
  logic                            calibrating;
  logic [3:1][CORRECTION_BITS-1:0] correction;
  logic [3:1][WHOLE_BITS-1:0]      whole_correction;
  logic                            az, valid;
  logic [0:0]                      samp, over;
  logic [0:0][3:0]                 sel;
  logic [LEVEL_BITS-1:0]           level;
  logic [9:0]                      seg;
  logic [31:0]                     tap;
  logic [0:0][RAW_BITS-1:0]        raw;
  logic [0:0][CORRECTED_BITS-1:0]  corrected;
  logic [0:0][9:0]                 code;
  logic [2:0]                      cal_overlap;
  logic [7:0]                      cal_step;

  mrss_ctrl #(.COLUMNS(1)) dut (
    .clock, .reset_n, .comparator, .calibrate,
    .az, .samp, .sel, .level, .seg, .tap, .raw, .corrected, .code, .over, .valid,
    .cal_overlap, .cal_step, .calibrating, .correction, .whole_correction
  );

  always #(PERIOD / 2) clock = ~clock;

  int passed = 0;
  int failed = 0;

  // IDEAL COMPARATOR WITH A FORCED EDGE
  // Inside the window the comparator leaves its ideal value and steps from low to high at
  // edge_time, which the cases move across the sampling edge in picoseconds.
  real     input_level = 544.0;
  real     line_level = PARK_LEVEL;
  realtime edge_time = -1.0;
  bit      forcing = 1'b0;

  always @(seg, tap)
    line_level <= #(RAMP_LAG) 32.0 * $clog2(seg) + $clog2(tap);

  logic [3:0] line_select;
  assign line_select = sel[0];

  always @(line_level, line_select, az, forcing, input_level)
    if (!forcing) begin
      if (az)
        comparator[0] = 1'b0;
      else if (line_select != 4'b0)
        comparator[0] = RAMP_SPACING * $clog2(line_select) + line_level > input_level;
    end

  // The comparator is held low from 10 ns ahead of the step.
  task automatic force_edge(input realtime at);
    #(at - 10.0 - $realtime);
    forcing = 1'b1;
    comparator[0] = 1'b0;
    #(at - $realtime) comparator[0] = 1'b1;
    #(5.0) forcing = 1'b0;
  endtask

  // ONE ROW
  // The row starts on a rising edge. Decision 1 is sampled at the end of clock 4, decision 2
  // at the end of clock 6. A step from low to high reads as the line above the input.
  task automatic run_row(input real level_lsb, input int decision, input realtime delta_ps);
    realtime row_start, sample_edge;
    int      line_in_count, expected_raw;
    input_level = level_lsb;
    @(posedge clock);
    while (dut.count != 0)
      @(posedge clock);
    row_start = $realtime;
    sample_edge = row_start + PERIOD * ((decision == 1) ? FIRST_DECIDE + 1 : SECOND_DECIDE + 1);
    force_edge(sample_edge + delta_ps / 1000.0 - 1.0);
    // hold the forced level until just past the edge, then let the ideal comparator run
    wait (dut.count == 100);
    @(negedge clock);
    line_in_count = $clog2(line_select);
    if (!$onehot(line_select))
      fail($sformatf("decision %0d, %0.0f ps: no single line in the count", decision, delta_ps));
    else if (line_in_count != dut.columns[0].ramp)
      fail($sformatf("decision %0d, %0.0f ps: line %0d connected, ramp %0d decided",
                     decision, delta_ps, line_in_count, dut.columns[0].ramp));
    wait (dut.count == VALID_START);
    @(negedge clock);
    // Input on a decision threshold converts to the same code on either neighbour ramp.
    expected_raw = $rtoi($floor(level_lsb)) - 32;
    if ($signed(raw[0]) != expected_raw || code[0] != expected_raw || over[0])
      fail($sformatf("decision %0d, %0.0f ps: raw %0d code %0d over %0b, expected %0d",
                     decision, delta_ps, $signed(raw[0]), code[0], over[0], expected_raw));
    else
      passed++;
  endtask

  task automatic fail(input string message);
    failed++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // CASES
  // The forced edge is placed at the sampling edge plus delta, with the 1 ns lead of
  // force_edge taken back, so delta = 0 lands in the same time step as the clock edge.
  realtime deltas [13] = '{-2000.0, -500.0, -100.0, -10.0, -1.0, 0.0, 1.0, 10.0, 100.0, 500.0,
                           2000.0, 0.0, 0.0};

  initial begin
    repeat (3) @(negedge clock);
    reset_n = 1'b1;
    foreach (deltas[i]) run_row(544.0, 1, deltas[i] + 1000.0);
    foreach (deltas[i]) run_row(288.0, 2, deltas[i] + 1000.0);
    foreach (deltas[i]) run_row(800.0, 2, deltas[i] + 1000.0);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
