// Reset test of the d_cosim wrapper, read through its flat pin order.
`timescale 1ns/1ps
module tb_reset;

  localparam real PERIOD   = 50.0;
  localparam real RAMP_LAG = 4.0;
  localparam int  ROW      = 328;

  logic [0:3]  inputs;
  logic [0:19] switches;
  logic [0:31] taps;
  logic [0:22] results;

  mrss_cosim dut (.inputs, .switches, .taps, .results);

  logic clock = 1'b0;
  logic reset_n;
  logic [1:0] comparator = 2'b00;
  assign inputs = {clock, reset_n, comparator[0], comparator[1]};

  always #(PERIOD / 2) clock = ~clock;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // PIN DECODE
  logic       az, samp, valid;
  logic [3:0] sel [2];
  logic [9:0] seg, code [2];
  logic [31:0] tap;
  logic       over [2];

  assign az    = switches[0];
  assign samp  = switches[1];
  assign valid = results[0];

  for (genvar i = 0; i < 10; i++) begin : segment_pins
    assign seg[i] = switches[10 + i];
  end

  for (genvar i = 0; i < 32; i++) begin : tap_pins
    assign tap[i] = taps[i];
  end

  for (genvar column = 0; column < 2; column++) begin : column_pins
    assign over[column] = results[1 + 11 * column];
    for (genvar i = 0; i < 4; i++) begin : line
      assign sel[column][i] = switches[2 + 4 * column + i];
    end
    for (genvar i = 0; i < 10; i++) begin : bits
      assign code[column][i] = results[2 + 11 * column + i];
    end
  end

  // IDEAL COMPARATOR
  real input_level [2];
  real line_level = 32.0;

  always @(seg, tap)
    line_level <= #(RAMP_LAG) 32.0 * $clog2(seg) + $clog2(tap);

  always @(line_level, sel[0], sel[1], az)
    for (int column = 0; column < 2; column++)
      if (az)
        comparator[column] = 1'b0;
      else if (sel[column] != 4'b0)
        comparator[column] = 256 * $clog2(sel[column]) + line_level > input_level[column];

  // UNKNOWN OUTPUT BITS
  logic [74:0] unknown_seen = '0;
  bit          watching = 1'b0;

  always @(negedge clock)
    if (watching)
      for (int i = 0; i < 75; i++) begin
        logic bit_value;
        bit_value = (i < 20) ? switches[i] : (i < 52) ? taps[i - 20] : results[i - 52];
        if ($isunknown(bit_value))
          unknown_seen[i] = 1'b1;
      end

  // ROW CHECKS
  task automatic wait_row_start();
    do @(negedge clock); while (dut.ctrl.count != 0);
  endtask

  // Codes of one row are read in clock 2 of the next.
  task automatic check_row(input real level0, input real level1,
                           input int code0, input bit over0, input int code1, input bit over1);
    wait_row_start();
    input_level[0] = level0;
    input_level[1] = level1;
    wait_row_start();
    repeat (2) @(negedge clock);
    if (!valid)
      fail("valid low after a full row");
    if (code[0] != code0 || over[0] != over0 || code[1] != code1 || over[1] != over1)
      fail($sformatf("L = %0.2f, %0.2f gave %0d %0b, %0d %0b", level0, level1,
                     code[0], over[0], code[1], over[1]));
  endtask

  task automatic check_reset_state();
    if (az || samp || sel[0] != 4'b0 || sel[1] != 4'b0 || valid
        || seg != 10'b10 || tap != 32'b1)
      fail("outputs not in their reset state");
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
    repeat (2) @(negedge clock);
    if (valid)
      fail("valid after a row cut short by reset");
    check_row(417.5, 544.5, 385, 1'b0, 512, 1'b0);
    check_row(1055.5, 32.5, 1023, 1'b0, 0, 1'b0);

    $display("reset_unknowns = %0d", $countones(unknown_seen));
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
