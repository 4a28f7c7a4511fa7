// Offset loop, its sense load on one X node pair; the loop itself corrects below f0/10 and is left out
`include "disciplines.vams"
`include "constants.vams"

module iguana_offset_loop(xp, xn);
  inout xp, xn;
  electrical xp, xn;
  electrical ap, an, bp, bn;                        // series branches of the sense load

  parameter real g_ofs = 0.0 from [0:inf);         // S, each side
  parameter real c_ofs = 5e-15 from [0:inf);       // F, each side, at high frequency
  parameter real c_ofs1 = 0.0 from [0:inf);        // F, slow series branch
  parameter real r_ofs1 = 1e6 from (0:inf);         // ohm
  parameter real c_ofs2 = 0.0 from [0:inf);        // F, fast series branch
  parameter real r_ofs2 = 1e5 from (0:inf);         // ohm

  analog begin
    // SHUNT
    I(xp) <+ g_ofs * V(xp) + c_ofs * ddt(V(xp));
    I(xn) <+ g_ofs * V(xn) + c_ofs * ddt(V(xn));

    // DEGENERATED SENSE
    I(xp, ap) <+ c_ofs1 * ddt(V(xp, ap));
    I(ap) <+ V(ap) / r_ofs1;
    I(xp, bp) <+ c_ofs2 * ddt(V(xp, bp));
    I(bp) <+ V(bp) / r_ofs2;
    I(xn, an) <+ c_ofs1 * ddt(V(xn, an));
    I(an) <+ V(an) / r_ofs1;
    I(xn, bn) <+ c_ofs2 * ddt(V(xn, bn));
    I(bn) <+ V(bn) / r_ofs2;
  end
endmodule
