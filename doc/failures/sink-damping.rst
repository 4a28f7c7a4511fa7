Output sinks damped the biquad
==============================

The output conductance of the cells loads X2 four times over and adds straight to the damping term
Gm22 + g2/2, so at ratio 0.1, where Gm is smallest, it held Q under the value that the Q control
had to reach.

The sinks are now cascoded lv NMOS at L = 1 um (8 um, four fingers each, 100 uA), which brought the
cell output conductance down to about 1 uS in the cell harness at the typical corner.

The output conductance is from a schematic run of one cell in its harness at tt.
