// Self-checking testbench for the SAR search against a behavioural comparator.
`timescale 1ns / 1ps
module sar_tb;

  logic clk = 1'b1;
  logic rst_n = 1'b1;
  logic trim = 1'b1;
  logic dec = 1'b0;
  logic [4:0] fuse = '0;
  logic [4:0] code;
  logic done;
  int target = 0;
  int failures = 0;
  int x_outputs = 0;
  bit watching = 1'b0;  // set once reset has first been asserted
  logic [4:0] fuse_values[6] = '{5'd21, 5'd10, 5'd31, 5'd0, 5'd1, 5'd16};

  sar dut (.clk, .rst_n, .trim, .dec, .fuse, .code, .done);

  // 50 kHz, high first as on the board
  always #10000 clk = ~clk;

  // COMPARATOR MODEL
  // VOUT lies above VB while the reference code is at or below the target. The decision
  // follows the strobe on CLK rising by a few ns and is taken on the next falling edge.
  always @(posedge clk) dec <= #5 (int'(code) <= target);

  // UNKNOWN OUTPUTS
  // Every CODE and DONE bit is sampled 100 ns after each clock edge once reset has been seen.
  task automatic count_unknown();
    foreach (code[i]) if ($isunknown(code[i])) x_outputs++;
    if ($isunknown(done)) x_outputs++;
  endtask

  always @(clk) if (watching) #100 count_unknown();

  task automatic check(input string what, input logic ok);
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %s: code %b done %b at %0t ns", what, code, done, $time);
    end
  endtask

  // RESET DURING CLK HIGH
  // RST_N is asserted 1 us after CLK rises and released 5 us after, so the first falling
  // edge sets the MSB, as on the board.
  task automatic apply_reset(input string what);
    @(posedge clk);
    #1000 rst_n = 1'b0;
    watching = 1'b1;
    #100 count_unknown();
    check({what, ", outputs known in reset"}, !$isunknown({code, done}));
    if (trim) check({what, ", cleared by reset"}, code == 5'd0 && done == 1'b0);
    #3900 rst_n = 1'b1;
  endtask

  // SEARCH
  // The expected code after each falling edge is worked out here bit by bit, so a swapped
  // bit order or an inverted decision shows on the edge where it first happens.
  task automatic search(input int goal);
    logic [4:0] kept;
    logic [4:0] expected;
    string what;
    target = goal;
    trim = 1'b1;
    apply_reset($sformatf("target %0d", goal));
    check($sformatf("target %0d, idle before the first edge", goal), code == 5'd0 && done == 1'b0);

    @(negedge clk);
    #100 check($sformatf("target %0d, MSB on the first edge", goal), code == 5'b10000 && done == 1'b0);

    kept = '0;
    for (int b = 4; b >= 0; b--) begin
      if (int'(kept | (5'd1 << b)) <= goal) kept = kept | (5'd1 << b);
      expected = (b > 0) ? kept | (5'd1 << (b - 1)) : kept;
      @(negedge clk);
      what = $sformatf("target %0d, decision on bit %0d", goal, b);
      #100 check(what, code == expected && done == (b == 0));
    end

    check($sformatf("target %0d, result", goal), code == goal[4:0]);
    repeat (3) @(negedge clk);
    #100 check($sformatf("target %0d, held after DONE", goal), code == goal[4:0] && done == 1'b1);
  endtask

  initial begin
    // POWER-UP RESET
    // Outputs are unknown until RST_N is first asserted.
    trim = 1'b1;
    apply_reset("power-up");

    // EVERY TARGET
    for (int goal = 0; goal < 32; goal++) search(goal);

    // RESET IN MID-SEARCH
    target = 21;
    apply_reset("mid-search start");
    repeat (3) @(negedge clk);
    #100 check("mid-search, two decisions taken", code == 5'b10100 && done == 1'b0);
    search(9);

    // FUSE PATH
    // With TRIM low the search stays idle, DONE stays low and FUSE reaches CODE at once.
    trim = 1'b0;
    fuse = 5'd0;
    target = 31;
    apply_reset("fuse");
    foreach (fuse_values[i]) begin
      fuse = fuse_values[i];
      #100 check($sformatf("fuse %0d drives code", fuse), code == fuse && done == 1'b0);
      repeat (2) @(negedge clk);
      #100 check($sformatf("fuse %0d held, search idle", fuse), code == fuse && done == 1'b0);
    end

    // TRIM RAISED AFTER RESET
    // The search starts on the first falling edge after TRIM rises and ignores FUSE.
    fuse = 5'd5;
    target = 13;
    @(posedge clk);
    #2000 trim = 1'b1;
    #100 check("trim raised, search register shown", code == 5'd0 && done == 1'b0);
    repeat (6) @(negedge clk);
    #100 check("trim raised, result", code == 5'd13 && done == 1'b1);
    trim = 1'b0;
    #100 check("trim lowered, fuse shown again", code == 5'd5);

    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish(0);
  end

endmodule
