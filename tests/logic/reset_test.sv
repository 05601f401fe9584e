// Reset test: every output of gusedge_ctrl must be 0 or 1 after reset.
`timescale 1ps/1ps
module reset_test;

  logic       CLK = 1'b0, DIVPRE = 1'b0, PHOK = 1'b0, reset = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic       EN, MODE_DE, DIVS, PRESET, CKEN;
  logic [2:0] BAND, PSEL;
  logic [1:0] DIVM;
  logic [4:0] ICPI, ICPP;

  gusedge_ctrl dut (.*);

  int unknown_outputs = 0;

  task automatic check(input string phase);
    int previous;
    previous = unknown_outputs;
    if ($isunknown(rdata))   begin unknown_outputs++; $display("%s: rdata = %b", phase, rdata); end
    if ($isunknown(EN))      begin unknown_outputs++; $display("%s: EN = %b", phase, EN); end
    if ($isunknown(MODE_DE)) begin unknown_outputs++; $display("%s: MODE_DE = %b", phase, MODE_DE); end
    if ($isunknown(BAND))    begin unknown_outputs++; $display("%s: BAND = %b", phase, BAND); end
    if ($isunknown(DIVM))    begin unknown_outputs++; $display("%s: DIVM = %b", phase, DIVM); end
    if ($isunknown(DIVS))    begin unknown_outputs++; $display("%s: DIVS = %b", phase, DIVS); end
    if ($isunknown(ICPI))    begin unknown_outputs++; $display("%s: ICPI = %b", phase, ICPI); end
    if ($isunknown(ICPP))    begin unknown_outputs++; $display("%s: ICPP = %b", phase, ICPP); end
    if ($isunknown(PRESET))  begin unknown_outputs++; $display("%s: PRESET = %b", phase, PRESET); end
    if ($isunknown(PSEL))    begin unknown_outputs++; $display("%s: PSEL = %b", phase, PSEL); end
    if ($isunknown(CKEN))    begin unknown_outputs++; $display("%s: CKEN = %b", phase, CKEN); end
    if (unknown_outputs == previous) $display("%s: every output known", phase);
  endtask

  // reference at 250 MHz once started
  logic running = 1'b0;
  always #2000 if (running) CLK = !CLK;

  initial begin
    // RESET WITHOUT ANY CLOCK
    #100 reset = 1'b1;
    #1000 check("reset, no clock");

    // RESET WITH THE REFERENCE RUNNING
    running = 1'b1;
    #20000 check("reset, reference running");

    // RELEASE
    reset = 1'b0;
    repeat (8) @(posedge CLK);
    #500 check("released");

    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
