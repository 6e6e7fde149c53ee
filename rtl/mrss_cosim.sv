// Controller with eleven pixel columns and the test column, in flat vectors for ngspice d_cosim on Icarus.
`timescale 1ns/1ps
module mrss_cosim
  import mrss_pkg::*;
(
  input  logic [0:13] inputs,
  output logic [0:23] control,
  output logic [0:31] taps,
  output logic [0:23] selects_low,
  output logic [0:23] selects_high,
  output logic [0:21] results01,
  output logic [0:21] results23,
  output logic [0:21] results45,
  output logic [0:21] results67,
  output logic [0:21] results89,
  output logic [0:21] results1011
);

  // PIN ORDER
  // Every range ascends, so the place of a pin in the d_cosim port list is its index below
  // (outputs counted across the vectors in order). The Icarus shim carries at most 32 bits
  // a port, so the outputs are split. Column 11 is the test column.
  //
  //   list     vector               signal
  //   in 0     inputs[0]            clock
  //   in 1     inputs[1]            reset_n
  //   in 2+k   inputs[2+k]          comparator, column k = 0 to 11
  //   out 0    control[0]           az
  //   out 1    control[1]           samp
  //   out 2    control[2]           valid
  //   out 3    control[3:12]        seg[0] to seg[9]
  //   out 13   control[13:15]       cal_overlap[0] to [2]
  //   out 16   control[16:23]       cal_step[0] to [7]
  //   out 24   taps[0:31]           tap[0] to tap[31]
  //   out 56   selects_low[0:23]    sel[0] to sel[3] of columns 0 to 5, four a column
  //   out 80   selects_high[0:23]   sel[0] to sel[3] of columns 6 to 11
  //   out 104  results01 to         over, then code[0] to code[9], of columns 0 and 1,
  //            results1011          2 and 3, up to 10 and 11, eleven a column

  localparam int COLUMNS = 12;

  logic                                   az, valid;
  logic [COLUMNS-1:0]                     samp, over;
  logic [COLUMNS-1:0][3:0]                sel;
  logic [LEVEL_BITS-1:0]                  level;
  logic [9:0]                             seg;
  logic [31:0]                            tap;
  logic [2:0]                             cal_overlap;
  logic [7:0]                             cal_step;
  logic [COLUMNS-1:0][RAW_BITS-1:0]       raw;
  logic [COLUMNS-1:0][CORRECTED_BITS-1:0] corrected;
  logic [COLUMNS-1:0][9:0]                code;
  logic [COLUMNS-1:0]                     comparator;

  // Calibration is not run in the channel, so every correction stays zero.
  logic                                   calibrating;
  logic [3:1][CORRECTION_BITS-1:0]        correction;
  logic [3:1][WHOLE_BITS-1:0]             whole_correction;

  mrss_ctrl #(.COLUMNS(COLUMNS)) ctrl (
    .clock      (inputs[0]),
    .reset_n    (inputs[1]),
    .comparator,
    .calibrate  (1'b0),
    .az, .samp, .sel, .level, .seg, .tap, .raw, .corrected, .code, .over, .valid,
    .cal_overlap, .cal_step, .calibrating, .correction, .whole_correction
  );

  // FLATTEN
  // Bit 0 of every field comes first on the list.
  for (genvar k = 0; k < COLUMNS; k++) begin : comparators
    assign comparator[k] = inputs[2 + k];
  end

  for (genvar i = 0; i < 10; i++) begin : segments
    assign control[3 + i] = seg[i];
  end

  for (genvar i = 0; i < 3; i++) begin : overlaps
    assign control[13 + i] = cal_overlap[i];
  end

  for (genvar i = 0; i < 8; i++) begin : steps
    assign control[16 + i] = cal_step[i];
  end

  assign control[0:2] = {az, samp[0], valid};

  for (genvar i = 0; i < 32; i++) begin : tap_pins
    assign taps[i] = tap[i];
  end

  for (genvar k = 0; k < 6; k++) begin : select_pins
    for (genvar i = 0; i < 4; i++) begin : line
      assign selects_low[4 * k + i]  = sel[k][i];
      assign selects_high[4 * k + i] = sel[k + 6][i];
    end
  end

  function automatic logic [0:21] pair(input logic [1:0] flags, input logic [9:0] low, input logic [9:0] high);
    pair[0]  = flags[0];
    pair[11] = flags[1];
    for (int i = 0; i < 10; i++) begin
      pair[1 + i]  = low[i];
      pair[12 + i] = high[i];
    end
  endfunction

  assign results01   = pair(over[1:0],   code[0],  code[1]);
  assign results23   = pair(over[3:2],   code[2],  code[3]);
  assign results45   = pair(over[5:4],   code[4],  code[5]);
  assign results67   = pair(over[7:6],   code[6],  code[7]);
  assign results89   = pair(over[9:8],   code[8],  code[9]);
  assign results1011 = pair(over[11:10], code[10], code[11]);

endmodule
