# Results

This document holds measured figures of the CISLA library against the kit's own standard cells.

## inv_x1 against sg13g2_inv_1

We compare our inverter with the kit's smallest inverter in a fan-out-of-four chain. Both cells come from their extracted netlists, so each carries the wiring capacitance of its own layout.

- Each cell has its own chain, and one ngspice run a corner holds both chains.
- An ideal 40 ps ramp drives two shaping stages of the cell, and the second drives the measured stage.
- Every node of the chain drives four copies, and each of them drives four more, so the measured stage sees the edge of a long FO4 chain on its input and its load shows realistic Miller coupling.
- Delay runs from 50% of the stage's input to 50% of its output. We give the mean of the output fall and the output rise.
- The measured stage has a VDD source of its own. Energy is the charge drawn from it over one period, one output rise and one output fall, times VDD.
- Area is the LEF size of each cell.

The corners are those of the sign-off limits, tt at 1.2 V and 25 C, and ss at 1.08 V and 125 C.

| Cell | Delay at tt (ps) | Energy at tt (fJ) | Delay at ss (ps) | Energy at ss (fJ) | Area (um2) |
|---|---|---|---|---|---|
| inv_x1 | 68.12 | 23.52 | 108.45 | 18.58 | 9.6768 |
| sg13g2_inv_1 | 59.95 | 21.27 | 95.13 | 16.74 | 5.4432 |
| Ratio, ours over the kit's | 1.136 | 1.106 | 1.140 | 1.110 | 1.778 |

| Corner | Cell | Output fall (ps) | Output rise (ps) |
|---|---|---|---|
| tt | inv_x1 | 68.23 | 68.01 |
| tt | sg13g2_inv_1 | 60.48 | 59.42 |
| ss | inv_x1 | 108.86 | 108.04 |
| ss | sg13g2_inv_1 | 96.12 | 94.14 |

Our inverter is about 14% slower and draws about 11% more energy a cycle, on 1.78 times the area. In a chain that drives four everywhere, rise and fall of each cell lie within 2% of each other. Both cells pull their output low through the same 0.74 um NMOS, yet our fall is as much slower as our rise, which points at the larger wiring capacitance of our taller cell more than at its 1.06 um PMOS against the kit's 1.12 um. The area follows from our 12-track template, 5.04 um high against the kit's 3.78 um, and from our four sites, 1.92 um wide against the kit's 1.44 um.

An earlier bench drove the measured stage from a shaping stage whose other three loads had nothing on their outputs, and gave 77.16 ps for the fall of `inv_x1` at tt in the `compare` stage of `.ci/run` at af37a6e, 13% over the chain above (finding X3 of the review table). The ratios to the kit's cell hardly moved.

The figures are those that `python3 benches/fo4.py` printed in the `compare` stage of `.ci/run` at 7692cba. `tests/char/test_fo4_crosscheck.py` runs a chain of its own at tt, written apart from the bench, and at 7692cba printed 68.02 ps rise, 68.23 ps fall, 68.13 ps delay and 23.52 fJ for `inv_x1`, each within 0.1% of the bench. Rise and fall agree too closely for a swap of the two to move a figure, so the test holds the delay against the one of the same edge sense, two stages on, instead.

## CI on two cores

We ran `.ci/run` on clean clones held to two cores by `taskset -c 0,1`, with an empty HOME, under bash's `time`. Other jobs ran on the other six cores of the machine. Both runs passed, inside the 60 minutes that CI has on a machine of 2 cores. These are figures, not a gate. A first run of 1d41f87 the same way took 2849 s, and its CPU time was not taken.

| Commit | Tests passed | Wall time (s) | CPU (core-minutes) |
|---|---|---|---|
| 1d41f87 | 177 | 2972 | 95.4 |
| 232c203, with the write-to-search cases and masked searches | 186 | 3455 | 110.9 |

| Stage | 1d41f87 (s) | 232c203 (s) |
|---|---|---|
| build | 39.8 | 36.6 |
| tables, layouts, extract | 10.0 | 9.8 |
| characterise | 431.5 | 544.9 |
| compare | 11.6 | 18.1 |
| block | 40.8 | 38.9 |
| spacing, bench, output spacing | 10.4 | 10.5 |
| word | 52.8 | 53.0 |
| unit | 90.1 | 217.0 |
| signoff | 2283.8 | 2525.1 |
| whole run | 2972 | 3455 |

At 232c203 the run came within 2.4 minutes of the hour. The longer case list of the word bench added to both the characterisation and the signoff stage, and the unit stage runs the crosschecks that came with them, which simulate.

At 1d41f87 the characteriser made 56 ngspice runs, 14.29 core-minutes of the 40 that the budget gives characterisation, against 13.82 that it predicted beforehand from `char/costs.csv`. The signoff stage took 38 minutes of the run's 49.5. Its 32 runs of `ph_word` on the extracted word, nominal at tt and ss and in the 30 samples of `ph_margin` at tt, took 49.2 core-minutes, as their logs under `build/signoff/cisla/spec/ph_word` give, about half of the whole run's CPU.
