// Start-up and request sequencer.
module gusedge_seq
  import gusedge_constants::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] request_ratio,
  input  logic       request_mode_de,
  input  logic       cal_done,
  input  logic       cal_no_band,
  input  logic       table_valid,
  input  logic       lock,
  input  logic       reference_lost,

  output logic [3:0] ratio,            // in force
  output logic       mode_de,
  output logic       cal_cold,
  output logic       cal_step,
  output logic       cal_abort,
  output logic       lock_enable,
  output logic       en,
  output logic       preset,
  output logic       cken,
  output logic       close_failed
);

  typedef enum logic [3:0] {OFF, BIAS, COLD, STEP, CLOSE, LOCKED, NO_BAND, LOST, CHANGE, GAVE_UP} state_t;

  localparam int FAILURE_BITS = $clog2(CLOSE_FAILURES + 1);

  state_t      state;
  logic [9:0]  timer;
  logic [FAILURE_BITS-1:0] failures;  // closes timed out in a row
  logic        new_ratio;
  logic        new_mode;

  assign new_ratio = request_ratio != ratio;
  assign new_mode  = request_mode_de != mode_de;

  // OUTPUTS
  // CKEN opens in lock only; PRESET holds VCTRL whenever the loop is open.
  assign en           = state != OFF;
  assign preset       = state != CLOSE && state != LOCKED;
  assign cken         = state == LOCKED;
  assign lock_enable  = state == CLOSE || state == LOCKED;
  assign cal_abort    = state == LOST;
  assign close_failed = state == GAVE_UP;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= OFF;
      timer    <= '0;
      failures <= '0;
      ratio    <= 4'd8;
      mode_de  <= 1'b1;
      cal_cold <= 1'b0;
      cal_step <= 1'b0;
    end else begin
      cal_cold <= 1'b0;
      cal_step <= 1'b0;
      // a sequencer that has given up stays so until a request or reset
      if (reference_lost && state != OFF && state != BIAS && state != GAVE_UP) state <= LOST;
      else
        case (state)
          OFF: begin
            timer <= 10'(BIAS_CYCLES);
            state <= BIAS;
          end

          // a request written while the bias starts is the first one calibrated
          BIAS: begin
            timer <= timer - 10'd1;
            if (timer == 10'd1) begin
              ratio    <= request_ratio;
              mode_de  <= request_mode_de;
              cal_cold <= 1'b1;
              state    <= COLD;
            end
          end

          COLD, STEP:
            if (cal_done) begin
              if (state == COLD) begin
                cal_step <= 1'b1;
                state    <= STEP;
              end else if (cal_no_band) state <= NO_BAND;
              else begin
                timer <= 10'(LOCK_TIMEOUT);
                state <= CLOSE;
              end
            end

          CLOSE, LOCKED, NO_BAND, GAVE_UP:
            // the gate closes and the preset holds one cycle before the divider or mode moves
            if (new_mode || new_ratio) begin
              failures <= '0;
              state    <= CHANGE;
            end else if (state == CLOSE) begin
              timer <= timer - 10'd1;
              if (lock) begin
                failures <= '0;
                state    <= LOCKED;
              end else if (timer == 10'd1) begin
                if (failures == FAILURE_BITS'(CLOSE_FAILURES - 1)) state <= GAVE_UP;
                else begin
                  failures <= failures + 1'b1;
                  cal_step <= 1'b1;
                  state    <= STEP;
                end
              end
            end else if (state == LOCKED && !lock) begin
              // a loss of lock presets and confirms again
              cal_step <= 1'b1;
              state    <= STEP;
            end

          CHANGE: begin
            ratio   <= request_ratio;
            mode_de <= request_mode_de;
            if (new_mode || !table_valid) begin
              cal_cold <= 1'b1;
              state    <= COLD;
            end else begin
              cal_step <= 1'b1;
              state    <= STEP;
            end
          end

          LOST:
            // the lost flag clears once the reference has run again
            if (!reference_lost) state <= CHANGE;

          default: state <= OFF;
        endcase
    end

endmodule
