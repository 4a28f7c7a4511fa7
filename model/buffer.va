// Source-follower output buffer: gain av, level shift, output resistance and its own loads
`include "disciplines.vams"
`include "constants.vams"

module iguana_buffer(inp, inn, outp, outn);
  inout inp, inn, outp, outn;
  electrical inp, inn, outp, outn;

  parameter real av = 0.9 from (0:inf);
  parameter real vshift = 1.2;                      // V, output minus input level
  parameter real rout = 300 from (0:inf);           // ohm, each side
  parameter real cout_b = 20e-15 from [0:inf);     // F, each output
  parameter real gin_b = 0.0;                       // S, each input
  parameter real cin_b = 50e-15 from [0:inf);      // F, each input

  analog begin
    // OUTPUTS
    I(outp) <+ (V(outp) - av * V(inp) - vshift) / rout + cout_b * ddt(V(outp));
    I(outn) <+ (V(outn) - av * V(inn) - vshift) / rout + cout_b * ddt(V(outn));

    // INPUTS
    I(inp) <+ gin_b * V(inp) + cin_b * ddt(V(inp));
    I(inn) <+ gin_b * V(inn) + cin_b * ddt(V(inn));
  end
endmodule
