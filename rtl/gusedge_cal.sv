// Band search by counting: the cold-start table, the preset for a request and its confirming count.
module gusedge_cal
  import gusedge_constants::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cold,          // take the table
  input  logic       step,          // choose, preset, confirm
  input  logic       abort,
  input  logic [3:0] ratio,
  input  logic       mode_de,
  input  logic [9:0] edges,
  input  logic       icpi_write,
  input  logic       icpp_write,
  input  logic [4:0] code_data,

  output logic [2:0] band,
  output logic [2:0] psel,
  output logic [4:0] icpi,
  output logic [4:0] icpp,
  output logic       done,
  output logic       no_band,
  output logic       table_valid
);

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, SEARCH, CHOSEN, PRESET_WAIT, CONFIRM, CHECK} state_t;

  // TABLE
  // Each band keeps its slow-level count in fine units (count * N * SPAN_MV) and its span in
  // ring units ((fast - slow) * N), so that a table counted at one ratio serves every other.
  logic [7:0][23:0] slow_fine;
  logic [7:0][12:0] span_ring;

  state_t     state;
  logic [6:0] timer;
  logic [3:0] index;
  logic [9:0] window_start;
  logic [9:0] first_count;
  logic [9:0] window_count;
  logic [1:0] tries;

  logic [2:0] search_band;
  logic       best_found;
  logic [2:0] best_band;
  logic [2:0] best_psel;
  logic [2:0] best_distance;
  logic [2:0] level_shared;

  // LEVEL ARITHMETIC
  // Only a bracketing offset (at most SPAN_MV * span, 21 bits) needs a level.
  function automatic logic [2:0] level_of(input logic [24:0] offset, input logic [12:0] span);
    logic [21:0] doubled;
    logic [21:0] spans;
    logic [2:0]  level;
    doubled = {offset[20:0], 1'b0};
    spans   = {9'd0, span};
    level   = 3'd0;
    if (doubled > 22'(THRESHOLD_0) * spans) level++;
    if (doubled > 22'(THRESHOLD_1) * spans) level++;
    if (doubled > 22'(THRESHOLD_2) * spans) level++;
    if (doubled > 22'(THRESHOLD_3) * spans) level++;
    if (doubled > 22'(THRESHOLD_4) * spans) level++;
    if (doubled > 22'(THRESHOLD_5) * spans) level++;
    if (doubled > 22'(THRESHOLD_6) * spans) level++;
    return level;
  endfunction

  function automatic logic [7:0] level_mv(input logic [2:0] level);
    case (level)
      3'd0: return LEVEL_MV_0[7:0];
      3'd1: return LEVEL_MV_1[7:0];
      3'd2: return LEVEL_MV_2[7:0];
      3'd3: return LEVEL_MV_3[7:0];
      3'd4: return LEVEL_MV_4[7:0];
      3'd5: return LEVEL_MV_5[7:0];
      3'd6: return LEVEL_MV_6[7:0];
      default: return LEVEL_MV_7[7:0];
    endcase
  endfunction

  // target above a band's slow count; negative or past the span means no bracket
  logic signed [24:0] target_fine;
  assign target_fine = 25'(SPAN_MV * 2 * COLD_WINDOW) * {21'd0, ratio};

  // SEARCH CANDIDATE
  logic signed [24:0] search_offset;
  logic [23:0]        search_slow;
  logic [12:0]        search_span;
  logic               search_brackets;
  logic [2:0]         search_psel;
  logic [2:0]         search_distance;

  assign search_slow     = slow_fine[search_band];
  assign search_span     = span_ring[search_band];
  assign search_offset   = target_fine - {search_slow[23], search_slow};
  assign search_brackets = search_span != 0 && !search_offset[24]
                           && search_offset <= $signed({1'b0, 24'(SPAN_MV) * {11'd0, search_span}});
  assign search_psel     = level_shared;
  assign search_distance = search_psel >= 3'(PREFERRED_LEVEL) ? search_psel - 3'(PREFERRED_LEVEL)
                                                             : 3'(PREFERRED_LEVEL) - search_psel;

  // CONFIRM
  // A count within half a level gap of the target passes, so that a target between two levels
  // cannot send the preset back and forth. Otherwise the entry is moved so that it passes through
  // the measured count at the present level.
  logic [9:0]         confirm_error;
  logic [9:0]         confirm_distance;
  logic [9:0]         confirm_excess;
  logic               confirm_passes;
  logic signed [24:0] moved;
  logic signed [24:0] moved_offset;
  logic               moved_brackets;
  logic [2:0]         moved_psel;

  assign confirm_error  = window_count - 10'(2 * CONFIRM_WINDOW);
  assign confirm_distance = confirm_error[9] ? -confirm_error : confirm_error;
  assign confirm_excess   = confirm_distance > 10'(CONFIRM_TOLERANCE) ? confirm_distance - 10'(CONFIRM_TOLERANCE) : 10'd0;
  assign confirm_passes   = 26'(2 * SPAN_MV * (COLD_WINDOW / CONFIRM_WINDOW)) * {16'd0, confirm_excess} * {22'd0, ratio}
                            <= 26'(LEVEL_GAP) * {13'd0, span_ring[band]};
  assign moved          = $signed(25'(SPAN_MV * (COLD_WINDOW / CONFIRM_WINDOW)) * {15'd0, window_count} * {21'd0, ratio})
                          - $signed({4'd0, span_ring[band] * {13'd0, level_mv(psel)}});
  assign moved_offset   = target_fine - moved;
  assign moved_brackets = !moved_offset[24]
                          && moved_offset <= $signed({1'b0, 24'(SPAN_MV) * {11'd0, span_ring[band]}});
  assign moved_psel     = level_shared;

  // one level unit serves the search and the check
  assign level_shared = state == CHECK ? level_of(moved_offset, span_ring[band]) : level_of(search_offset, search_span);

  // COLD-START ORDER
  // Bands from slowest to fastest, levels zigzag (0 7, 7 0, ...) so that only every other count
  // waits for a preset.
  logic [3:0] next_index;
  logic [9:0] window_now;
  logic [9:0] pair_slow;
  logic [9:0] pair_fast;

  assign next_index = index + 4'd1;
  assign window_now = edges - window_start;
  assign pair_slow  = psel == 3'd0 ? window_now : first_count;  // psel 0 is the slow level
  assign pair_fast  = psel == 3'd0 ? first_count : window_now;

  // PUMP CODES
  logic [15:0] numerator_int, numerator_prop, denominator;
  logic [15:0] quotient_int, quotient_prop;
  logic        busy_int, busy_prop, divide_start, codes_pending;
  logic [12:0] chosen_span;

  assign chosen_span    = span_ring[best_band];
  assign denominator    = {2'd0, chosen_span, 1'b0};
  assign numerator_int  = 16'(2 * (mode_de ? K_DE_INT : K_FB_INT)) * {12'd0, ratio} + {3'd0, chosen_span};
  assign numerator_prop = 16'(2 * (mode_de ? K_DE_PROP : K_FB_PROP)) * {12'd0, ratio} + {3'd0, chosen_span};

  gusedge_divide #(.WIDTH(16)) divide_int (.clk, .rst_n, .start(divide_start), .numerator(numerator_int),
                                           .denominator, .quotient(quotient_int), .busy(busy_int));
  gusedge_divide #(.WIDTH(16)) divide_prop (.clk, .rst_n, .start(divide_start), .numerator(numerator_prop),
                                            .denominator, .quotient(quotient_prop), .busy(busy_prop));

  function automatic logic [4:0] clamp_code(input logic [15:0] quotient);
    if (quotient == 16'd0) return 5'd1;
    if (quotient > 16'd31) return 5'd31;
    return quotient[4:0];
  endfunction

  assign divide_start = state == CHOSEN && best_found;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      icpi          <= 5'd16;
      icpp          <= 5'd16;
      codes_pending <= 1'b0;
    end else if (divide_start) codes_pending <= 1'b1;
    else if (codes_pending && !busy_int && !busy_prop) begin
      icpi          <= clamp_code(quotient_int);
      icpp          <= clamp_code(quotient_prop);
      codes_pending <= 1'b0;
    end else begin
      if (icpi_write) icpi <= code_data;
      if (icpp_write) icpp <= code_data;
    end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      band          <= 3'd7;
      psel          <= 3'd0;
      done          <= 1'b0;
      no_band       <= 1'b0;
      table_valid   <= 1'b0;
      timer         <= '0;
      index         <= '0;
      window_start  <= '0;
      first_count   <= '0;
      window_count  <= '0;
      tries         <= '0;
      search_band   <= '0;
      best_found    <= 1'b0;
      best_band     <= '0;
      best_psel     <= '0;
      best_distance <= '0;
      slow_fine     <= '0;
      span_ring     <= '0;
    end else if (abort) begin
      done  <= 1'b0;
      state <= IDLE;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (cold) begin
            table_valid <= 1'b0;
            no_band     <= 1'b0;
            index       <= '0;
            band        <= 3'd7;
            psel        <= 3'd0;
            timer       <= 7'(PRESET_CYCLES);
            state       <= SETTLE;
          end else if (step) begin
            no_band     <= 1'b0;
            tries       <= '0;
            search_band <= '0;
            best_found  <= 1'b0;
            state       <= SEARCH;
          end

        SETTLE: begin
          timer <= timer - 7'd1;
          if (timer == 7'd1) begin
            window_start <= edges;
            timer        <= 7'(COLD_WINDOW);
            state        <= COUNT;
          end
        end

        COUNT: begin
          timer <= timer - 7'd1;
          if (timer == 7'd1) begin
            if (!index[0]) first_count <= window_now;
            else begin
              slow_fine[band] <= 24'(SPAN_MV) * {14'd0, pair_slow} * {20'd0, ratio};
              span_ring[band] <= pair_fast > pair_slow ? {3'd0, pair_fast - pair_slow} * {9'd0, ratio} : 13'd0;
            end
            if (index == 4'd15) begin
              table_valid <= 1'b1;
              done        <= 1'b1;
              state       <= IDLE;
            end else begin
              index <= next_index;
              band  <= 3'd7 - 3'(next_index >> 1);
              psel  <= (next_index[0] ^ next_index[1]) ? 3'd7 : 3'd0;
              timer <= next_index[0] ? 7'(PRESET_CYCLES) : 7'(BAND_CYCLES);
              state <= SETTLE;
            end
          end
        end

        SEARCH: begin
          if (search_brackets && (!best_found || search_distance < best_distance)) begin
            best_found    <= 1'b1;
            best_band     <= search_band;
            best_psel     <= search_psel;
            best_distance <= search_distance;
          end
          search_band <= search_band + 3'd1;
          if (search_band == 3'd7) state <= CHOSEN;
        end

        CHOSEN:
          if (!best_found) begin
            no_band <= 1'b1;
            done    <= 1'b1;
            state   <= IDLE;
          end else begin
            band  <= best_band;
            psel  <= best_psel;
            timer <= 7'(PRESET_CYCLES);
            state <= PRESET_WAIT;
          end

        PRESET_WAIT:
          if (timer != 7'd1) timer <= timer - 7'd1;
          else if (!codes_pending) begin
            if (tries < 2'(CONFIRM_TRIES)) begin
              window_start <= edges;
              timer        <= 7'(CONFIRM_WINDOW);
              state        <= CONFIRM;
            end else begin
              done  <= 1'b1;
              state <= IDLE;
            end
          end

        CONFIRM: begin
          timer <= timer - 7'd1;
          if (timer == 7'd1) begin
            window_count <= window_now;
            state        <= CHECK;
          end
        end

        CHECK: begin
          tries <= tries + 2'd1;
          if (confirm_passes) begin
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            slow_fine[band] <= moved[23:0];
            if (!moved_brackets) begin
              search_band <= '0;
              best_found  <= 1'b0;
              state       <= SEARCH;
            end else if (moved_psel == psel) begin
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              psel  <= moved_psel;
              timer <= 7'(PRESET_CYCLES);
              state <= PRESET_WAIT;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
