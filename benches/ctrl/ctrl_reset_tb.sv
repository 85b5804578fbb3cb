// Corner bank and mode control reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'bx;
  logic [5:0] code_in = 6'bx;
  logic [5:0] biquad_code_in = 6'bx;
  logic biquad_enable_in = 1'bx;
  logic ready;
  logic [5:0] code;
  logic [5:0] biquad_code;
  logic biquad_enable;
  int unknowns = 0;

  ctrl dut (.clk(clk), .rst_n(rst_n), .code_in(code_in), .biquad_code_in(biquad_code_in),
            .biquad_enable_in(biquad_enable_in), .load(load), .ready(ready), .code(code),
            .biquad_code(biquad_code), .biquad_enable(biquad_enable));

  always #5 clk = ~clk;

  // count output bits that are x or z
  task automatic count_unknowns(input string when);
    logic [13:0] outputs;
    int found;
    outputs = {ready, code, biquad_code, biquad_enable};
    found = 0;
    foreach (outputs[bit_index])
      found += $isunknown(outputs[bit_index]);
    $display("ctrl_reset_tb: %s: ready %b, code %b, biquad code %b, biquad enable %b, %0d unknown", when, ready,
             code, biquad_code, biquad_enable, found);
    unknowns += found;
  endtask

  initial begin
    // assert reset before the first edge, with the SoC's inputs unknown
    #2 rst_n = 1'b0;
    #1 count_unknowns("reset asserted, no clock edge yet");
    repeat (3) @(posedge clk);
    #1 count_unknowns("three edges in reset");

    // release with load low and the other inputs still unknown
    load = 1'b0;
    #3 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 count_unknowns("four edges after release");

    $display("reset_unknowns = %0d", unknowns);
    $display("ctrl_reset_tb: done");
    $finish;
  end
endmodule
