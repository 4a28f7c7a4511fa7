// Transconductor cell: Gm = gm_max tanh((vc1 - vc2) / 2 nq VT), with the F pole and its loads
`include "disciplines.vams"
`include "constants.vams"

module iguana_gm(inp, inn, outp, outn, vc1, vc2);
  inout inp, inn, outp, outn, vc1, vc2;
  electrical inp, inn, outp, outn, vc1, vc2;
  electrical fold;                                  // output current times rnorm, behind the F pole

  parameter real gm_max = 0.5e-3 from (0:inf);      // S, at full steering
  parameter real nq = 1.0 from (0:inf);             // ideality of the quad
  parameter real c3 = 0.0;                          // 1/V^2, third-order term of the input V-I
  parameter real fp = 5e9 from (0:inf);             // Hz, fold-node pole
  parameter real go = 1e-6 from [0:inf);            // S, each output
  parameter real cout = 50e-15 from [0:inf);        // F, each output
  parameter real gin = 0.0 from [0:inf);            // S, each input
  parameter real cin = 10e-15 from [0:inf);         // F, each input
  parameter real ibase = 0.0 from [0:inf);          // A, base current of the quad

  localparam real rnorm = 1e4;

  real steer, vd, current;

  analog begin
    // STEERING
    steer = tanh(V(vc1, vc2) / (2 * nq * $vt));
    vd = V(inp, inn);
    current = gm_max * steer * (vd + c3 * vd * vd * vd);

    // F POLE
    I(fold) <+ V(fold) / rnorm - current;
    I(fold) <+ ddt(V(fold)) / (rnorm * 2 * `M_PI * fp);

    // OUTPUTS
    // i(outp) = -Gm vd delivered into the node, as the transistor cell does
    I(outp) <+ V(fold) / rnorm;
    I(outn) <+ -V(fold) / rnorm;
    I(outp) <+ go * V(outp) + cout * ddt(V(outp));
    I(outn) <+ go * V(outn) + cout * ddt(V(outn));

    // INPUTS
    I(inp) <+ gin * V(inp) + cin * ddt(V(inp));
    I(inn) <+ gin * V(inn) + cin * ddt(V(inn));

    // QUAD BASES
    I(vc1) <+ ibase * (1 + steer) / 2;
    I(vc2) <+ ibase * (1 - steer) / 2;
  end
endmodule
