// Two-column controller with flat vectors for ngspice d_cosim on Icarus.
`timescale 1ns/1ps
module mrss_cosim
  import mrss_pkg::*;
(
  input  logic [0:3]  inputs,
  output logic [0:19] switches,
  output logic [0:31] taps,
  output logic [0:22] results
);

  // PIN ORDER
  // Every range ascends, so the place of a pin in the d_cosim port list is
  // its index below (outputs counted across the three vectors in order).
  // The Icarus shim carries at most 32 bits a port, so the outputs are split.
  //
  //   list    vector           signal
  //   in 0    inputs[0]        clock
  //   in 1    inputs[1]        reset_n
  //   in 2    inputs[2]        comparator, column 0
  //   in 3    inputs[3]        comparator, column 1
  //   out 0   switches[0]      az
  //   out 1   switches[1]      samp
  //   out 2   switches[2:5]    sel[0] to sel[3], column 0
  //   out 6   switches[6:9]    sel[0] to sel[3], column 1
  //   out 10  switches[10:19]  seg[0] to seg[9]
  //   out 20  taps[0:31]       tap[0] to tap[31]
  //   out 52  results[0]       valid
  //   out 53  results[1]       over, column 0
  //   out 54  results[2:11]    code[0] to code[9], column 0
  //   out 64  results[12]      over, column 1
  //   out 65  results[13:22]   code[0] to code[9], column 1

  localparam int COLUMNS = 2;

  logic                                   az, valid;
  logic [COLUMNS-1:0]                     samp, over;
  logic [COLUMNS-1:0][3:0]                sel;
  logic [LEVEL_BITS-1:0]                  level;
  logic [9:0]                             seg;
  logic [31:0]                            tap;
  logic [COLUMNS-1:0][RAW_BITS-1:0]       raw;
  logic [COLUMNS-1:0][CORRECTED_BITS-1:0] corrected;
  logic [COLUMNS-1:0][9:0]                code;

  // Calibration is not run in the channel, so every correction is zero.
  mrss_ctrl #(.COLUMNS(COLUMNS)) ctrl (
    .clock      (inputs[0]),
    .reset_n    (inputs[1]),
    .comparator ({inputs[3], inputs[2]}),
    .correction ('0),
    .az, .samp, .sel, .level, .seg, .tap, .raw, .corrected, .code, .over, .valid
  );

  // FLATTEN
  // Reversing a field puts its bit 0 first on the list.
  function automatic logic [0:3] ascending4(input logic [3:0] value);
    for (int i = 0; i < 4; i++)
      ascending4[i] = value[i];
  endfunction

  function automatic logic [0:9] ascending10(input logic [9:0] value);
    for (int i = 0; i < 10; i++)
      ascending10[i] = value[i];
  endfunction

  function automatic logic [0:31] ascending32(input logic [31:0] value);
    for (int i = 0; i < 32; i++)
      ascending32[i] = value[i];
  endfunction

  assign switches = {az, samp[0], ascending4(sel[0]), ascending4(sel[1]), ascending10(seg)};
  assign taps     = ascending32(tap);
  assign results  = {valid, over[0], ascending10(code[0]), over[1], ascending10(code[1])};

endmodule
