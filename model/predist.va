// Gilbert predistortion: diode pair with vc1 - vc2 = n VT ln(I1/I2), tracking outputs and Q gain pair
`include "disciplines.vams"
`include "constants.vams"

module iguana_predist(itp, itn, vc1, vc2, qt1, qt2, vdd);
  inout itp, itn, vc1, vc2, qt1, qt2, vdd;
  electrical itp, itn, vc1, vc2, qt1, qt2, vdd;

  parameter real share = 1.0 from [0:inf);         // pin current mirrored into the diodes
  parameter real i_hold = 0.0 from [0:inf);        // A, fed to both diodes
  parameter real n_pd = 1.0 from (0:inf);          // diode ideality
  parameter real vos = 0.0;                         // V, vc1 - vc2 at equal diode currents
  parameter real vbe0 = 0.8;                        // V, diode at 50 uA
  parameter real veref = 0.7;                       // V, emitter reference
  parameter real t_same = 0.0 from [0:inf);        // I1 into qt1 and I2 into qt2
  parameter real t_cross = 0.0 from [0:inf);       // I2 into qt1 and I1 into qt2
  parameter real g_tail = 0.0 from [0:inf);        // Q gain pair tail over I1 - I2
  parameter real rpin = 1e3 from (0:inf);          // ohm, pin to vdd

  localparam real iref = 50e-6;

  real i1, i2, tail, tail_a;

  analog begin
    // PINS
    I(vdd, itp) <+ V(vdd, itp) / rpin;
    I(vdd, itn) <+ V(vdd, itn) / rpin;
    i1 = V(vdd, itp) / rpin;
    i2 = V(vdd, itn) / rpin;

    // DIODES
    I(vc1) <+ -(share * i1 + i_hold);
    I(vc2) <+ -(share * i2 + i_hold);
    I(vc1) <+ iref * limexp((V(vc1) - veref - vbe0 - vos / 2) / (n_pd * $vt));
    I(vc2) <+ iref * limexp((V(vc2) - veref - vbe0 + vos / 2) / (n_pd * $vt));

    // TRACKING OUTPUTS
    I(qt1) <+ -(t_same * i1 + t_cross * i2);
    I(qt2) <+ -(t_cross * i1 + t_same * i2);

    // Q GAIN PAIR
    // cross-coupled, collectors on qt1 and qt2, tail on only while I1 > I2
    tail = g_tail * max(i1 - i2, 0.0);
    tail_a = 1 / (1 + limexp(V(qt1, qt2) / $vt));
    I(qt1) <+ tail * tail_a;
    I(qt2) <+ tail * (1 - tail_a);
  end
endmodule
