// Sequential restoring divider, one quotient bit a cycle.
module gusedge_divide #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] numerator,
  input  logic [WIDTH-1:0] denominator,
  output logic [WIDTH-1:0] quotient,
  output logic             busy
);

  logic [WIDTH-1:0]   remainder;
  logic [WIDTH-1:0]   divisor;
  logic [$clog2(WIDTH+1)-1:0] remaining;
  logic [WIDTH:0]     trial;

  assign trial = {remainder, quotient[WIDTH-1]} - {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      remaining <= '0;
      busy      <= 1'b0;
    end else if (start) begin
      remainder <= '0;
      divisor   <= denominator;
      quotient  <= numerator;
      remaining <= WIDTH[$clog2(WIDTH+1)-1:0];
      busy      <= 1'b1;
    end else if (busy) begin
      // quotient holds the numerator's unused bits above the quotient bits found so far
      if (trial[WIDTH]) begin
        remainder <= {remainder[WIDTH-2:0], quotient[WIDTH-1]};
        quotient  <= {quotient[WIDTH-2:0], 1'b0};
      end else begin
        remainder <= trial[WIDTH-1:0];
        quotient  <= {quotient[WIDTH-2:0], 1'b1};
      end
      remaining <= remaining - 1'b1;
      busy      <= (remaining != 1);
    end

endmodule
