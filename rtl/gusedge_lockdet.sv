// Lock detection by count and PHOK, and the reference watchdog.
module gusedge_lockdet
  import gusedge_constants::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       divpre,
  input  logic       divpre_rst_n,
  input  logic       enable,
  input  logic       mode_de,
  input  logic [9:0] edges,
  input  logic       phok,
  output logic       lock,
  output logic       lost,            // DIVPRE domain, for the asynchronous preset and gate
  output logic       reference_lost   // reference domain
);

  localparam int WATCH_LIMIT   = 63;  // DIVPRE cycles without a reference edge
  localparam int RETURN_CYCLES = 16;

  // PHOK SAMPLES
  // PHOK follows each comparison, so it is sampled at both reference edges to see the rising- and
  // the falling-edge comparison, then synchronised.
  logic phok_rise, phok_fall, phok_rise_sync, phok_fall_sync;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) phok_fall <= 1'b0;
    else        phok_fall <= phok;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phok_rise      <= 1'b0;
      phok_rise_sync <= 1'b0;
      phok_fall_sync <= 1'b0;
    end else begin
      phok_rise      <= phok;
      phok_rise_sync <= phok_rise;
      phok_fall_sync <= phok_fall;
    end

  // COUNT AND PHOK RUNS
  logic [4:0] window_timer;
  logic [9:0] window_start;
  logic [9:0] window_count;
  logic       window_good;
  logic [5:0] high_run;
  logic [3:0] low_run;
  logic       both_high;

  assign window_count = edges - window_start;
  assign window_good  = window_count >= 10'(2 * CONFIRM_WINDOW - 1) && window_count <= 10'(2 * CONFIRM_WINDOW + 1);
  assign both_high    = phok_rise_sync && phok_fall_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_timer <= '0;
      window_start <= '0;
      high_run     <= '0;
      low_run      <= '0;
      lock         <= 1'b0;
    end else if (!enable) begin
      window_timer <= 5'(CONFIRM_WINDOW);
      window_start <= edges;
      high_run     <= '0;
      low_run      <= '0;
      lock         <= 1'b0;
    end else begin
      // one comparison a cycle in fallback, two in double-edge mode
      if (!both_high) high_run <= '0;
      else if (high_run < 6'(LOCK_COMPARISONS)) high_run <= high_run + (mode_de ? 6'd2 : 6'd1);

      if (both_high) low_run <= '0;
      else if (low_run != 4'(LOSS_CYCLES)) low_run <= low_run + 4'd1;

      window_timer <= window_timer - 5'd1;
      if (window_timer == 5'd1) begin
        window_timer <= 5'(CONFIRM_WINDOW);
        window_start <= edges;
        if (!window_good) lock <= 1'b0;
        else if (high_run >= 6'(LOCK_COMPARISONS)) lock <= 1'b1;
      end
      if (low_run == 4'(LOSS_CYCLES)) lock <= 1'b0;
    end

  // REFERENCE WATCHDOG
  // A Gray count of reference cycles is watched from the DIVPRE domain. The watchdog keeps EN,
  // so its own clock runs on at the forced preset level.
  logic [3:0] reference_binary;
  logic [3:0] reference_gray;
  logic [3:0] reference_gray_divpre;
  logic [3:0] reference_gray_last;
  logic [5:0] watch_count;
  logic       returned;
  logic       returned_divpre;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reference_binary <= '0;
      reference_gray   <= '0;
    end else begin
      reference_binary <= reference_binary + 4'd1;
      reference_gray   <= (reference_binary + 4'd1) ^ ((reference_binary + 4'd1) >> 1);
    end

  gusedge_sync #(.WIDTH(4)) sync_reference (.clk(divpre), .rst_n(divpre_rst_n), .d(reference_gray), .q(reference_gray_divpre));
  gusedge_sync sync_returned (.clk(divpre), .rst_n(divpre_rst_n), .d(returned), .q(returned_divpre));

  always_ff @(posedge divpre or negedge divpre_rst_n)
    if (!divpre_rst_n) begin
      reference_gray_last <= '0;
      watch_count         <= '0;
      lost                <= 1'b0;
    end else begin
      reference_gray_last <= reference_gray_divpre;
      if (reference_gray_divpre != reference_gray_last || returned_divpre) watch_count <= '0;
      else if (watch_count != 6'(WATCH_LIMIT)) watch_count <= watch_count + 6'd1;

      if (returned_divpre) lost <= 1'b0;
      else if (watch_count == 6'(WATCH_LIMIT)) lost <= 1'b1;
    end

  // RETURN
  // A short count on the reference itself, held clear while the lost flag is low, sees the
  // reference come back and releases the lost flag.
  logic [4:0] return_count;

  gusedge_sync sync_lost (.clk, .rst_n, .d(lost), .q(reference_lost));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      return_count <= '0;
      returned     <= 1'b0;
    end else if (!reference_lost) begin
      return_count <= '0;
      returned     <= 1'b0;
    end else if (return_count != 5'(RETURN_CYCLES)) return_count <= return_count + 5'd1;
    else returned <= 1'b1;

endmodule
