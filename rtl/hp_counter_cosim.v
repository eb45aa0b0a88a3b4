// Single-vector wrapper of hp_counter for ngspice's d_cosim, whose port order is by vector.
`timescale 1ns/1ps

module hp_counter_cosim (
  input  wire [2:0] din,   // rst, clk, div_out
  output wire [9:0] dout   // done, count[8:0]
);

  hp_counter counter (
    .clk     (din[1]),
    .div_out (din[0]),
    .rst     (din[2]),
    .count   (dout[8:0]),
    .done    (dout[9])
  );

endmodule
