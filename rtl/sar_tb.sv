// Self-checking testbench for the SAR search against a behavioural comparator.
`timescale 1ns / 1ps
module sar_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic trim = 1'b0;
  logic dec = 1'b0;
  logic [4:0] fuse = '0;
  logic [4:0] code;
  logic done;
  int targets[] = '{0, 31, 19, 8, 26, 1, 30};
  int passed = 0;
  int failed = 0;

  sar dut (.clk, .rst_n, .trim, .dec, .fuse, .code, .done);

  // 50 kHz
  always #10000 clk = ~clk;

  // COMPARATOR
  // VOUT is above VB while the code is at or below the target, decided on the rising edge.
  int target;
  always @(posedge clk) dec <= (code <= target);

  task automatic check(input string what, input logic ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: code %0d done %b", what, code, done);
    end
  endtask

  task automatic search(input int goal);
    target = goal;
    trim = 1'b1;
    #1000 rst_n = 1'b0;
    #1000 check($sformatf("outputs known in reset, target %0d", goal), (^{code, done}) !== 1'bx);
    check($sformatf("reset state, target %0d", goal), code == 0 && done == 0);
    @(posedge clk);
    #1000 rst_n = 1'b1;
    repeat (5) @(negedge clk);
    #100 check($sformatf("not done after 5 edges, target %0d", goal), done == 0);
    @(negedge clk);
    #100 check($sformatf("result and done, target %0d", goal), code == goal && done == 1);
    repeat (3) @(negedge clk);
    #100 check($sformatf("held, target %0d", goal), code == goal && done == 1);
  endtask

  initial begin
    foreach (targets[i]) search(targets[i]);

    // FUSE PATH
    trim = 1'b0;
    fuse = 5'd21;
    #100 check("fuse drives code", code == 5'd21 && done == 1);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
