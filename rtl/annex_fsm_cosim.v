// ------------------------------------------------------------------
// annex_fsm_cosim.v  annex_fsm with one input and one output vector
// ------------------------------------------------------------------
//
// vlnggen orders the ports of the library by its own rules, so the
// d_cosim instance sees exactly two vectors, most significant bit first:
//   d_in  [cmp por_n en clk]
//   d_out [legs_on cmp_clk done code4 code3 code2 code1 code0]

`timescale 1ns/1ps

module annex_fsm_cosim (
  input  [3:0] din,    // {cmp, por_n, en, clk}
  output [7:0] dout    // {legs_on, cmp_clk, done, code[4:0]}
);

  annex_fsm u_fsm (
    .clk     (din[0]),
    .en      (din[1]),
    .por_n   (din[2]),
    .cmp     (din[3]),
    .code    (dout[4:0]),
    .done    (dout[5]),
    .cmp_clk (dout[6]),
    .legs_on (dout[7])
  );

endmodule
