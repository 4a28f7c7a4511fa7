// Common-mode loop of one X node pair: holds the mean of xp and xn at vref, with its sense load
`include "disciplines.vams"
`include "constants.vams"

module iguana_cmfb(xp, xn, vref);
  inout xp, xn, vref;
  electrical xp, xn, vref;
  electrical ap, an, bp, bn;                        // series branches of the sense load

  parameter real gs = 0.0 from [0:inf);            // S, each side, differential
  parameter real cs = 20e-15 from [0:inf);         // F, each side
  parameter real cs1 = 0.0 from [0:inf);           // F, slow series branch
  parameter real rs1 = 1e6 from (0:inf);            // ohm
  parameter real cs2 = 0.0 from [0:inf);           // F, fast series branch
  parameter real rs2 = 1e5 from (0:inf);            // ohm
  parameter real gcm = 1e-3 from (0:inf);          // S, common-mode hold

  real common;

  analog begin
    // COMMON MODE
    // The model holds the level only; the loop's dynamics stay in the transistor benches.
    common = (V(xp) + V(xn)) / 2;
    I(xp) <+ gcm * (common - V(vref));
    I(xn) <+ gcm * (common - V(vref));

    // SENSE LOAD
    I(xp) <+ gs * V(xp, xn) / 2 + cs * ddt(V(xp));
    I(xn) <+ gs * V(xn, xp) / 2 + cs * ddt(V(xn));

    // DISTRIBUTED SENSE
    // the sense resistors' capacitance fades with frequency, two R-C branches a side
    I(xp, ap) <+ cs1 * ddt(V(xp, ap));
    I(ap) <+ V(ap) / rs1;
    I(xp, bp) <+ cs2 * ddt(V(xp, bp));
    I(bp) <+ V(bp) / rs2;
    I(xn, an) <+ cs1 * ddt(V(xn, an));
    I(an) <+ V(an) / rs1;
    I(xn, bn) <+ cs2 * ddt(V(xn, bn));
    I(bn) <+ V(bn) / rs2;
  end
endmodule
