Tuning-line coupling in the drawn gm_cell stalled the ff_cold power-up
=====================================================================

The bias trunks of the drawn gm_cell run side by side on Metal3 from the bottom edge. In the
first order of the column the vc1 trunk lay between vc2 and vpln, and the extraction put 2.4 fF
between vc1 and vc2, 1.3 fF between vc1 and vpln and 0.4 fF between vc1 and vplp. With the
extracted cell in the biquad the power-up at ff_cold stopped with "timestep too small" in the
diode xd1 of the f0 predistortion at 0.39 to 0.55 us. The startup bench stalled with the
npn13G2 self-heating as extracted (on) and with it off, the fpole bench with it on. The schematic
powers up at ff_cold in 0.84 us.

We narrowed the cause down on copies of the extracted netlist with the npn13G2 self-heating off:

- With every capacitor on vc1 and vc2 removed, the power-up settled in 0.84 us.
- With only the vc1 to vc2 capacitor removed, it still stalled.
- With vc1 and vc2 keeping only their capacitance to vss, it settled in 0.84 us.

The loop-driven gate lines (vpln, vplp) coupling onto the tuning lines were the trigger, not the
load itself. The trunk order is now vc1, vdd, vc2, vss and then the bias lines, so each tuning
trunk lies beside a supply. vc1 and vc2 carry 7.0 fF each (2.7 to 3.8 fF to vss, 2.1 to 2.6 fF to
vdd, 0.28 fF between them), and the power-up at ff_cold settles in 0.84 us with the self-heating
as extracted and with it off.

The stall is numerical as much as electrical, and the top-level wiring of vc1 and vc2 will add
load of its own, so the start-up deck must run again once the biquad's wires are drawn.

Figures come from the startup and fpole benches at ff_cold on the whole biquad, with the
extracted gm_cell (Magic, capacitance only, no n-well junctions) and the schematics of every
other block. The stalling order is commit 6477340 and the fixed one c3ec624.
