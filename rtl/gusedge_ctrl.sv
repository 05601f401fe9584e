// Gusedge control logic, clocked by the reference.
module gusedge_ctrl (
  input  logic       CLK,
  input  logic       DIVPRE,
  input  logic       PHOK,
  input  logic       reset,

  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  output logic       EN,
  output logic       MODE_DE,
  output logic [2:0] BAND,
  output logic [1:0] DIVM,
  output logic       DIVS,
  output logic [4:0] ICPI,
  output logic [4:0] ICPP,
  output logic       PRESET,
  output logic [2:0] PSEL,
  output logic       CKEN
);

  // RESETS
  // Asynchronous assertion, release synchronised to each clock.
  logic rst_n, divpre_rst_n;

  gusedge_sync reset_reference (.clk(CLK), .rst_n(!reset), .d(1'b1), .q(rst_n));
  gusedge_sync reset_divpre (.clk(DIVPRE), .rst_n(!reset), .d(1'b1), .q(divpre_rst_n));

  // REGISTERS
  logic [3:0] request_ratio;
  logic       request_mode_de;
  logic       icpi_write, icpp_write;
  logic [4:0] code_data;
  logic       lock, lost, reference_lost;
  logic       no_band, table_valid;
  logic       close_failed;

  gusedge_regs regs (
    .clk(CLK), .rst_n, .addr, .wdata, .we, .rdata,
    .request_ratio, .request_mode_de, .icpi_write, .icpp_write, .code_data,
    .band(BAND), .psel(PSEL), .icpi(ICPI), .icpp(ICPP),
    .lock(lock && !reference_lost), .no_band, .reference_lost, .table_valid, .close_failed
  );

  // SEQUENCER
  logic [3:0] ratio;
  logic       cal_cold, cal_step, cal_abort, cal_done;
  logic       lock_enable;
  logic       preset_sequence, cken_sequence;

  gusedge_seq seq (
    .clk(CLK), .rst_n, .request_ratio, .request_mode_de,
    .cal_done, .cal_no_band(no_band), .table_valid, .lock, .reference_lost,
    .ratio, .mode_de(MODE_DE), .cal_cold, .cal_step, .cal_abort, .lock_enable,
    .en(EN), .preset(preset_sequence), .cken(cken_sequence), .close_failed
  );

  // MODE
  gusedge_mode mode (.ratio, .valid(), .divm(DIVM), .divs(DIVS));

  // COUNTING AND CALIBRATION
  logic [9:0] edges;

  gusedge_divcount divcount (.divpre(DIVPRE), .divpre_rst_n, .clk(CLK), .rst_n, .edges);

  gusedge_cal cal (
    .clk(CLK), .rst_n, .cold(cal_cold), .step(cal_step), .abort(cal_abort),
    .ratio, .mode_de(MODE_DE), .edges, .icpi_write, .icpp_write, .code_data,
    .band(BAND), .psel(PSEL), .icpi(ICPI), .icpp(ICPP),
    .done(cal_done), .no_band, .table_valid
  );

  // LOCK AND WATCHDOG
  gusedge_lockdet lockdet (
    .clk(CLK), .rst_n, .divpre(DIVPRE), .divpre_rst_n, .enable(lock_enable), .mode_de(MODE_DE),
    .edges, .phok(PHOK), .lock, .lost, .reference_lost
  );

  // The watchdog forces the preset and closes the gate without waiting for the reference.
  assign PRESET = preset_sequence || lost;
  assign CKEN   = cken_sequence && !lost;

endmodule
