// Divider and mode codes of the five ratios.
module gusedge_mode (
  input  logic [3:0] ratio,
  output logic       valid,
  output logic [1:0] divm,   // M - 2
  output logic       divs
);

  // N = 2M + S, from the shared ratio table
  always_comb begin
    valid = 1'b1;
    divm  = 2'd2;
    divs  = 1'b0;
    case (ratio)
      4'd4: begin divm = 2'd0; divs = 1'b0; end
      4'd5: begin divm = 2'd0; divs = 1'b1; end
      4'd6: begin divm = 2'd1; divs = 1'b0; end
      4'd7: begin divm = 2'd1; divs = 1'b1; end
      4'd8: begin divm = 2'd2; divs = 1'b0; end
      default: valid = 1'b0;
    endcase
  end

endmodule
