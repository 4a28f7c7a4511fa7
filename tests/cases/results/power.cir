* power deck of the results cases
Xdut inp inn outp outn vcm ibias itp itn iqp iqn range vdd 0 iguana_biquad
.end
