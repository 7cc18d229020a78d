// Self-checking testbench for the SAR search against a reference model and a behavioural comparator.
`timescale 1ns / 1ps
module sar_tb;

  localparam int HalfPeriod = 10000;  // 50 kHz
  localparam int SyncEdges = 2;       // falling edges before the search sees RST_N or TRIM
  localparam int MaxEdges = 12;       // a search ends within this many edges of its last disturbance
  localparam int ArrayNs = 10;        // CODE settles this long after CLK falls, as flow/sar.sdc asks
  localparam int SettleNs = 100;      // outputs are compared once the inputs have been still this long
  localparam int ShownFailures = 50;

  logic clk = 1'b1;
  bit clock_running = 1'b1;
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
  int cases = 0;
  int seed = 7;
  bit watching = 1'b0;  // set once reset has first been asserted
  logic [4:0] fuse_values[6] = '{5'd21, 5'd10, 5'd31, 5'd0, 5'd1, 5'd16};
  int pulse_starts[5] = '{100, 5000, 9999, 10001, 15000};  // ns after CLK rises
  int pulse_widths[4] = '{2, 500, 9000, 19900};            // ns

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

  // DESIGN
  // The gate netlist that rtl/sar.tcl writes keeps the pad names and the rails.
`ifdef SAR_PAD_NAMES
  wire vddd = 1'b1;
  wire vss = 1'b0;
  sar dut (.CLK(clk), .RST_N(rst_n), .TRIM(trim), .DEC(dec),
           .FUSE0(fuse[0]), .FUSE1(fuse[1]), .FUSE2(fuse[2]), .FUSE3(fuse[3]), .FUSE4(fuse[4]),
           .CODE0(code[0]), .CODE1(code[1]), .CODE2(code[2]), .CODE3(code[3]), .CODE4(code[4]),
           .DONE(done), .VDDD(vddd), .VSS(vss));
