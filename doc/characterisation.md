# Characterisation

We characterise every row cell and the CAM word `cam_word` on the netlist that `signoff extract` writes, the same netlist that signoff's `arcs` check simulates again, with the kit's `cornerMOSlv.lib` at each corner of the locked limits. `char/characterise.py` writes one Liberty file a corner (`library (cisla)`), and `char/verilog.py` writes each cell's Verilog model with its `specify` delays from the committed typical Liberty. Both outputs are committed in `lib/` and `verilog/` and compared with the rebuilt ones by signoff's `rebuilt` check.

## Runs

- One ngspice process for each row cell and corner holds every point of every table of the cell. Each point is a copy of the cell with its own input ramp, load and supply sources, so one transient covers the whole table and one operating point covers the leakage states. The word has runs of its own, in the section below.
- The characteriser copies each netlist into `build/char/netlists` before the first run, so that every run of one characterisation sees the same extraction.
- Workers come from `nproc`, each run in its own folder under `build/char/CORNER/CELL`, on one thread (`set num_threads=1`, `OMP_NUM_THREADS=1`). Nothing is random, so two runs on one machine write the same files.
- `char/costs.csv` keeps the CPU seconds of each cell and corner. Before the runs the characteriser prints the predicted core-minutes from that file, and after them the measured ones. `make update-views` renews the file.
- A failed or missing measure, an error line, an output cut short or an output that has not settled on its rail at the end of a step stops the run with the cell and corner named.

## Definitions

| Figure | How it is measured |
|---|---|
| Input edge | a straight ramp whose 20 to 80% time is the table's slew |
| Delay | 50% of the input to 50% of the output |
| Transition | 20 to 80% of the output, with `slew_derate_from_library : 1` |
| Internal energy of an edge | VDD times the mean of the charge that VDD delivers and the charge that VSS takes back, less half the load's C VDD squared and the leakage over the step |
| Pin capacitance | the charge that the input source delivers over an edge, over VDD, at the smallest slew and load |
| Leakage | power from VDD and from the inputs held high, at the operating point of each input vector |

A delay and its transition are the worst over the side states that sensitise the arc. A non-unate arc would need `when` conditions and is refused.

Tap and fill cells are physical cells with an area and `dont_use`, the fill cells marked `is_filler_cell`, as the kit writes its own.

## Tables of `inv_x1`

Slews run from 0.01 to 1 ns and loads from 1 to 75 fF, five points each on a roughly geometric scale. The largest load is sixteen inverter inputs with their wiring, and the largest slew is beyond the slowest output edge of the library into that load at ss.

## The word `cam_word`

`cam_word` evaluates on the rise of CLK and precharges while CLK is low, so its Liberty describes it as storage rather than as a function of its inputs.

- Each bit is a latch that WL opens, with BL as its data (`latch (BITn, BITn_N)`). The result is a flip-flop on the rise of CLK, `MISSED`, whose next state is true when some bit has SL high and stores 0, or SLB high and stores 1.
- MATCH is `CLK&!MISSED` and MISS is `CLK&MISSED`, so both read 0 while CLK is low, as the precharge makes them. OpenSTA reads a next state before it makes the latches' names, so the flip-flop reads the bits through internal pins `STOREDn`, each with the function `BITn`.
- MATCH and MISS rise on the rise of CLK (`rising_edge`) and return to 0 on its fall (`falling_edge`). A timing analysis then sees the precharge as launched by CLK, and times the hold of the match latch against it.
- SL and SLB carry setup and hold to the rise of CLK, BL and BLB to the fall of WL. WL has a shortest high pulse. Its fall, which ends a write, carries a setup to the rise of CLK, the least time from the end of a write to the next evaluation. Its rise carries a hold to the rise of CLK, the least time after it at which a write may start while the word evaluates. CLK has the phases that the word bench states, 2.0 ns high and 1.0 ns low between 50% points at a slew of 0.05 ns, each widened at a slower slew by its longer ramp, as the bench's slew study ran them. We take them from the bench rather than search for them, and the runs of the delay tables keep to them.
- OpenSTA reads the files with no warning, and Yosys reads them with and without `-lib`.
- The CLK slews reach 1.3 ns, the largest that `dcsl_sense_ph` states.

The word's `specify` block stays in `cells/cam_word/cam_word.v`, which signoff reads as its model, and `char/verilog.py` checks that block against the one it would write. The slow corner's delays all lie above the centre of the typical tables, so the writer takes the nearest delay that every corner's table holds, here the least of the ss table. Where the corners share no delay, the writer takes the typical table's value nearest to the gap between them. MATCH's rise is such a case, the least of its ss table lying 7 ps over the most of its tt table, and takes the most of tt.

