// The SAR's RTL with one input and one output vector, as ngspice's d_cosim takes a Verilator model.
module sar_cosim (
  input  [8:0] pins_in,   // clk, rst_n, trim, dec, fuse[4:0]
  output [5:0] pins_out   // code[4:0], done
);
  sar core (
    .clk(pins_in[8]), .rst_n(pins_in[7]), .trim(pins_in[6]), .dec(pins_in[5]), .fuse(pins_in[4:0]),
    .code(pins_out[5:1]), .done(pins_out[0])
  );
endmodule