`else
  sar dut (.clk, .rst_n, .trim, .dec, .fuse, .code, .done);
`endif

  // CLOCK
  // High first, as on the board. The clock keeps a fixed 10 us grid and skips its edges while
  // it is stopped, so a stop lasts whole half periods.
  initial forever begin
    #HalfPeriod;
    if (clock_running) clk = ~clk;
  end

  task automatic fail(input string message);
    failures++;
    if (failures <= ShownFailures) $display("FAIL %s at %0.3f us", message, $realtime / 1000.0);
  endtask

  task automatic check(input string what, input logic ok);
    if (ok !== 1'b1) fail($sformatf("%s: code %b done %b", what, code, done));
  endtask

  // COMPARATOR MODEL
  // phi2 holds the array's code from ArrayNs after CLK falls until CLK rises, and the strobe on
  // CLK rising decides on that code: VOUT lies above VB while it is at or below the target. A
  // code that moves inside the window leaves the decision unknown, so a late CODE shows as a
  // wrong or unknown result. The decision follows the strobe by a few ns and is taken on the
  // next falling edge.
  logic [4:0] held = 'x;
  bit phi2 = 1'b0;
  bit held_steady = 1'b0;

  always @(negedge clk) begin
    #ArrayNs;
    if (clk === 1'b0) begin
      held = code;
      held_steady = !$isunknown(code);
      phi2 = 1'b1;
    end
  end

  always @(code) if (phi2 && code !== held) held_steady = 1'b0;

  always @(posedge clk) begin
    dec <= #5 held_steady ? (int'(held) <= target) : 1'bx;
    phi2 = 1'b0;
  end

  // REFERENCE MODEL
  // The search as the README states it: a count of falling edges since the synchronised TRIM
  // rose, the MSB set on the first of them and one decision on each of the next five.
  logic [1:0] model_sync = 'x;
  int model_edges = 0;
  logic [4:0] model_result = 'x;
  wire model_trim = model_sync[1];
  wire [4:0] model_code = model_trim ? model_result : fuse;
  wire model_done = model_trim && model_edges > 5;

  always @(negedge clk or negedge rst_n) begin
    int position;
    if (!rst_n) begin
      model_sync = '0;
      model_edges = 0;
      model_result = '0;
    end else begin
      if (!model_trim) begin
        model_edges = 0;
        model_result = '0;
      end else if (model_edges <= 5) begin
        model_edges++;
        position = 6 - model_edges;
        if (model_edges == 1) model_result = 5'b10000;
        else begin
          model_result[position] = model_result[position] & dec;
          if (position > 0) model_result[position - 1] = 1'b1;
        end
      end
      model_sync = {model_sync[0], trim};
    end
  end

  // LOCKSTEP CHECK
  // CODE and DONE are compared with the model once every input and output has been still for
  // SettleNs. A change at the very instant of a falling edge may be read either way, so such a
  // case clears lockstep until the next reset.
  bit lockstep = 1'b0;
  realtime last_change = 0;

  always @(clk or rst_n or trim or fuse or code or done) last_change = $realtime;

  initial forever begin
    @(clk or rst_n or trim or fuse or code or done);
    do #SettleNs; while ($realtime - last_change < SettleNs);
    if (lockstep && (code !== model_code || done !== model_done))
      fail($sformatf("lockstep: code %b done %b, model %b %b", code, done, model_code, model_done));
  end

  // UNKNOWN OUTPUTS AND DONE ON A WRONG CODE
  // CODE and DONE change only on falling edges, with RST_N and with FUSE, so they are sampled
  // 100 ns after each clock edge once reset has been seen.
  task automatic count_unknown();
    foreach (code[i]) if ($isunknown(code[i])) x_outputs++;
    if ($isunknown(done)) x_outputs++;
  endtask

  always @(clk) if (watching) #100 count_unknown();

  always @(negedge clk) begin
    #100;
    if (answer >= 0 && done === 1'b1 && code !== answer[4:0]) begin
      wrong_done++;
      fail($sformatf("DONE high on code %0d, answer %0d", code, answer));
    end
  end

  // RESET DURING CLK HIGH
  // RST_N is asserted 1 us after CLK rises and released 5 us after, as on the board.
  task automatic apply_reset(input string what);
    @(posedge clk);
    #1000 rst_n = 1'b0;
    watching = 1'b1;
    lockstep = 1'b1;
    #100 count_unknown();
    check({what, ", outputs known in reset"}, !$isunknown({code, done}));
    check({what, ", DONE low in reset"}, done == 1'b0);
    #3900 rst_n = 1'b1;
  endtask

  // Starts a case from reset with FUSE far from the answer, so that a decision taken from a
  // period integrated with it would steer the search away.
  task automatic begin_case(input string what, input int goal, input bit trim_level);
    cases++;
    answer = -1;
    target = goal;
    fuse = ~goal[4:0];
    trim = trim_level;
    apply_reset(what);
    answer = goal;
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
    begin_case($sformatf("target %0d", goal), goal, 1'b1);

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
  // CLK-high half after a decision.
  task automatic interrupted(input disturbance_t kind, input int goal, input int decision, input bit high_half);
    string what = $sformatf("%s after decision %0d in the CLK-%s half, answer %0d", name_of(kind),
                            decision, high_half ? "high" : "low", goal);
    begin_case(what, goal, 1'b1);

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
    begin_case(what, goal, kind != TrimRise);

    if (kind == TrimFall) repeat (SyncEdges + 3) @(negedge clk);
    if (kind == ResetRelease) begin
      @(posedge clk);
      #1000 rst_n = 1'b0;
    end
    @(posedge clk);
    #(HalfPeriod + offset_ps / 1000.0);
    if (offset_ps == 0) lockstep = 1'b0;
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

  // FUSE CHANGES
  // FUSE moves twice in every CLK half of a search, and CODE must keep to the search. Once
  // the synchroniser has passed TRIM's fall, CODE follows FUSE at once.
  task automatic fuse_moving(input int goal);
    string what = $sformatf("FUSE moving, answer %0d", goal);
    logic [4:0] shown;
    begin_case(what, goal, 1'b1);

    repeat (SyncEdges) @(negedge clk);
    repeat (2 * (MaxEdges - SyncEdges)) begin
      for (int step = 0; step < 2; step++) begin
        #(HalfPeriod / 3);
        shown = code;
        fuse = $random(seed);
        #100 check({what, ", CODE kept during the search"}, code === shown);
      end
      @(clk);
    end
    check({what, ", answer"}, code == goal[4:0] && done == 1'b1);

    @(posedge clk);
    #3000 trim = 1'b0;
    repeat (SyncEdges) @(negedge clk);
    repeat (4) begin
      for (int step = 0; step < 2; step++) begin
        #(HalfPeriod / 3);
        fuse = $random(seed);
        #100 check({what, ", CODE follows FUSE after TRIM falls"}, code === fuse && done === 1'b0);
      end
      @(clk);
    end
  endtask

  // SHORT TRIM PULSES
  // A low pulse during a search, or a high pulse while TRIM is low, shorter than one period.
  // A pulse that spans a falling edge restarts the search, or shows the idle search for a
  // period, while one between two edges is missed. The lockstep check holds every edge to the
  // model, and the search must end on the answer either way.
  task automatic trim_pulse(input bit level, input int goal, input int after_edges, input int start_ns, input int width_ns);
    string what = $sformatf("TRIM %s pulse of %0d ns, %0d ns after CLK rises, %0d edges into the case, answer %0d",
                            level ? "high" : "low", width_ns, start_ns, after_edges, goal);
    begin_case(what, goal, !level);

    repeat (after_edges) @(negedge clk);
    @(posedge clk);
    #start_ns trim = level;
    #width_ns trim = !level;

    repeat (SyncEdges + 8) @(negedge clk);
    if (level) begin
      #100 check({what, ", FUSE shown and DONE low after the pulse"}, code == fuse && done == 1'b0);
      trim = 1'b1;
      repeat (SyncEdges + 6) @(negedge clk);
    end
    #100 check({what, ", answer"}, code == goal[4:0] && done == 1'b1);
  endtask

  // CLOCK STOPS
  // The clock is held high or low for four periods, in the synchroniser, after a decision or
  // after DONE, and then restarted. Every edge counts once, so the search ends on the answer,
  // and CODE keeps still while the clock is stopped.
  task automatic clock_stop(input bit level, input int goal, input int after_edges);
    string what = $sformatf("clock stopped %s after %0d edges, answer %0d", level ? "high" : "low",
                            after_edges, goal);
    logic [4:0] shown;
    begin_case(what, goal, 1'b1);

    repeat (after_edges) @(negedge clk);
    if (level) @(posedge clk);
    else @(negedge clk);
    #1000 clock_running = 1'b0;
    shown = code;
    repeat (6) #HalfPeriod check({what, ", CODE still while stopped"}, code === shown && clk === level);
    #HalfPeriod clock_running = 1'b1;

    expect_answer(what, goal);
    repeat (2) @(negedge clk);
    #100 check({what, ", held after DONE"}, code == goal[4:0] && done == 1'b1);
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

    // FUSE DURING AND AFTER A SEARCH
    foreach (fuse_values[i]) fuse_moving(fuse_values[i]);

    // SHORT TRIM PULSES AT SEVERAL PHASES
    // Starts just after CLK rises, mid-high, either side of the falling edge and mid-low,
    // during the synchroniser, mid-search and after DONE.
    foreach (pulse_starts[s])
      foreach (pulse_widths[w]) begin
        trim_pulse(1'b0, (s + w) % 2 ? 16 : 5, 0, pulse_starts[s], pulse_widths[w]);
        trim_pulse(1'b0, (s + w) % 2 ? 5 : 16, SyncEdges + 3, pulse_starts[s], pulse_widths[w]);
        trim_pulse(1'b0, 21, SyncEdges + 7, pulse_starts[s], pulse_widths[w]);
        trim_pulse(1'b1, 10, 2, pulse_starts[s], pulse_widths[w]);
      end

    // CLOCK STOPPED IN EACH PHASE
    for (int level = 0; level < 2; level++)
      foreach (fuse_values[i]) begin
        clock_stop(level[0], fuse_values[i], 0);
        clock_stop(level[0], fuse_values[i], 1);
        clock_stop(level[0], fuse_values[i], SyncEdges + 2);
        clock_stop(level[0], fuse_values[i], SyncEdges + 5);
        clock_stop(level[0], fuse_values[i], SyncEdges + 7);
      end
    answer = -1;

    // FUSE PATH
    // With TRIM low the search stays idle, DONE stays low and FUSE reaches CODE once the
    // synchroniser has seen TRIM fall.
    cases++;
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
    cases++;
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

    #(2 * SettleNs);
    $display("cases = %0d", cases);
    $display("wrong_done = %0d", wrong_done);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish(0);
  end

endmodule
