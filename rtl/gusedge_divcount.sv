// Free-running DIVPRE edge counter, read in the reference domain through Gray code.
module gusedge_divcount (
  input  logic       divpre,
  input  logic       divpre_rst_n,
  input  logic       clk,
  input  logic       rst_n,
  output logic [9:0] edges
);

  // DIVPRE DOMAIN
  // Timed at the fastest DIVPRE: band 0 at the fastest level with N = 4.
  logic [9:0] binary;
  logic [9:0] gray;

  always_ff @(posedge divpre or negedge divpre_rst_n)
    if (!divpre_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 10'd1;
      gray   <= binary ^ (binary >> 1);  // one edge behind, off the increment's path
    end

  // REFERENCE DOMAIN
  logic [9:0] gray_ref;
  logic [9:0] decoded;

  gusedge_sync #(.WIDTH(10)) sync_gray (.clk, .rst_n, .d(gray), .q(gray_ref));

  for (genvar bit_index = 0; bit_index < 10; bit_index++) begin : decode
    assign decoded[bit_index] = ^gray_ref[9:bit_index];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) edges <= '0;
    else        edges <= decoded;

endmodule