The block also carries a timing check for each setup and hold of the Liberty file: a `$setuphold` where an edge has both, a lone `$setup` for WL's fall before CLK's rise and a lone `$hold` for WL's rise after it, whose limits must not be negative. A simulation's edges take no time, so each limit is the typical table's value at its quickest edges, moved to the nearest value that every corner's table holds. Most therefore take the ss figure.

### Runs

Each corner has twelve stages, each a task of the pool with its runs under `build/char/CORNER/cam_word/STAGE`. A run of several trials is one ngspice process with a transient for each, the sources changed between them with `alter`. Every trial stores the word 0x55, bit 0 a 1, through initial conditions on the DICE nodes, but in the `write` stage each bit starts at the opposite of what its task writes, and each stage leaves its figures in `figures.json`.

| Stage | ngspice runs | What they hold |
|---|---|---|
| `rises_0` to `rises_4` | 1 each | one stage for each CLK slew, every load, nine evaluations a load, a lead and then each of the four searches once after a MISS and once after a MATCH |
| `tables` | 2 | every CLK slew at the first load and the shortest phases, nine evaluations a slew, a lead and then each of the four searches once after a MISS and once after a MATCH. Then every load at the first CLK slew and the last slew at the last load, each of the four searches once with phases that let every edge settle |
| `search` | 12 | the undisturbed evaluations, one run for each halving of all the searches of SL7 and SLB6, and the checks at the last CLK slew |
| `key` | 12 | the same for the whole key |
| `write` | 21 | for each halving, one run of the setup and hold searches and one of the pulse searches, then the checks of the pulse between its slews |
| `write_start` | 2 | the undisturbed full match and full mismatch at every CLK slew, then the writes from the stated time |
| `write_end` | 12 | the undisturbed evaluations, the trials at the floor, one run for each halving, and the checks between the first and the last CLK slew |
| `static` | 2 | each input's edges one input at a time, then the leakage states |

The constraint trials only tell a pass from a failure, so they run with `reltol=1e-3`, which halves their cost. The WL pulse trials run at `reltol=1e-4` all the same, as the looser tolerance shortens the least pulse by about 3 ps at ss and a WL slew of 0.2 ns, as much as the table's margin between its slews.

### Definitions

