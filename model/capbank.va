// Capacitor bank of one X node pair: lossy fixed capacitor and a range-switched capacitor
`include "disciplines.vams"
`include "constants.vams"

module iguana_capbank(xp, xn, range, vdd);
  inout xp, xn, range, vdd;
  electrical xp, xn, range, vdd;
  electrical leadp, leadn, bp, bn;                     // lead and bottom-plate nodes

  parameter real cfix = 70e-15 from (0:inf);       // F, each side
  parameter real rlead = 2.6e3 from (0:inf);       // ohm, in series with cfix
  parameter real csw = 400e-15 from (0:inf);       // F, each side
  parameter real rsw = 200 from (0:inf);           // ohm, switch on
  parameter real coff = 10e-15 from (0:inf);       // F, csw seen through the open switch

  real gsw, cbottom;

  analog begin
    // RANGE
    // the low range (range high) closes the switches
    gsw = V(range) > V(vdd) / 2 ? 1 / rsw : 1e-12;
    cbottom = csw * coff / (csw - coff);

    // FIXED
    I(xp, leadp) <+ cfix * ddt(V(xp, leadp));
    I(leadp) <+ V(leadp) / rlead;
    I(xn, leadn) <+ cfix * ddt(V(xn, leadn));
    I(leadn) <+ V(leadn) / rlead;

    // SWITCHED
    I(xp, bp) <+ csw * ddt(V(xp, bp));
    I(bp) <+ gsw * V(bp) + cbottom * ddt(V(bp));
    I(xn, bn) <+ csw * ddt(V(xn, bn));
    I(bn) <+ gsw * V(bn) + cbottom * ddt(V(bn));
  end
endmodule
