# Test cases

The ngspice decks in this directory make the raw files that the reader, fit, spectrum, loop-gain and stress tests read. The raw files are waveforms, so they are not kept: at the start of every test session `tests/casefiles.py` copies the decks into `build/test-cases`, runs `ngspice -b` on each there and the tests read the results. A missing ngspice or a failing deck stops the session.

Every `rc_*.raw` comes from `rc.cir`, `rlc_ac.raw` from `rlc.cir`, `cubic_tran.raw` from `cubic.cir`, `loop_ac.raw` from `loop.cir`, `core_loop.raw` from `core_loop.cir` and `stress_tran.raw` from `stress.cir`. The decks set `num_threads=1` and are kept small on purpose.

`rc.cir` writes both ascii and binary copies of the same plots, so the reader can be checked for agreement between the two formats.

`loop.cir` is a loop of two ideal transconductors with a double-injection probe at its break. `loop_ac.raw` holds the voltage-injection plot followed by the current-injection plot, in ascii only, and its loop gain follows from the element values by hand.

`core_loop.cir` is the same kind of loop under the net names of the core_cmfb bench, written as that bench writes its raw file: an operating point and the two injection runs, once with each of two loads on the driving side. Its X1 and reference levels are fixed sources.

`results/` holds a small sign-off configuration and the values.csv and table.md of made-up runs for the results tables of `doc/results.py`. `ordered/` lists each row from tt to ff_cold and its samples from the first, `reversed/` holds the same lines in the opposite order, so every worst pick is met in both orders, and `garbled/` has a line with a missing field. `power.cir` is a deck that reaches the drawn cells only through the top's subcircuit.
