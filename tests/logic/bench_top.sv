// Logic bench top: gusedge_ctrl with DIVPRE pulses made from the model's edge events.
`timescale 1ps/1ps
module bench_top (
  input  logic       CLK,
  input  logic       divpre_event,   // toggles once for each DIVPRE rising edge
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

  localparam int PULSE_PS = 150;  // under half the fastest DIVPRE period

  logic DIVPRE = 1'b0;

  always @(divpre_event) begin
    DIVPRE = 1'b1;
    #PULSE_PS DIVPRE = 1'b0;
  end

  gusedge_ctrl dut (.*);

endmodule
