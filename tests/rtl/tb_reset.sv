// Reset test of the d_cosim wrapper, read through its flat pin order.
`timescale 1ns/1ps
module tb_reset;

  localparam real PERIOD   = 50.0;
  localparam real RAMP_LAG = 4.0;
  localparam int  ROW      = 328;

  localparam int COLUMNS = 12;

  logic [0:13] inputs;
  logic [0:23] control, selects_low, selects_high;
  logic [0:31] taps;
  logic [0:21] results01, results23, results45, results67, results89, results1011;

  mrss_cosim dut (.inputs, .control, .taps, .selects_low, .selects_high, .results01, .results23,
                  .results45, .results67, .results89, .results1011);

  logic clock = 1'b0;
  logic reset_n;
  logic [COLUMNS-1:0] comparator = '0;

  assign inputs[0] = clock;
  assign inputs[1] = reset_n;
  for (genvar k = 0; k < COLUMNS; k++) begin : comparator_pins
    assign inputs[2 + k] = comparator[k];
  end

  always #(PERIOD / 2) clock = ~clock;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // PIN DECODE
  logic        az, samp, valid;
  logic [9:0]  seg;
  logic [31:0] tap;
  logic [2:0]  cal_overlap;
  logic [7:0]  cal_step;
  logic [3:0]  sel [COLUMNS];
  logic [9:0]  code [COLUMNS];
  logic        over [COLUMNS];
  logic [0:131] results;

  assign az    = control[0];
  assign samp  = control[1];
  assign valid = control[2];
  assign results = {results01, results23, results45, results67, results89, results1011};

  for (genvar i = 0; i < 10; i++) begin : segment_pins
    assign seg[i] = control[3 + i];
  end

  for (genvar i = 0; i < 3; i++) begin : overlap_pins
    assign cal_overlap[i] = control[13 + i];
  end

  for (genvar i = 0; i < 8; i++) begin : step_pins
    assign cal_step[i] = control[16 + i];
  end

  for (genvar i = 0; i < 32; i++) begin : tap_pins
    assign tap[i] = taps[i];
  end

  for (genvar column = 0; column < COLUMNS; column++) begin : column_pins
    assign over[column] = results[11 * column];
    for (genvar i = 0; i < 4; i++) begin : line
      if (column < 6) begin : low
        assign sel[column][i] = selects_low[4 * column + i];
      end else begin : high
        assign sel[column][i] = selects_high[4 * (column - 6) + i];
      end
    end
    for (genvar i = 0; i < 10; i++) begin : bits
      assign code[column][i] = results[11 * column + 1 + i];
    end
  end

  // IDEAL COMPARATOR
  // Every column converts one of the two row inputs, even columns the first.
  real input_level [2];
  real line_level = 32.0;

  always @(seg, tap)
    line_level <= #(RAMP_LAG) 32.0 * $clog2(seg) + $clog2(tap);

  always @(line_level, az, selects_low, selects_high, input_level[0], input_level[1])
    for (int column = 0; column < COLUMNS; column++) begin
      logic [3:0] line;
      for (int i = 0; i < 4; i++)
        line[i] = (column < 6) ? selects_low[4 * column + i] : selects_high[4 * (column - 6) + i];
      if (az)
        comparator[column] = 1'b0;
      else if (line != 4'b0)
        comparator[column] = 256 * $clog2(line) + line_level > input_level[column % 2];
    end

  // UNKNOWN OUTPUT BITS
  localparam int OUTPUTS = 24 + 32 + 24 + 24 + 132;
  logic [OUTPUTS-1:0] unknown_seen = '0;
  bit                 watching = 1'b0;
  logic [0:OUTPUTS-1] outputs;

  assign outputs = {control, taps, selects_low, selects_high, results};

  // Each bit goes through a variable first, because $isunknown of a variable bit-select
  // reports a false unknown in Icarus.
  always @(negedge clock)
    if (watching)
      for (int i = 0; i < OUTPUTS; i++) begin
        logic bit_value;
        bit_value = outputs[i];
        if ($isunknown(bit_value))
          unknown_seen[i] = 1'b1;
      end

  // ROW CHECKS
  task automatic wait_row_start();
    do @(negedge clock); while (dut.ctrl.count != 0);
  endtask

  // Codes of one row are read in clock 3 of the next.
  task automatic check_row(input real level0, input real level1,
                           input int code0, input bit over0, input int code1, input bit over1);
    wait_row_start();
    input_level[0] = level0;
    input_level[1] = level1;
    wait_row_start();
    repeat (3) @(negedge clock);
    if (!valid)
      fail("valid low after a full row");
    for (int column = 0; column < COLUMNS; column++)
      if (code[column] != ((column % 2) ? code1 : code0) || over[column] != ((column % 2) ? over1 : over0))
        fail($sformatf("column %0d: L = %0.2f, %0.2f gave %0d %0b", column, level0, level1,
                       code[column], over[column]));
  endtask

  task automatic check_reset_state();
    if (az || samp || valid || seg != 10'b10 || tap != 32'b1
        || cal_overlap != 3'b000 || cal_step != 8'b0000_0000)
      fail("outputs not in their reset state");
    for (int column = 0; column < COLUMNS; column++)
      if (sel[column] != 4'b0)
        fail($sformatf("column %0d select on in reset", column));
  endtask

  initial begin
    input_level[0] = 417.5;
    input_level[1] = 544.5;

    // Power-up reset
    reset_n = 1'b0;
    watching = 1'b1;
    repeat (3) @(negedge clock);
    check_reset_state();
    reset_n = 1'b1;

    // Conversions
    check_row(417.5, 544.5, 385, 1'b0, 512, 1'b0);
    check_row(20.0, 1070.0, 0, 1'b1, 1023, 1'b1);
    check_row(600.25, 300.75, 568, 1'b0, 268, 1'b0);

    // Reset in the middle of the count
    repeat (120) @(negedge clock);
    reset_n = 1'b0;
    repeat (2) @(negedge clock);
    check_reset_state();
    reset_n = 1'b1;

    // The row cut short is never reported.
    wait_row_start();
    repeat (3) @(negedge clock);
    if (valid)
      fail("valid after a row cut short by reset");
    check_row(417.5, 544.5, 385, 1'b0, 512, 1'b0);
    check_row(1055.5, 32.5, 1023, 1'b0, 0, 1'b0);

    $display("reset_unknowns = %0d", $countones(unknown_seen));
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
