// Constants shared by the revel-duty control logic.
`timescale 1ns / 1ps

package revel_pkg;

  // DUTY TRIM
  // Refclk cycles between a new trial code and the comparator strobe, set by the detector and
  // OTA settling of the corrector.
  localparam int TRIM_SETTLE_CYCLES = 4;
  // Twelve compares at most (the discarded strobe, two passes of four and three end compares),
  // and two to spare.
  localparam int TRIM_TIMEOUT_CYCLES = 14 * (TRIM_SETTLE_CYCLES + 1) + 16;

  // DIVIDER
  localparam logic [3:0] N_MIN   = 4'd8;
  localparam logic [3:0] N_MAX   = 4'd13;
  localparam logic [3:0] N_RESET = 4'd13;

  // VCTRL PRESET LEVELS (pre[1:0])
  localparam logic [1:0] PRE_OFF    = 2'd0;
  localparam logic [1:0] PRE_LOW    = 2'd1;
  localparam logic [1:0] PRE_MIDDLE = 2'd2;
  localparam logic [1:0] PRE_HIGH   = 2'd3;

  // FREQUENCY COUNTS
  // A window of 32 reference cycles holds 16N count_clk cycles at the target. Ten bits hold a
  // window of a 16 GHz ring, far above the fastest band at the fast corner.
  localparam int COUNT_WIDTH   = 10;
  localparam int WINDOW_CYCLES = 32;
  localparam int FB_WIDTH      = 8;

  // BAND SEARCH
  localparam logic [2:0] BAND_RESET           = 3'd4;
  // Cycles from a new band or preset level to the capture of the window's start count. pre and
  // band reach the core one cycle after the search sets them, and the captured count is three
  // cycles old (two synchroniser stages and the Gray-to-binary register), so the window opens
  // 16 cycles (64 ns) after the change. The preset driver settles within 5 mV in 24 to 37 ns at
  // the corners and in 43 ns at the slow, cold crossing with slow passives.
  localparam int         COUNT_SETTLE_CYCLES  = 20;
  // Preset at the release level before the pump is enabled, 48 ns at the core.
  localparam int         PRESET_SETTLE_CYCLES = 12;
  localparam int         INSIDE_MARGIN_PCT    = 3;
  // Extension of the low and high preset counts to the ends of the 0.2 V to VDD - 0.2 V control
  // window, in sixteenths of the count span, from the preset levels at the typical corner.
  localparam int         WINDOW_EXTEND_LOW_16THS  = 4;
  localparam int         WINDOW_EXTEND_HIGH_16THS = 5;
  // Nineteen counts at most (three binary steps and both ends of all eight bands), and one to spare.
  localparam int         BAND_TIMEOUT_CYCLES  = 20 * (COUNT_SETTLE_CYCLES + WINDOW_CYCLES);

  // LOCK DETECTOR
  localparam int LOCK_WINDOWS        = 4;
  localparam int LOCK_TIMEOUT_CYCLES = 512;
  // Losses of lock on one N and band that end in fail, until a write of N or of the band override.
  localparam int LOCK_LOSS_LIMIT     = 3;

  // SEQUENCER
  localparam int BIAS_WAIT_CYCLES   = 25;  // 100 ns
  localparam int VERR_PRESET_CYCLES = 10;
  localparam int DCC_SETTLE_CYCLES  = 75;  // 300 ns

  // REFCLK WATCHDOG
  // count_clk cycles with no refclk edge before refclk counts as lost.
  localparam int REFCLK_LOST_CYCLES = 64;

  // REGISTER MAP
  localparam logic [3:0] ADDR_DIV_N         = 4'h0;
  localparam logic [3:0] ADDR_BAND_OVERRIDE = 4'h1;
  localparam logic [3:0] ADDR_COMMAND       = 4'h2;
  localparam logic [3:0] ADDR_STATUS        = 4'h3;
  localparam logic [3:0] ADDR_STATE         = 4'h4;
  localparam logic [3:0] ADDR_TRIM          = 4'h5;
  localparam logic [3:0] ADDR_CP_INDEX      = 4'h6;
  localparam logic [3:0] ADDR_CP_DATA       = 4'h7;
  localparam logic [3:0] ADDR_LOCK_LOSS     = 4'h8;

  localparam int CP_ENTRIES = 48;

endpackage
