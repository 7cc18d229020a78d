// Self-checking testbench for the SAR search against a behavioural comparator.
`timescale 1ns / 1ps
module sar_tb;

  localparam int HalfPeriod = 10000;  // 50 kHz
  localparam int SyncEdges = 2;       // falling edges before the search sees RST_N or TRIM
  localparam int MaxEdges = 12;       // a search ends within this many edges of its last disturbance

  logic clk = 1'b1;
  logic rst_n = 1'b1;
  logic trim = 1'b1;
  logic dec = 1'b0;
  logic [4:0] fuse = '0;
  logic [4:0] code;
  logic done;
  int target = 0;
  int answer = -1;  // code that DONE may show, -1 while no search is judged
  int failures = 0;
  int x_outputs = 0;
  int wrong_done = 0;
  bit watching = 1'b0;  // set once reset has first been asserted
  logic [4:0] fuse_values[6] = '{5'd21, 5'd10, 5'd31, 5'd0, 5'd1, 5'd16};

  typedef enum {TrimDrop, ResetPulse, TrimRise, TrimFall, ResetRelease} disturbance_t;

  function automatic string name_of(input disturbance_t kind);
    case (kind)
      TrimDrop: return "TRIM drop";
      ResetPulse: return "RST_N pulse";
      TrimRise: return "TRIM rise";
      TrimFall: return "TRIM fall";
      default: return "RST_N release";
    endcase
  endfunction

  sar dut (.clk, .rst_n, .trim, .dec, .fuse, .code, .done);

  // high first, as on the board
  always #HalfPeriod clk = ~clk;

  // COMPARATOR MODEL
  // VOUT lies above VB while the code on the array is at or below the target. The decision
  // follows the strobe on CLK rising by a few ns and is taken on the next falling edge, so a
  // period integrated with the FUSE code gives a decision about the FUSE code.
  always @(posedge clk) dec <= #5 (int'(code) <= target);

  // UNKNOWN OUTPUTS AND DONE ON A WRONG CODE
  // CODE and DONE change only on falling edges and when RST_N is asserted, so they are sampled
  // 100 ns after each edge once reset has been seen.
  task automatic count_unknown();
    foreach (code[i]) if ($isunknown(code[i])) x_outputs++;
    if ($isunknown(done)) x_outputs++;
  endtask

  always @(clk) if (watching) #100 count_unknown();

  always @(negedge clk) begin
    #100;
    if (answer >= 0 && done === 1'b1 && code !== answer[4:0]) begin
      wrong_done++;
      failures++;
      $display("FAIL DONE high on code %0d, answer %0d, at %0d ns", code, answer, $time);
    end
  end

  task automatic check(input string what, input logic ok);
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %s: code %b done %b at %0d ns", what, code, done, $time);
    end
  endtask

  // RESET DURING CLK HIGH
  // RST_N is asserted 1 us after CLK rises and released 5 us after, as on the board.
  task automatic apply_reset(input string what);
    @(posedge clk);
    #1000 rst_n = 1'b0;
    watching = 1'b1;
    #100 count_unknown();
    check({what, ", outputs known in reset"}, !$isunknown({code, done}));
    check({what, ", DONE low in reset"}, done == 1'b0);
    #3900 rst_n = 1'b1;
  endtask

  // Waits for DONE, at most MaxEdges falling edges, and checks the code that it shows.
  task automatic expect_answer(input string what, input int goal);
    int edges = 0;
    while (done !== 1'b1 && edges < MaxEdges) begin
      @(negedge clk);
      #100 edges++;
    end
    check({what, ", DONE within the edge limit"}, done === 1'b1);
    check({what, ", answer"}, code == goal[4:0]);
  endtask

  // UNINTERRUPTED SEARCH
  // The expected code after each falling edge is worked out here bit by bit, so a swapped
  // bit order or an inverted decision shows on the edge where it first happens.
  task automatic search(input int goal);
    logic [4:0] kept;
    logic [4:0] expected;
    string what;
    answer = -1;
    target = goal;
    fuse = ~goal[4:0];
    trim = 1'b1;
    apply_reset($sformatf("target %0d", goal));
    answer = goal;

    repeat (SyncEdges) begin
      @(negedge clk);
      #100 check($sformatf("target %0d, synchroniser edge", goal), done == 1'b0 && (code == 5'd0 || code == fuse));
    end
    check($sformatf("target %0d, idle before the MSB", goal), code == 5'd0 && done == 1'b0);

    @(negedge clk);
    #100 check($sformatf("target %0d, MSB", goal), code == 5'b10000 && done == 1'b0);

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

  // INTERRUPTED SEARCH
  // TRIM is dropped for one period, or RST_N pulsed for 2 us, starting 1 us into the CLK-low or
  // CLK-high half after a decision. FUSE holds a code far from the answer, so a decision taken
  // from a period integrated with it would steer the search away.
  task automatic interrupted(input disturbance_t kind, input int goal, input int decision, input bit high_half);
    string what = $sformatf("%s after decision %0d in the CLK-%s half, answer %0d", name_of(kind),
                            decision, high_half ? "high" : "low", goal);
    answer = -1;
    target = goal;
    fuse = ~goal[4:0];
    trim = 1'b1;
    apply_reset(what);
    answer = goal;

    repeat (SyncEdges + 1 + decision) @(negedge clk);
    #((high_half ? HalfPeriod : 0) + 1000);
    if (kind == TrimDrop) begin
      trim = 1'b0;
      #(2 * HalfPeriod) trim = 1'b1;
    end else begin
      rst_n = 1'b0;
      #2000 rst_n = 1'b1;
    end

    // The search starts again from the MSB, never from the register that was interrupted.
    repeat (SyncEdges) @(negedge clk);
    #100 check({what, ", idle after the synchroniser"}, code == 5'd0 && done == 1'b0);
    @(negedge clk);
    #100 check({what, ", restarted from the MSB"}, code == 5'b10000 && done == 1'b0);
    expect_answer(what, goal);
  endtask

  // CHANGES AT A FALLING EDGE
  // TRIM rising, TRIM falling for one period, and RST_N released 1 ps before, at, and 1 ps
  // after a falling edge. Either reading of the change is legal; the search must still end
  // on the answer.
  task automatic at_edge(input disturbance_t kind, input int goal, input int offset_ps);
    string what = $sformatf("%s %0d ps from a falling edge, answer %0d", name_of(kind), offset_ps, goal);
    answer = -1;
    target = goal;
    fuse = ~goal[4:0];
    trim = (kind != TrimRise);
    apply_reset(what);
    answer = goal;

    if (kind == TrimFall) repeat (SyncEdges + 3) @(negedge clk);
    if (kind == ResetRelease) begin
      @(posedge clk);
      #1000 rst_n = 1'b0;
    end
    @(posedge clk);
    #(HalfPeriod + offset_ps / 1000.0);
    case (kind)
      TrimRise: trim = 1'b1;
      TrimFall: begin
        trim = 1'b0;
        #(2 * HalfPeriod) trim = 1'b1;
      end
      default: rst_n = 1'b1;
    endcase
    expect_answer(what, goal);
  endtask

  initial begin
    // POWER-UP RESET
    // Outputs are unknown until RST_N is first asserted.
    trim = 1'b1;
    apply_reset("power-up");

    // EVERY TARGET
    for (int goal = 0; goal < 32; goal++) search(goal);

    // INTERRUPTIONS AT EACH DECISION
    for (int decision = 1; decision <= 5; decision++)
      for (int half = 0; half < 2; half++) begin
        interrupted(TrimDrop, 16, decision, half[0]);
        interrupted(TrimDrop, 5, decision, half[0]);
        interrupted(ResetPulse, 16, decision, half[0]);
        interrupted(ResetPulse, 5, decision, half[0]);
      end

    // CHANGES AT THE EDGE
    for (int offset = -1; offset <= 1; offset++) begin
      at_edge(TrimRise, 16, offset);
      at_edge(TrimRise, 5, offset);
      at_edge(TrimFall, 16, offset);
      at_edge(TrimFall, 5, offset);
      at_edge(ResetRelease, 16, offset);
      at_edge(ResetRelease, 5, offset);
    end
    answer = -1;

    // FUSE PATH
    // With TRIM low the search stays idle, DONE stays low and FUSE reaches CODE once the
    // synchroniser has seen TRIM fall.
    trim = 1'b0;
    fuse = 5'd0;
    target = 31;
    repeat (SyncEdges) @(negedge clk);
    #100 check("TRIM lowered, DONE falls", done == 1'b0);
    foreach (fuse_values[i]) begin
      fuse = fuse_values[i];
      #100 check($sformatf("fuse %0d drives code", fuse), code == fuse && done == 1'b0);
      repeat (2) @(negedge clk);
      #100 check($sformatf("fuse %0d held, search idle", fuse), code == fuse && done == 1'b0);
    end
    apply_reset("fuse");
    #100 check("fuse through reset", code == fuse && done == 1'b0);

    // TRIM RAISED AFTER RESET
    // The search starts on the third falling edge after TRIM rises and ignores FUSE.
    fuse = 5'd5;
    target = 13;
    answer = 13;
    @(posedge clk);
    #2000 trim = 1'b1;
    #100 check("TRIM raised, FUSE shown until synchronised", code == 5'd5 && done == 1'b0);
    repeat (SyncEdges + 6) @(negedge clk);
    #100 check("TRIM raised, result", code == 5'd13 && done == 1'b1);
    answer = -1;
    trim = 1'b0;
    #100 check("TRIM lowered, result held until synchronised", code == 5'd13 && done == 1'b1);
    repeat (SyncEdges) @(negedge clk);
    #100 check("TRIM lowered, FUSE shown again and DONE low", code == 5'd5 && done == 1'b0);

    $display("wrong_done = %0d", wrong_done);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish(0);
  end

endmodule
