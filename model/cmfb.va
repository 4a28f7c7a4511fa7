// Common-mode loop of one X node pair: holds the mean of xp and xn at vref, with its sense load
`include "disciplines.vams"
`include "constants.vams"

module iguana_cmfb(xp, xn, vref);
  inout xp, xn, vref;
  electrical xp, xn, vref;

  parameter real gs = 0.0 from [0:inf);            // S, each side, differential
  parameter real cs = 20e-15 from [0:inf);         // F, each side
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
  end
endmodule