| Figure | How it is measured |
|---|---|
| Delay and transition of MATCH and MISS | as for the row cells, the slowest of the searches that raise the output, each directly after a MISS and directly after a MATCH at the stated low phase. MISS rises with every bit mismatching and with only the far bit mismatching, MATCH with every bit agreeing and with every bit masked. The key finishes moving 0.2 ns before CLK starts to rise, and an output must settle within 2% of its rail before CLK starts to fall, and a fall before the next key moves. The precharge has not fully restored OUT and OUTB when the next evaluation starts, so each search rises more slowly than after a long low phase, MATCH most after a MISS and MISS most after a MISS |
| Rise entry | run as it stands at its CLK slew and load. Into 30 fF and more at ss a rise cannot settle within the stated high phase, nor the fall before it within the stated low phase, so the high phase grows in proportion to the load up to 1.0 ns longer than stated at the last load, and the load hangs on the outputs through switches only while CLK is high and is drained while it is low. Each rise then starts from VSS, and OUT and OUTB, which the load does not reach, still see the stated low phase. The slowing after a result grows with the load at tt and shrinks with it at ss, so no sum of a slew run and a load run holds it |
| Fall entry | for each search and result before it, the figure at its CLK slew and the first load at the stated phases, plus the change that its load makes to the same search at the first CLK slew with phases that let every edge settle, and then the slowest of them. A fall starts from a settled output whatever came before, and the load only reaches the output inverters. The last slew at the last load is also run as it stands, and each sum must lie within 2% or 2 ps of it, under half of what signoff's `arcs` allows |
| Rises of the other runs | every rise that the `tables` stage measures, after the same result at the stated phases or with settling phases, must lie under its table entry or within 2% or 2 ps of it, or the run stops |
| Internal energy of a CLK edge | as for the row cells, over that edge's half of the evaluation |
| Setup and hold of SL and SLB | the gap between the 50% points of the search lines and of CLK at which the evaluation is late by a tenth of its undisturbed delay at the first CLK slew, or wrong. A rise of a line adds a mismatch and a fall removes one. SL7, bit 7 storing 0, and SLB6, bit 6 storing 1, each move alone with every other bit agreeing. The whole key moves too, every bit's SL and SLB swapping at once, from the matching key to every bit differing and back. All run at both line slews and the first CLK slew |
| Figure of a pin | the latest of its own line's figure and of the whole key's two directions at the same step, for each edge. A key change moves rising and falling lines together, each checked against its own limit, so every limit must bound it. Every SL pin takes SL7's own figures and every SLB pin SLB6's, as the bits differ only in their wiring capacitance |
| Their change with CLK slew | a slow CLK edge only delays the gate's own phases, so each limit moves by the change of the undisturbed delay. The undisturbed full match and full mismatch of the `write_start` stage, run at every CLK slew, give its shape, and each limit's own undisturbed evaluations its size at the last slew, which must agree within 5% or 10 ps. At the last slew each limit must pass 5% (at least 10 ps) past its figure and fail as far short of it |
| Setup and hold of BL and BLB | the gap between the 50% points of the pair and of WL's fall at which the bit is still written (setup) or still keeps what was written (hold), its four DICE nodes within 10% of their rails. A rise of BL writes a 1, a rise of BLB a 0 |
| WL pulse | the shortest high pulse between its 50% points that writes every bit, each bit's data the opposite of what it holds. It is bisected at each WL slew of `pulse_slews_ns`, 0.01, 0.1, 0.3 and 1 ns, and at the midpoints between them. A pulse shorter than its ramp peaks below VDD, so past a WL slew of about 0.1 ns the width bends over, and a straight line between two slews falls about 2% short of it at their midpoint. Each slew's figure is raised by the larger shortfall at the midpoints beside it, which keeps the table within 5% of the bisected widths, and the pulse that the table then gives at each midpoint must write every bit or the run stops. WL's `max_transition` stays at the last line slew |
| WL rise after CLK rise | the time from CLK's 50% point at which the undisturbed full match and full mismatch have both settled within 2% of their rails, plus a tenth of their delay for the push-out that other pins may add, and half WL's ramp, so that the ramp starts no earlier. A write of the complement word from there, with WL held high and with pulses of 0.1, 0.3 and 0.6 ns beyond the ramp, must leave both evaluations right, in time and still high at the end, at the first and the last CLK slew and both WL slews, or the run stops |
| WL fall to CLK rise | the gap between the 50% points of WL's fall and of CLK's rise, after a write of the stored word with a pulse 0.4 ns longer than WL's ramp, at which a far-end one-bit mismatch and a full match both evaluate right and within a tenth of their undisturbed delays. The word line's fall pulls MLR below VSS, and the clamp must restore it before CLK releases it. It is bisected at the first and the last CLK slew at both WL slews, and it cannot lie below the floor where WL has fallen as CLK starts to rise, which `legal` demands anyway: where the trials pass at the floor, the floor is the figure. Between the two CLK slews the table is linear in CLK slew, and a check run at each inner slew must pass at the value it states |
| Search for a limit | bisection between a failing and a passing gap, down to 5 ps and at most ten halvings. The figure is the passing end, and a search that never meets both a pass and a failure stops the run |
| Pin capacitance | as for the row cells, each input moving alone with CLK low, WL low and every bit masked |
| Leakage | four states, CLK low with the key masked and with every bit mismatching, and CLK high after a one-bit mismatch and after a match. Each is held at its rails by initial conditions, left to settle for 2 ns, and its power from VDD and the inputs held high averaged over the next nanosecond. `leakage_power` gives the mean of each CLK level |

An operating point with nodesets settled both the DICE latches and the sense latch at mid-rail, which is why the leakage states run as a transient.

### Figures

From the committed Liberty, which `make update-views` wrote and signoff's `rebuilt` check holds within 1% of the one that the `characterise` stage of `.ci/run` rebuilds.

