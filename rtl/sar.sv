// Five-decision successive-approximation search for the reference array code.
module sar (input logic clk, input logic rst_n, input logic trim, input logic dec, input logic [4:0] fuse, output logic [4:0] code, output logic done);

  logic [1:0] trim_sync;   // TRIM, two stages
  logic       trim_on;     // synchronised TRIM
  logic [4:0] result;      // search register
  logic [4:0] probe;       // one-hot bit under test, zero while idle
  logic       finished;

  // SYNCHRONISER
  // TRIM comes from the tester with no relation to CLK, so it passes two flip-flops on the
  // falling edge and every search flip-flop sees one settled level at each edge. RST_N clears
  // the synchroniser too, so its release also reaches the search two edges late, and the
  // search flip-flops are idle whenever RST_N is released.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) trim_sync <= '0;
    else        trim_sync <= {trim_sync[0], trim};
  end

  assign trim_on = trim_sync[1];

  // SEARCH
  // The comparator is strobed on the rising edge, so its decision is taken on the falling edge.
  // A low synchronised TRIM clears the search, so a search that TRIM interrupted is never
  // resumed: it starts again from the MSB once TRIM is back.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result   <= '0;
      probe    <= '0;
      finished <= 1'b0;
    end else if (!trim_on) begin
      result   <= '0;
      probe    <= '0;
      finished <= 1'b0;
    end else if (!finished) begin
      if (probe == '0) begin
        result <= 5'b10000;
        probe  <= 5'b10000;
      end else begin
        result   <= (dec ? result : result & ~probe) | (probe >> 1);
        probe    <= probe >> 1;
        finished <= probe[0];
      end
    end
  end

  // OUTPUTS
  assign code = trim_on ? result : fuse;
  assign done = trim_on && finished;

endmodule
