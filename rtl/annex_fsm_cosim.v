// ------------------------------------------------------------------
// annex_fsm_cosim.v  annex_fsm with one input and one output vector
// ------------------------------------------------------------------
//
// vlnggen orders the ports of the library by its own rules, so the
// d_cosim instance sees exactly two vectors, most significant bit first:
//   d_in  [hi cmp vok por_n en clk]
//   d_out [hs legs_on cmp_clk done code4 .. code0 trial4 .. trial0]

`timescale 1ns/1ps

module annex_fsm_cosim (
  input  [5:0]  din,    // {hi, cmp, vok, por_n, en, clk}
  output [13:0] dout    // {hs, legs_on, cmp_clk, done, code[4:0], trial[4:0]}
);

  annex_fsm u_fsm (
    .clk     (din[0]),
    .en      (din[1]),
    .por_n   (din[2]),
    .vok     (din[3]),
    .cmp     (din[4]),
    .hi      (din[5]),
    .trial   (dout[4:0]),
    .code    (dout[9:5]),
    .done    (dout[10]),
    .cmp_clk (dout[11]),
    .legs_on (dout[12]),
    .hs      (dout[13])
  );

endmodule