| Figure | tt | ss |
|---|---|---|
| CLK to MATCH rise, 0.01 ns and 1 fF (ps) | 833.1 | 1451.1 |
| MATCH rise transition, 0.01 ns and 1 fF (ps) | 111.5 | 202.4 |
| CLK to MISS rise, 0.01 ns and 1 fF (ps) | 585.4 | 999.8 |
| CLK to MISS fall, 0.01 ns and 1 fF (ps) | 269.6 | 420.8 |
| SL7 setup, rise and fall, 0.01 ns slews (ps) | -184, -184 | -296, -296 |
| SL7 hold, rise and fall, 0.01 ns slews (ps) | 545, 545 | 962, 962 |
| BL0 setup, rise and fall, 0.01 ns slews (ps) | 55, 51 | 84, 77 |
| BL0 hold, rise and fall, 0.01 ns slews (ps) | -51, -47 | -80, -73 |
| WL pulse, 0.01, 0.1, 0.3 and 1 ns slews (ps) | 60, 154, 321, 761 | 95, 194, 392, 910 |
| WL fall to CLK rise, CLK slew 0.01 ns, WL slews 0.01 and 1 ns (ps) | 251, 845 | 385, 904 |
| WL fall to CLK rise, CLK slew 1.3 ns, WL slews 0.01 and 1 ns (ps) | 1092, 1917 | 1092, 1917 |
| CLK rise to WL rise, CLK slew 0.01 ns, WL slews 0.01 and 1 ns (ps) | 984, 1809 | 1687, 2512 |
| Capacitance of CLK, WL, BL0, SL0 and SLB0 (fF) | 5.3, 78.9, 7.1, 5.7, 3.6 | 5.1, 77.7, 7.2, 5.6, 3.5 |
| Leakage, CLK low and high (nW) | 2.40, 3.59 | 10.37, 12.73 |

At tt and the quickest slews the search lines must be steady from 184 ps to 545 ps after the CLK rise, a window around ENT and the time the tree takes to be cut off, so the setup is negative. The whole key sets both ends for either edge. One line moving alone with every other bit agreeing needs only 212 to 312 ps for a rise and 230 to 414 ps for a fall, as the `search` stage's `figures.json` of the same run gives. A slow line moves the window, since a search device conducts fully only near VDD. At a line slew of 1 ns the setup of a rise at tt is 328 ps, SL7's own figure. The write samples BL about 50 ps before WL's 50% fall at quick slews, so setup and hold nearly cancel. A slow WL closes the write well before its 50% point, as the access devices lose the fight with the latch once WL falls below about 80% of VDD.

A write may start 984 ps after the CLK rise at tt and 1687 ps at ss with quick edges, once both results have settled. We state that time rather than bisect it. A write that starts earlier flips the stored bits under the tree, and then whether the evaluation survives depends on where WL's fall lands, early or late in the swing of the outputs, so pass and fail alternate along the write's start.

A write that ends with a quick WL edge must end 251 ps before CLK rises at tt and 385 ps at ss. A slow WL edge or a slow CLK edge is held only by the floor, the time at which the two ramps no longer overlap, since the clamp then restores MLR before it lets go: at a WL slew of 1 ns the limit lies 3 ps above its floor at tt and 62 ps above at ss, and at a CLK slew of 1.3 ns it is the floor itself. The word bench writes at the least time the Liberty file states for its own edges, 289 ps at tt and 418 ps at ss (its CLK slew of 0.05 ns and a WL ramp of 50 ps).

At ss MATCH reaches its 50% point 1.45 ns after CLK at the quickest slew and load, and 2.32 ns at the slowest slew into 75 fF. The word has decided well before, but a latch that captures MATCH into such a load needs a longer high phase than the 2.0 ns that the word bench states, which a timing analysis sees from the delay tables.

### Cost

In the `characterise` stage of `.ci/run` at d61c11b, on 8 cores, the characteriser printed `characterisation: cam_word took 85.80 core-min in 136 ngspice runs at tt and ss`, out of 85.88 core-min for the whole library, and the stage took 1213.4 s. It had predicted 82.41 core-min from `char/costs.csv`, which now holds that run's figures. The budget gives characterisation 40 core-min, and `signoff/pending` lists the excess.

| Stage | tt (s) | ss (s) |
|---|---|---|
| `rises` | 1210.4 | 1169.6 |
| `tables` | 367.3 | 351.5 |
| `search` | 326.3 | 341.4 |
| `write` | 210.4 | 206.4 |
| `key` | 165.1 | 183.4 |
| `write_end` | 151.7 | 151.6 |
| `write_start` | 112.8 | 107.8 |
| `static` | 45.9 | 46.6 |

In that run the rises were one stage, 25 points at each corner, each of nine evaluations at the stated low phase, and as the longest task of the pool it set the stage's time. They now run one stage a CLK slew, the slowest slew first, so that the pool spreads them over the cores. Every halving of a search is a fresh evaluation of the whole word.

### What signoff simulates

