// Five-decision successive-approximation search for the reference array code.
module sar (input logic clk, input logic rst_n, input logic trim, input logic dec, input logic [4:0] fuse, output logic [4:0] code, output logic done);

  logic [4:0] result;  // search register
  logic [4:0] probe;   // one-hot bit under test, zero before the first edge

  // The comparator is strobed on the rising edge, so its decision is taken on the falling edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result <= '0;
      probe  <= '0;
      done   <= 1'b0;
    end else if (trim && !done) begin
      if (probe == '0) begin
        result <= 5'b10000;
        probe  <= 5'b10000;
      end else begin
        result <= (dec ? result : result & ~probe) | (probe >> 1);
        probe  <= probe >> 1;
        done   <= probe[0];
      end
    end
  end

  assign code = trim ? result : fuse;

endmodule
