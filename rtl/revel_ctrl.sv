// Control logic of revel-duty: sequencer, band search, lock detector, registers and duty trim.
`timescale 1ns / 1ps

module revel_ctrl
  import revel_pkg::*;
(
  input  logic       refclk,
  input  logic       rst_n,

  // REGISTERS
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       ready,
  output logic       lock,
  output logic       fail,

  // TO THE CORE
  output logic [2:0] band,
  output logic [3:0] cp_code,
  output logic [2:0] div_sel,
  output logic [4:0] trim,
  output logic       trim_half,
  output logic       dcc_swap,
  output logic       cp_en,
  output logic [1:0] pre,
  output logic       verr_preset,
  output logic       dcc_en,
  output logic       dcc_cal,
  output logic       cmp_clk,

  // FROM THE CORE
  input  logic       fbclk,
  input  logic       count_clk,     // ring / 2
  input  logic       cmp_out
);

  // RESETS
  logic ref_rst_n;
  logic count_rst_n;
  logic fb_rst_n;

  reset_sync u_ref_reset   (.clk(refclk),    .rst_n, .sync_rst_n(ref_rst_n));
  reset_sync u_count_reset (.clk(count_clk), .rst_n, .sync_rst_n(count_rst_n));
  reset_sync u_fb_reset    (.clk(fbclk),     .rst_n, .sync_rst_n(fb_rst_n));

  // FOREIGN-CLOCK COUNTERS
  logic [COUNT_WIDTH-1:0] count_gray;
  logic [COUNT_WIDTH-1:0] count;
  logic [FB_WIDTH-1:0]    fb_gray;
  logic [FB_WIDTH-1:0]    fb_count;

  gray_counter #(.WIDTH(COUNT_WIDTH)) u_count_counter (
    .clk(count_clk), .rst_n(count_rst_n), .gray(count_gray)
  );
  gray_sync #(.WIDTH(COUNT_WIDTH)) u_count_sync (
    .clk(refclk), .rst_n(ref_rst_n), .gray(count_gray), .count
  );
  gray_counter #(.WIDTH(FB_WIDTH)) u_fb_counter (
    .clk(fbclk), .rst_n(fb_rst_n), .gray(fb_gray)
  );
  gray_sync #(.WIDTH(FB_WIDTH)) u_fb_sync (
    .clk(refclk), .rst_n(ref_rst_n), .gray(fb_gray), .count(fb_count)
  );

  // REFCLK WATCHDOG
  logic refclk_lost;
  logic refclk_lost_sync;
  logic [1:0] lost_stages;

  refclk_watchdog u_watchdog (
    .refclk, .ref_rst_n, .count_clk, .count_rst_n, .refclk_lost
  );

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) lost_stages <= '0;
    else            lost_stages <= {lost_stages[0], refclk_lost};
  end
  assign refclk_lost_sync = lost_stages[1];

  // REGISTERS
  logic       ready_sequenced;
  logic       lock_detected;
  logic [3:0] n;
  logic       override_enable;
  logic [2:0] override_band;
  logic       n_written;
  logic       override_written;
  logic       retrim_request;
  logic [3:0] state_code;
  logic       band_failed;
  logic       lock_timed_out;
  logic       trim_failed;
  logic       relock_failed;
  logic [1:0] lock_losses;

  reg_block u_regs (
    .clk(refclk), .rst_n(ref_rst_n),
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .ready(ready_sequenced), .lock(lock_detected), .fail,
    .band_fail(band_failed), .lock_timeout(lock_timed_out), .trim_fail(trim_failed),
    .relock_fail(relock_failed), .lock_losses,
    .refclk_lost(refclk_lost_sync), .state(state_code), .band, .trim,
    .n, .override_enable, .override_band, .n_written, .override_written, .retrim_request,
    .cp_code
  );

  // BAND SEARCH
  logic       search_start;
  logic [2:0] search_band;
  logic [1:0] search_pre;
  logic [1:0] release_level;
  logic       search_busy;
  logic       search_done;
  logic       search_fail;

  band_search u_search (
    .clk(refclk), .rst_n(ref_rst_n), .start(search_start), .override_enable, .override_band, .n, .count,
    .band(search_band), .pre(search_pre), .release_level,
    .busy(search_busy), .done(search_done), .fail(search_fail)
  );

  // LOCK DETECTOR
  logic lock_enable;
  logic lock_lost;

  lock_detect u_lock (
    .clk(refclk), .rst_n(ref_rst_n), .enable(lock_enable), .fb_count, .lock(lock_detected),
    .lost(lock_lost)
  );

  // DUTY TRIM
  logic trim_start;
  logic trim_busy;
  logic trim_done;
  logic trim_fail;

  dcc_trim u_trim (
    .clk(refclk), .rst_n(ref_rst_n), .start(trim_start), .cmp_out, .cmp_clk, .dcc_cal,
    .dcc_swap, .trim, .trim_half, .busy(trim_busy), .done(trim_done), .fail(trim_fail)
  );

  // SEQUENCER
  sequencer u_sequencer (
    .clk(refclk), .rst_n(ref_rst_n),
    .n_written, .override_written, .retrim_request, .band,
    .search_start, .search_done, .search_fail, .search_pre, .release_level,
    .lock_enable, .lock(lock_detected), .lock_lost,
    .trim_start, .trim_done, .trim_fail,
    .cp_en, .pre, .verr_preset, .dcc_en,
    .state_code, .ready(ready_sequenced), .band_failed(band_failed), .lock_timed_out, .trim_failed,
    .relock_failed, .lock_losses
  );

  // BAND AND DIVIDER
  // The band search loads an override band itself, so that its window is counted as well.
  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) band <= BAND_RESET;
    else            band <= search_band;
  end

  // STATUS OUTPUTS
  // A lost refclk freezes the reference domain, so the watchdog's flag masks its flags here.
  assign div_sel = n[2:0];  // N = 8 + div_sel
  assign fail    = band_failed || lock_timed_out || trim_failed || relock_failed || refclk_lost;
  assign ready   = ready_sequenced && !refclk_lost;
  assign lock    = lock_detected && !refclk_lost;

endmodule