signoff's `logic`, `liberty` and `arcs` pass for `cam_word` at tt and ss on the sequence of 24 vectors in its `[[cell]]`, with `legal` and `precharge = "!CLK"`. `arcs` compares every delay and slew table, the pin capacitances, the energy of MATCH and MISS and the leakage of both CLK levels with its own runs. It does not simulate the word's constraints, and its note says why ("constraints were not simulated, which takes a Liberty function that is read here, and no vectors: cam_word"). Without `vectors` its walk over 34 inputs draws a few random searches, while the rise of MISS at tt takes longer with one bit mismatching than with every bit, so the slowest state it met would seldom be the slowest there is. A write would not show on MATCH or MISS before a later search in any case. The setup, hold, pulse and WL to CLK figures therefore rest on the characteriser's own checks and on the second decks below.

## Cross-check

`tests/char/test_crosscheck.py` runs a deck written apart from the characteriser (`tests/cases/char/inv_x1_point.sp`, a pulse source and `when` measures) on the extracted `inv_x1` at tt and holds the committed typical Liberty against it. The figures below are what `python3 -m unittest -v tests/char/test_crosscheck.py` printed at eafb333.

| Figure | Liberty | Second deck or hand calculation |
|---|---|---|
| `cell_fall` at 0.12 ns, 12 fF | 88.05 ps | 88.07 ps |
| `cell_rise` at 0.12 ns, 12 fF | 97.05 ps | 97.10 ps |
| supply energy from 12 to 75 fF, per cycle | | 91.2 fJ in the deck, 90.7 fJ as 63 fF times VDD squared |
| internal energy plus 1 fF times VDD squared, per cycle | 4.96 fJ | 4.96 fJ |

The delays must agree within 2%, while rise and fall differ by 10%, so a swapped edge fails. The energies must agree within 3 and 5%, and a doubled internal energy would be 70% off. The internal energy moves by 0.6 fJ between 1 and 75 fF, against 107 fJ of load energy, so the load's share is taken out once.

`tests/char/test_word_crosscheck.py` does the same for `cam_word` with `tests/cases/char/cam_word_point.sp`, four copies of the word that store 0x55 by initial conditions and search with every bit agreeing but bit 7. One evaluates with a CLK slew of 0.2 ns into 12 fF. One holds SL7 high as the undisturbed evaluation at a CLK slew of 0.01 ns, and two move SL7 with a slew of 1 ns, 10 ps before and 20 ps after the setup that the Liberty states. The figures are what `python3 -m unittest -v tests/char/test_word_crosscheck.py` printed at d317ac4.

| Figure | Liberty | Second deck |
|---|---|---|
| MISS `cell_rise` at 0.2 ns, 12 fF | 753.7 ps | 749.6 ps |
| MISS `cell_fall` at 0.2 ns, 12 fF | 378.0 ps | 375.3 ps |
| SL7 setup of a rise, CLK slew 0.01 ns, SL slew 1 ns | 328.2 ps | MISS 624.1 ps after CLK with SL7 10 ps earlier, inside a tenth over the undisturbed 573.5 ps, and 635.5 ps with SL7 20 ps later |

The delays must agree within 2%, while rise and fall differ by half. The setup must hold 10 ps above its figure and fail 20 ps below it, and both a doubled setup and the setup of SL7's fall (141.2 ps) lie far outside that band.

The same file runs `tests/cases/char/cam_word_match_after_miss.sp` at tt and at ss, two copies of the word that store 0xB2 and drive 1 and 12 fF. CLK runs the shortest phases that the corner's Liberty states at a slew of 0.01 ns. The first search misses on bit 7 alone and the second agrees on every bit. Each table is the worst over the searches, so MATCH's rise transition and delay on the second search may exceed the Liberty's by no more than 5% or 2 ps. Against the tables of a MATCH raised only by the masked search after a long low phase, the transition ran 111.4 and 146.8 ps at tt against 98.0 and 119.0 ps stated, and 204.5 and 223.1 ps at ss against 128.5 and 179.2 ps. The same run printed:

| MATCH rise at 0.01 ns | tt, 1 fF | tt, 12 fF | ss, 1 fF | ss, 12 fF |
|---|---|---|---|---|
| Liberty transition (ps) | 111.5 | 145.4 | 202.4 | 217.4 |
| deck transition (ps) | 111.4 | 146.8 | 204.5 | 223.1 |
| Liberty delay (ps) | 833.1 | 902.7 | 1451.1 | 1552.5 |
| deck delay (ps) | 775.5 | 873.0 | 1335.9 | 1482.9 |

