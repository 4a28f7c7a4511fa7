Merged circuit of the first-cut review, not taken into the product
=================================================================

The review of the first cut asked for an offset loop (R3.1), a higher F pole (R3.2), a re-centred
Q control (R3.3) and more estimated loads (R3.9). Each was designed on a branch of its own and
then merged with the measurement repairs. The merged netlist is kept in the history at commit
2e8d558. The product netlist under spice/ is still the first cut, because the merged netlist
misses the locked row vlv_peak, which the first cut meets.

What the merged netlist reached
-------------------------------

Single-bench runs with signoff sim on the schematic (merged netlist before the last power-up
fixes unless noted):

- f0 rows met at the four corners (high range at ratio 0.9: 452.8 MHz at ss_hot by the peak).
- q rows met at ss_hot and ss_cold (q50 from 0.93 to 4.6, q200 from 1.06 to 3.95).
- F pole over the response peak 5.25 at ss_cold, 5.43 at tt and 5.48 at ss_hot (fpole bench).
- Under mismatch at tt, X1 and X2 within 11 mV at ratio 0.1, 0.5 and 0.9 in 16 of 16 samples, the
  largest lv voltage in the settled state 0.943 V, and vos_mv -19.1 to 21.7 mV (3 sigma), against
  -128.1 to 140.3 mV for the first cut.
- bandpass_mc: every sample at or above 9 dB at ratio 0.5 and 0.9 in both ranges, and 16 of 24
  values at ratio 0.1 under 9 dB (worst 1.48 dB). At ratio 0.1 the gain mismatch of the
  single-instance quads remains, which no offset loop removes.
- The largest |u| used for Q = 2 at the four f0 points was 0.731 to 0.777 over the four corners
  (f0 bench, after the last power-up fixes), against 0.99 for the first cut.

Why it was not taken
--------------------

With the tuning pins left open while the supply and ibias come up (the swing bench's late-tune
orders), the largest lv terminal voltage reached 1.345 V at tt, 1.37 V at ss_cold and 1.43 V at
ff_cold, against the 1.32 V limit (1.27 V at ss_hot). With no tuning current the input devices of
gm12 starve (62 to 76 uA), while M3 and M4 keep about 145 uA. The CM mirror's surplus, the fixed
fold sources and the fold boost then exceed the 150 uA sinks, and X1 stands at 1.33 V at ff_cold
with its CMFB at the bottom of its range. The first cut holds X1 down in the same orders because
its sinks take all the fixed current.

The next step is a fold boost that follows the tuning current, or a CM mirror that follows the
input devices rather than the joined M3/M4 drain, and then the swing bench at the four corners
before the merge is taken again. The notes on the floating fold-boost gates, the X1 power-up
overshoot, the offset-loop relaxation, the cascode well on F, the fold cascode and the CM loop,
the buffer input conductance, the Q control range and the CMFB sense well describe that netlist.

Figures are from the schematic: signoff sim runs of single benches on the merged netlist at the
corners named.
