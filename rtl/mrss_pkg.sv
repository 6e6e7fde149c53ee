// Row timing and code constants shared by the converter logic.
`timescale 1ns/1ps
package mrss_pkg;

  // ROW TIMING
  // Clocks of the row. A switch target for clock c is set on the falling edge in clock c - 1
  // and reaches the switch on the rising edge that starts clock c (see column_logic).
  localparam int ROW_CLOCKS    = 328;
  localparam int LAST_CLOCK    = ROW_CLOCKS - 1;
  localparam int AZ_END        = 2;     // auto-zero held through this clock
  localparam int SAMPLE_FIRST  = 1;     // input on the signal capacitor from this clock
  localparam int SAMPLE_END    = 3;     // input switch opens in the middle of this clock
  localparam int FIRST_DECIDE  = 4;     // decision 1 sampled at the end of this clock
  localparam int SECOND_DECIDE = 6;     // decision 2 sampled at the end of this clock
  localparam int SELECT_CLOCK  = 7;
  localparam int COUNT_START   = 8;     // n = clock - COUNT_START from here on
  localparam int CAPTURE_CLOCK = 1;     // codes of the previous row are formed at the end of this clock
  localparam int VALID_START   = 3;     // codes of the previous row are settled from here on

  // RAMP LEVELS
  localparam int LEVEL_BITS   = 9;
  localparam int PARK_LEVEL   = 32;
  localparam int RAMP_STEPS   = 320;
  localparam int RAMP_SPACING = 256;
  localparam int CODE_OFFSET  = 33;     // raw = 256 i - 33 + n
  localparam int CODE_MAX     = 1023;

  // CODE FORMATS
  localparam int RAW_BITS        = 12;  // signed, -33 to 1055
  localparam int FRACTION_BITS   = 3;
  localparam int CORRECTED_BITS  = 13;  // unsigned, 10.3
  localparam int CORRECTION_BITS = 9;   // signed eighths of an LSB, +-31.875

  localparam int WHOLE_BITS      = 7;   // signed whole LSB, -64 to 63

  // CALIBRATION
  // Outside calibration cal_ref stays on overlap 0, step 4, and the test column converts it.
  localparam logic [2:0] CAL_OVERLAP_ROW = 3'b001;
  localparam logic [7:0] CAL_STEP_ROW    = 8'b0001_0000;
  localparam int CAL_REPEATS      = 4;    // conversions a dither step
  localparam int CAL_STEPS        = 8;    // eighths of an LSB
  localparam int CAL_RAMP_ROWS    = CAL_REPEATS * CAL_STEPS;
  localparam int CAL_OVERLAP_ROWS = 2 * CAL_RAMP_ROWS;
  localparam int CAL_ROWS         = 3 * CAL_OVERLAP_ROWS;
  localparam int SUM_BITS         = 15;   // 32 levels of at most 320

  typedef enum logic [1:0] {
    PHASE_SAMPLE,                       // input on the signal capacitor
    PHASE_DECIDE_FIRST,                 // capacitor on line 2
    PHASE_DECIDE_SECOND,                // capacitor on line 1 or 3
    PHASE_CONVERT                       // capacitor on the chosen ramp
  } phase_t;

endpackage
