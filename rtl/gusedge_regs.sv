// Register block: request, divider and pump codes, status.
module gusedge_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  output logic [3:0] request_ratio,
  output logic       request_mode_de,
  output logic       icpi_write,
  output logic       icpp_write,
  output logic [4:0] code_data,

  input  logic [2:0] band,
  input  logic [2:0] psel,
  input  logic [4:0] icpi,
  input  logic [4:0] icpp,
  input  logic       lock,
  input  logic       no_band,
  input  logic       reference_lost,
  input  logic       table_valid,
  input  logic       close_failed
);

  // ADDRESSES
  localparam logic [3:0] REQUEST = 4'h0;
  localparam logic [3:0] DIVIDER = 4'h1;
  localparam logic [3:0] ICPI    = 4'h2;
  localparam logic [3:0] ICPP    = 4'h3;
  localparam logic [3:0] BAND    = 4'h4;
  localparam logic [3:0] STATUS  = 4'h5;

  logic       refused;
  logic       write_ratio_valid;
  logic [1:0] request_divm;
  logic       request_divs;
  logic       divider_ratio_valid;
  logic [3:0] divider_ratio;

  gusedge_mode ratio_check (.ratio(wdata[3:0]), .valid(write_ratio_valid), .divm(), .divs());
  gusedge_mode request_codes (.ratio(request_ratio), .valid(), .divm(request_divm), .divs(request_divs));

  // DIVM = 3 and M = 4 with S = 1 (N = 9) are refused here
  assign divider_ratio = {1'b0, wdata[1:0], 1'b0} + 4'd4 + {3'd0, wdata[2]};
  gusedge_mode divider_check (.ratio(divider_ratio), .valid(divider_ratio_valid), .divm(), .divs());

  // WRITES
  assign code_data  = wdata[4:0];
  assign icpi_write = we && addr == ICPI && wdata[4:0] != 5'd0 && wdata[7:5] == 3'd0;
  assign icpp_write = we && addr == ICPP && wdata[4:0] != 5'd0 && wdata[7:5] == 3'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request_ratio   <= 4'd8;
      request_mode_de <= 1'b1;
      refused         <= 1'b0;
    end else if (we) begin
      case (addr)
        REQUEST:
          if (write_ratio_valid && wdata[7:5] == 3'd0) begin
            request_ratio   <= wdata[3:0];
            request_mode_de <= wdata[4];
          end else refused <= 1'b1;
        DIVIDER:
          if (divider_ratio_valid && wdata[7:3] == 5'd0) request_ratio <= divider_ratio;
          else refused <= 1'b1;
        ICPI, ICPP:
          if (wdata[4:0] == 5'd0 || wdata[7:5] != 3'd0) refused <= 1'b1;
        STATUS:
          if (wdata[4]) refused <= 1'b0;
        default: ;
      endcase
    end

  // READS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else
      case (addr)
        REQUEST: rdata <= {3'd0, request_mode_de, request_ratio};
        DIVIDER: rdata <= {5'd0, request_divs, request_divm};
        ICPI:    rdata <= {3'd0, icpi};
        ICPP:    rdata <= {3'd0, icpp};
        BAND:    rdata <= {1'b0, psel, 1'b0, band};
        STATUS:  rdata <= {2'd0, close_failed, refused, table_valid, reference_lost, no_band, lock};
        default: rdata <= '0;
      endcase

endmodule
