// Corner bank control reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'bx;
  logic [5:0] code_in = 6'bx;
  logic ready;
  logic [5:0] code;
  int unknowns = 0;

  ctrl dut (.clk(clk), .rst_n(rst_n), .code_in(code_in), .load(load), .ready(ready), .code(code));

  always #5 clk = ~clk;

  // count output bits that are x or z
  task automatic count_unknowns(input string when);
    int found;
    found = 0;
    foreach (code[bit_index])
      found += $isunknown(code[bit_index]);
    found += $isunknown(ready);
    $display("ctrl_reset_tb: %s: ready %b, code %b, %0d unknown", when, ready, code, found);
    unknowns += found;
  endtask

  initial begin
    // assert reset before the first edge, with the SoC's inputs unknown
    #2 rst_n = 1'b0;
    #1 count_unknowns("reset asserted, no clock edge yet");
    repeat (3) @(posedge clk);
    #1 count_unknowns("three edges in reset");

    // release with load low and code_in still unknown
    load = 1'b0;
    #3 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 count_unknowns("four edges after release");

    $display("reset_unknowns = %0d", unknowns);
    $display("ctrl_reset_tb: done");
    $finish;
  end
endmodule