The deck's delays lie under the tables, whose slowest MATCH is the masked search after a MATCH, while the full match after a MISS gives the slowest transition.

The word's other constraints have second decks of their own, each one ngspice run on the extracted `cam_word` at tt with the limit read from the committed typical Liberty and a margin of 10 ps either side of it. `tests/char/test_word_constraints.py` holds the hold of a search line, the setup and hold of a write and the WL pulse (decks `cam_word_key_hold.sp`, `cam_word_write.sp` and `cam_word_pulse.sp` in `tests/cases/char`), and `tests/char/test_write_end_crosscheck.py` the least time from WL falling to CLK rising (`cam_word_write_end.sp`). The figures are what `python3 -m unittest -v` of each printed at 79eff53.

| Figure, quickest slews but where named | Liberty | 10 ps inside it | 10 ps outside it |
|---|---|---|---|
| SL7 hold of a rise, the whole key moving | 544.5 ps | MATCH 751.5 ps after CLK against 830.5 ps undisturbed, MISS under 14 mV | MATCH 813.2 ps, but MISS reaches 1.2 V |
| BL0 setup of a rise, WL slew 1 ns | 459.8 ps | bit 0 written | bit 0 not written |
| BL0 hold of a rise, WL slew 1 ns | -456.1 ps | bit 0 keeps its 1 | bit 0 loses it |
| WL pulse | 59.6 ps | every bit written | no bit written |
| WL fall to CLK rise | 251.0 ps | far-end miss 624.1 ps against 572.8 ps, full match 726.1 ps against 830.6 ps | far-end miss 641.4 ps, more than a tenth late |

Each test also holds its comparison against the doubled limit and the limit of the other edge or slew (437.7 and -434.0 ps for BL0's fall, 760.9 ps for the pulse at a 1 ns slew, 844.8 ps for WL's fall at a 1 ns slew), and every one of them lies outside its band. The whole key sets the hold of both edges of SL7 at the quickest slews, so a swap of the two cannot move that figure, and its test refuses the setup (-184.2 ps) instead. The write samples the data at one instant, so setup and hold of BL0 nearly cancel, and the test of each refuses the other's figure too. At the quickest slews rise and fall of BL0 differ by 3.6 ps, less than any margin could tell apart, so the write's decks run at a WL slew of 1 ns, where they differ by 22 ps.

The pulse between the table's index points has a deck of its own, `cam_word_pulse_slew.sp`, which `PulseBetweenSlewsTypical` and `PulseBetweenSlewsSlow` in `tests/char/test_word_constraints.py` run at tt and at ss, each against its own corner's Liberty. WL has a slew of 0.2 ns, and the pulse is the width that the table gives there read linearly between its neighbouring index points, as a timing analysis reads it. The pulse writes the complement of the stored word and then the word again, each bit's data set 0.3 ns before WL rises, and each write must leave every DICE node within 10% of its rail 1 ns after WL falls. Against the table of the two slews 0.01 and 1 ns, 191.6 ps at tt and 248.4 ps at ss wrote no bit. Against the committed table the pulse is 237.9 ps at tt and 292.8 ps at ss, peaks at 1.018 and 1.011 V, and both writes take every bit, as `python3 -m unittest -v tests/char/test_word_constraints.py` printed at e4b400f.

The same file holds a deck at tt and ss, `cam_word_late_moves.sp`, in which every pin that moves meets its own limit at once. It stores 0x72, apart from the characteriser's 0x55, and runs a full match four times with quick edges. Once undisturbed, once with every search line swapping at the latest hold of its edges, once with every search line settling on the match at the earliest setup, and once with a write of the complement word whose WL rises at the least time after CLK and falls 0.6 ns later. Each must raise MATCH within a tenth over the undisturbed delay with MISS under a tenth of VDD. The figures are what `python3 -m unittest -v tests/char/test_word_constraints.py` printed at 79eff53.

| Case, time after the CLK rise | tt | ss |
|---|---|---|
| undisturbed full match, MATCH (ps) | 831.5 | 1444.6 |
| whole key turning to a miss at 544.5 and 961.5 ps, MATCH (ps) and MISS peak (mV) | 772.1, 56.2 | 1374.7, 57.0 |
| whole key settling on the match at 184.2 and 295.6 ps, MATCH (ps) and MISS peak (mV) | 893.7, 6.8 | 1575.6, 29.7 |
| write from 983.6 and 1686.8 ps, MATCH (ps) and MISS peak (mV) | 831.5, 7.5 | 1444.6, 8.4 |
