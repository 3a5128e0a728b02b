# dcsl_sense_ph

`dcsl_sense_ph` senses the match line of one CAM word. It compares the pull-down on the match line ML, one conducting compare stack per mismatching bit, with a reference stack of about half that strength on the reference line MLR, and latches the answer on MATCH and MISS. It is the precharge-high gate of "Differential Current Switch Logic: A Low Power DCVS Logic Family", section "Differential Current Switch Logic", Figure 1, and the schematic keeps the report's device names T1 to T12. This note records the sizing on a word of eight `cam_bit` schematics, the layout, and the word run with the extracted gate. The gate is in its third sizing, made for the 71 fF lines of the drawn word. The two earlier sizings are summed up at the end.

## Circuit

- T1 and T4 precharge OUT and OUTB to VDD while the clock is low.
- T2, T3, T6 and T7 form the latch. T6 and T7 share the foot F, which T10 ties to VSS when ENL is high.
- T5 joins OUT to node A and is gated by OUTB, T8 joins OUTB to node B and is gated by OUT. These are the cut-off devices that lock the result in.
- T9 joins A to ML and T11 joins B to MLR, both gated by ENT. T12a and T12b clamp ML and MLR to VSS while CLKB is high.
- The reference stack runs from MLR to VSS. Its upper device is gated by ENT and its lower device by VDD. A replica of the same two devices sits on ML with its lower gate on VSS, so it never conducts but injects the same charge from ENT.
- A local phase generator makes CLKB, the buffered clock CLKBUF, ENT and ENL from CLK.
- OUT drives MISS and OUTB drives MATCH through two identical inverters, so the load outside the cell cannot unbalance the latch.

The precharge devices follow CLKBUF rather than CLK itself. A slow CLK edge then cannot leave the precharge half on while the latch decides, and the whole gate switches on the edges of its own generator.

## Phases

CLK rises, CLKB falls and releases the clamp, then CLKBUF rises and ends the precharge. Two inverters later ENT rises. Both outputs share charge with the clamped lines, equally because the lines and their loads are balanced, and the two paths start to pull OUT and OUTB apart. ENL rises after a delay chain of three inverters, the first two of them skewed with one long, narrow device each, and the latch foot T10 lets the latch regenerate. The falling output cuts off its partner's path through T5 or T8.

On the lines of the drawn word the charge sharing is not small. Each line carries about 71 fF against about 10 fF on each output, so OUT and OUTB fall to about 0.7 V before the lines settle. T2 and T3 then conduct, and T5 and T8 work as a cross-coupled pair whose sources reach the lines through T9 and T11. The gate starts to decide in that phase, before ENL, on the difference that the lines build up. ENL completes the decision and brings the low output to VSS. So the threshold offsets of T5, T8, T9 and T11 count against the steering as much as those of the latch, and we size them with it.

When CLK falls, CLKB rises and clamps the lines again. ENL is a NOR of CLKB and the end of the delay chain, so it falls with CLKB and not after the chain. CLKBUF falls and starts the precharge, and ENT falls after it. The short devices of the delay chain reset it within the low phase.

A fast and complete precharge matters here. Nodes A and B recharge through T5 and T8 as source followers while the outputs rise. When one output starts from VSS, after an evaluation, the two nodes end the low phase at slightly different levels, and the difference carries into the next evaluation as an offset that depends on the previous result. Wide precharge devices and a strong buffered clock keep it small, and a low phase of 1.0 ns gives the nodes time to settle at ss (finding G3 of the review table).

## Ports

| Port | Direction | Use |
|---|---|---|
| CLK | input | low precharges, high evaluates |
| ML | inout | match line of the word |
| MLR | inout | reference line of the word |
| MATCH | output | high after evaluation when the word matches the key |
| MISS | output | high after evaluation when at least one bit differs |
| VDD | supply | |
| VSS | ground | |

## Devices

All devices are `sg13_lv_nmos` and `sg13_lv_pmos`, NMOS bulk on VSS and PMOS bulk on VDD. Every finger is between 0.30 and 1.06 um wide, and a wider device is written with `m=`. The cell holds 39 devices.

| Device | Type | W (um) x fingers | L (um) | Role |
|---|---|---|---|---|
| T1, T4 | PMOS | 1.00 x 2 | 0.13 | precharge, gate CLKBUF |
| T2, T3 | PMOS | 1.00 x 2 | 0.13 | latch pull-up |
| T6, T7 | NMOS | 1.00 x 2 | 0.26 | latch pull-down on F |
| T10 | NMOS | 1.00 x 2 | 0.13 | latch foot, gate ENL |
| T5, T8 | NMOS | 1.00 x 6 | 0.13 | cut-off, gates OUTB and OUT |
| T9, T11 | NMOS | 1.00 x 6 | 0.13 | tree enable, gate ENT |
| T12a, T12b | NMOS | 1.00 | 0.13 | line clamp, gate CLKB |
| XREFERENCE_CLOCKED, XREFERENCE_BIAS | NMOS | 0.30 | 0.26 | reference stack on MLR, gates ENT and VDD |
| XREPLICA_CLOCKED, XREPLICA_OFF | NMOS | 0.30 | 0.26 | replica on ML, gates ENT and VSS |
| XMISS_N, XMATCH_N | NMOS | 1.00 | 0.13 | output inverters |
| XMISS_P, XMATCH_P | PMOS | 1.00 | 0.13 | output inverters |
| XCLKB_N, XCLKB_P | NMOS, PMOS | 1.00, 1.00 x 2 | 0.13 | CLK to CLKB |
| XCLKBUF_N, XCLKBUF_P | NMOS, PMOS | 1.00 x 2, 1.00 x 3 | 0.13 | CLKB to CLKBUF |
| XENTB_N, XENTB_P | NMOS, PMOS | 1.00, 1.00 | 0.13 | CLKBUF to ENTB |
| XENT_N, XENT_P | NMOS, PMOS | 1.00 x 2, 1.00 x 2 | 0.13 | ENTB to ENT |
| XDELAY1_N, XDELAY1_P | NMOS, PMOS | 0.30, 0.50 | 0.90, 0.13 | CLKBUF to DELAY1, slow fall |
| XDELAY2_N, XDELAY2_P | NMOS, PMOS | 1.00, 0.30 | 0.13, 0.90 | DELAY1 to DELAY2, slow rise |
| XDELAY3_N, XDELAY3_P | NMOS, PMOS | 1.00, 1.00 | 0.13 | DELAY2 to DELAY3 |
| XENL_NA, XENL_NB | NMOS | 0.74 | 0.13 | NOR of CLKB and DELAY3 into ENL |
| XENL_PA, XENL_PB | PMOS | 1.00 x 2 | 0.13 | NOR of CLKB and DELAY3 into ENL |

How the sizes were chosen:

- The compare stacks of `cam_bit` are fixed at two 0.50 um devices.
- T5, T8, T9 and T11 are six fingers each. Their threshold offsets shift the charge that each output hands to its line, and in the second sizing one or two sigmas of them turned the full match. Six fingers lower the offset of each pair from 10.8 to 6.2 mV sigma. The offset study below shows what each pair takes.
- The reference devices are the narrowest we draw, with the length that keeps the path ratio inside its window at both corners, 1.88 at tt and 2.01 at ss. The replica copies them exactly.
- T6 and T7 are long for a small offset. T2 and T3 are two fingers each, which lowers their offset and restores the high output quickly after the decision.
- The output inverters are one full finger in each zone, enough to bring MATCH and MISS to their rails through the 5 fF load within the high phase at ss.
- The long devices of the delay chain are 0.90 um, which makes ENL trail ENT by about 0.6 ns at tt and 1.0 ns at ss on the word. The lines need that long to part far enough before the pairs decide.
- The devices after each slow node of the delay chain are full fingers, and so are the clamps. A write edge on WL kicks MLR below VSS through the 31.96 fF between their lines (the word of the `extract` stage of `.ci/run` at af37a6e), and the clamp must bring it back within the low phase (finding W1 of the review table).
- The high phase is 2.0 ns, since at ss the outputs of the extracted word arrive up to 1.61 ns after CLK. The low phase is 1.0 ns, for nodes A and B (finding G3).

## Word bench

`benches/ph_word_schematic.py` simulates one word of eight `cam_bit` schematics and the gate's schematic, one ngspice run a corner (or a mismatch sample), each in its own folder under `build/bench/ph_word_schematic/`.

- ML and MLR each carry the wire of eight cells of 13.44 um on Metal3, bit 0 next to the gate and bit 7 at the far end. The extracted `cam_word` carries 71.54 fF of wiring on ML, 31.18 fF of it to MLR beside it. The bench spreads both over the eight cells, the share between the lines as a capacitor from ML to MLR and the rest to ground. The resistance is the kit's OpenROAD RC fit for Metal3 (in its LibreLane configuration), 1.54 ohm/um, 166 ohm a line.
- WL, BL and BLB write the stored word before the first evaluation, a 1 in bits 0, 2, 4 and 6 and a 0 in the others. The bits start from the complement, so the write flips every one.
- SL and SLB change with 100 ps ramps at the end of each falling CLK edge, to the key of the next evaluation.
- MATCH and MISS each carry 5 fF, a match latch input and its wire.
- The case list is a full match, a one-bit mismatch at each of the eight positions, a full mismatch, the two alternating patterns (bits 0, 2, 4, 6 and bits 1, 3, 5, 7 mismatching), then a full mismatch followed by a full match, and the far-end one-bit mismatch followed by a full match. Two masked searches follow that match, bits 4 to 7 masked and then all eight, each directly after a MATCH result. Last come a far-end one-bit mismatch and a full match, each directly after a write of the stored word whose WL falls at the least time before CLK rises that the word's Liberty states at the bench's edges. Twenty evaluations in all.
- An evaluation is wrong when MATCH or MISS lies more than 10% of VDD from its expected rail at the end of evaluation, where CLK starts to fall.
- `steer_mv` is OUT less OUTB when ENL crosses VDD/2, signed towards the right answer. It is printed for every evaluation, `e01_full_match.steer_mv` to `e20_write_then_full_match.steer_mv`, with the least as `steer_mv_min` and its evaluation as `steer_mv_min_evaluation`. `resolve_ps` runs from ENL at VDD/2 to OUT and OUTB lying VDD/2 apart, and is negative where they part before ENL. It and `clk_to_output_ps` are printed for the first full match and for the far-end one-bit mismatch that follows the one-bit mismatch at bit 6.
- `ph_paths` is a DC operating point in the same ngspice run. OUT and OUTB are held at VDD, ENL at VSS, CLK high, and the far bit mismatches with every other search pair active. The currents drawn from OUT and OUTB are the mismatch path (T5, T9 and one compare stack) and the reference path (T8, T11 and the reference stack).
- `tests/char/test_word_bench_crosscheck.py` runs the bench's deck once at tt with its waveforms saved and finds each instant in them apart from ngspice's measures. At 7692cba every `steer_mv` of the twenty evaluations, and `resolve_ps` and `clk_to_output_ps` of the two named ones, agreed with the bench within 0.001 mV or ps, while a doubled figure, the other sign, ENL's fall and the other output lay outside.
- The deck finds its operating point by gmin stepping (`.option noopiter`). The direct attempt met a singular matrix at an inner node of a kit device in some samples, which the bench counts as a failed run.

The clock has a 0.05 ns slew (20% to 80%), a high phase of 2.0 ns and a low phase of 1.0 ns, 50% to 50%.

`--gate-netlist PATH` runs another netlist of the gate in the word, such as the one `signoff extract` writes, in place of the schematic. The bench connects it by port name, so its ports may come in any order, but they must be CLK, ML, MLR, MATCH, MISS, VDD and VSS with none missing and none added. The netlist must also keep the nets OUT, OUTB, ENT and ENL, which the deck probes. The latch offset still comes from the schematic. The path study rewrites the schematic's named devices, so with another netlist the bench leaves it out and refuses `--samples`. The report names the gate netlist that ran.

`--write-end NS` writes before the evaluations that follow a write with WL falling NS ns before CLK rises, in place of the time that the word's Liberty states.

`--offset DEVICE=MV` raises the gate of one named device of the schematic by MV millivolts through a source in series, which acts on an NMOS as a threshold lower by that much. It runs without path study and samples.

## Results at tt and ss

From `python3 benches/ph_word_schematic.py --samples 30 --sample-corners tt ss --jobs 6` at eafb333, nominal devices. That commit's case list held the sixteen evaluations before the masked searches and the writes. The offset and slew studies below ran the same sixteen.

| Figure | tt | ss |
|---|---|---|
| `wrong`, 16 evaluations | 0 | 0 |
| `ent_to_enl_ps` | 577.63 | 962.00 |
| `full_match.steer_mv` | 453.61 | 276.23 |
| `full_match.resolve_ps` | 46.04 | 129.29 |
| `full_match.clk_to_output_ps`, CLK to MATCH | 780.88 | 1339.83 |
| `miss_bit7.steer_mv` | 783.07 | 709.43 |
| `miss_bit7.resolve_ps` | -58.86 | -90.49 |
| `miss_bit7.clk_to_output_ps`, CLK to MISS | 668.36 | 1094.10 |
| `ml_max_mv`, highest ML | 299.82 | 264.72 |
| `mlr_max_mv`, highest MLR | 283.23 | 251.27 |
| `cpu_s`, one run | 49.7 | 43.7 |

The far-end one-bit mismatch has parted its outputs by VDD/2 before ENL at both corners. The full match is the slower case at both corners, and parts after ENL.

With the whole case list of twenty evaluations, `python3 benches/ph_word_schematic.py --jobs 2` at 7692cba printed the same figures for the first sixteen and these for the rest, with no wrong evaluation at either corner.

| Figure | tt | ss |
|---|---|---|
| `write_end_ps`, the least WL to CLK time that the Liberty states at the bench's edges | 289.2 | 418.0 |
| `e17_masked_far_half.steer_mv` | 416.41 | 229.83 |
| `e18_masked_all.steer_mv` | 374.61 | 215.21 |
| `e19_write_then_miss_bit7.steer_mv` | 827.36 | 789.50 |
| `e20_write_then_full_match.steer_mv` | 523.47 | 368.43 |
| `steer_mv_min`, at evaluation 18 | 374.61 | 215.21 |
| `cpu_s`, one run | 52.1 | 50.1 |

## Path currents

From the same run.

| Figure | tt | ss |
|---|---|---|
| `ph_paths.mismatch_ua` | 86.77 | 46.33 |
| `ph_paths.reference_ua` | 46.14 | 23.02 |
| `ph_paths.ratio` | 1.88 | 2.01 |

Both ratios lie inside the window of 1.8 to 2.2. A second deck, `tests/char/test_paths_crosscheck.py`, holds OUT and OUTB the same way and reads the two currents through zero-volt sources between T9 and ML and between T11 and MLR. At 7692cba it printed 86.774 and 46.137 uA and a ratio of 1.8808 at tt, the bench's figures, and a doubled current or the paths swapped lie far outside its 1%. The six-finger paths pass more current than the two-finger paths of the second sizing (78.91 uA at tt), and the reference is 0.26 um long against 0.29 um before, to keep the ratio near the middle.

## Latch offset and steered difference

We take the latch offset from the kit's Pelgrom coefficients, the threshold mismatch parameters of its mismatch model file: 3.9 mV um for `sg13_lv_nmos` and 2.2 mV um for `sg13_lv_pmos`, divided by the square root of W L m. Each pair contributes the root sum of squares of its two devices, and we add the NMOS pair T6, T7 and the PMOS pair T2, T3 in full. That bounds the offset from above, since each pair's share of the decision is less than one.

The bench prints `latch_sigma_mv = 9.78`, which does not depend on the corner, so four sigma is 39.12 mV. `tests/char/test_latch_crosscheck.py` measures the same pairs in one operating point of 400 copies of each, diode-connected at equal currents on the kit's mismatch section at tt with seed 1. At 7692cba it printed 7.18 mV for T6 and T7 against 7.65 mV from the coefficients, and 6.04 mV for T2 and T3 against 6.10 mV. The sample sigma of 400 copies lies within 11.6% of the true one at 99.9% confidence, and both pairs fall inside that band. Both cases steer far more than that at both corners.

The latch pairs are not the only offset that counts, since the decision starts before ENL (see Phases). We raised the gate of one device at a time with `--offset` and looked for the smallest offset that turns the full match, the case that a stronger T5 or T9 harms. The second sizing ran on its own schematic (`git show 47123d5:cells/dcsl_sense_ph/dcsl_sense_ph.spice`) at its own phases, `--high 1.4 --low 0.6`.

| Sizing | Device raised | Offset (mV) | tt `wrong` | ss `wrong` | tt `full_match.steer_mv` | ss `full_match.steer_mv` |
|---|---|---|---|---|---|---|
| second | none | 0 | 1 | 2 | 166.14 | 103.00 |
| second | T5 | 10 | 0 | 0 | 69.70 | 23.47 |
| second | T5 | 20 | 3 | 3 | -31.87 | -60.85 |
| second | T9 | 10 | 0 | 0 | 57.38 | 17.12 |
| second | T9 | 20 | 3 | 1 | -49.51 | -67.86 |
| third | none | 0 | 0 | 0 | 453.61 | 276.23 |
| third | T5 | 20 | 0 | 0 | 227.13 | 95.80 |
| third | T5 | 30 | 0 | 0 | 108.99 | 3.67 |
| third | T5 | 40 | 3 | 3 | -16.65 | -95.27 |
| third | T9 | 20 | 0 | 0 | 87.16 | 5.40 |
| third | T9 | 30 | 3 | 3 | -68.79 | -113.71 |

Each row is `python3 benches/ph_word_schematic.py --offset XT5=20 --jobs 6` or the like at eafb333, and for the second sizing the same with `--schematic` naming a copy of its schematic and `--high 1.4 --low 0.6`. A wrong count of 3 is the three full matches of the case list read as MISS. The second sizing's wrong evaluations without offset are one-bit misses on these lines, which a stronger T5 or T9 helps.

In the second sizing an offset between 10 and 20 mV on T5 or T9 alone turns the full match, one to two sigmas of the pair's 10.8 mV. In the third it takes between 30 and 40 mV on T5 and between 20 and 30 mV on T9, three to six sigmas of the pair's 6.2 mV. A sample draws all of them at once, and the latch pairs besides, so the margin is set on the samples below.

The other devices of the gate count for less. Each row is one run of the third sizing.

| Device raised | Offset (mV) | tt `full_match.steer_mv` | ss `full_match.steer_mv` | tt `miss_bit7.steer_mv` | ss `miss_bit7.steer_mv` |
|---|---|---|---|---|---|
| none | 0 | 453.61 | 276.23 | 783.07 | 709.43 |
| XREFERENCE_BIAS | 15 | 458.76 | 280.84 | 781.40 | 707.78 |
| XREFERENCE_CLOCKED | 15 | 463.13 | 283.66 | 779.58 | 706.49 |
| T2 | 10 | 390.31 | 233.70 | 811.30 | 735.10 |
| T6 | 10 | 453.61 | 276.30 | 787.33 | 715.06 |

One sigma on a reference device, 14 mV, moves the steering by under 10 mV. T6 hardly counts, as the decision is made before ENL, while 10 mV on T2, 1.6 sigmas of its pair, takes 63 mV from the full match at tt.

## Mismatch

The mismatch runs use the kit's sections `mos_tt_mismatch` and `mos_ss_mismatch` of `cornerMOSlv.lib`, with `.option seed=N` for seeds 1 to N. Every device of the word varies, the bits included. From the run of the results above.

| Figure | tt | ss |
|---|---|---|
| `mismatch.samples` | 30 | 30 |
| `mismatch.wrong` | 0 | 0 |
| `mismatch.steer_mv_min`, both cases | 129.24 | 35.88 |
| `mismatch.cpu_s_per_sample` | 47.1 | 42.8 |

The smallest steering at each corner is that of the full match of seed 17. At ss it lies under four latch sigmas, and the decision was still right.

## CLK slew study

Each slew widens both phases by its longer ramp, so CLK spends the same time at each rail as at 0.05 ns. The 0.05 ns point is the run of the results and mismatch tables above, with thirty samples a corner. At 0.5 and 2.5 ns we ran ten samples a corner, each command at eafb333.

| CLK slew (ns) | Command | Corner | `wrong`, nominal | `mismatch.wrong` | `mismatch.steer_mv_min` | `full_match.steer_mv`, nominal | `ent_to_enl_ps`, nominal | `cpu_s`, nominal |
|---|---|---|---|---|---|---|---|---|
| 0.5 | `python3 benches/ph_word_schematic.py --slew 0.5 --samples 10 --sample-corners tt ss --jobs 6` | tt | 0 | 0 of 10 | 224.38 | 447.49 | 576.09 | 55.2 |
| 0.5 | same | ss | 0 | 0 of 10 | 89.82 | 274.09 | 960.34 | 50.1 |
| 2.5 | `python3 benches/ph_word_schematic.py --slew 2.5 --samples 10 --sample-corners tt ss --jobs 6` | tt | 0 | 0 of 10 | 229.64 | 444.11 | 575.09 | 77.0 |
| 2.5 | same | ss | 0 | 0 of 10 | 94.08 | 271.33 | 957.37 | 73.6 |

The steering of the full match and the delay from ENT to ENL hardly move with the slew, since the gate's phases come from its own generator and not from the shape of CLK. The word decides right at 2.5 ns, but the gate states 1.3 ns, where the word's Liberty index stops. Past it, the rise transition of MATCH at ss departs from the characteriser's table model by more than its 2% (characterisation notes).

## Layout

CISLA draws the gate from `cells/dcsl_sense_ph/dcsl_sense_ph.sym` on the row template, and its grid router wires the nets that the source leaves open. It is an array leaf, so its LEF says CLASS BLOCK.

| Item | Value |
|---|---|
| Size | 80 sites, 38.40 by 5.04 um, 193.54 um2 |
| Core | T1 to T11 mirrored about the VSS contact of the foot T10 at x = 10.80, the OUT half on the left |
| Tree strips | T9 then T5 in one strip on the OUT side, T8 then T11 mirrored on the OUTB side, six fingers each |
| Output inverters | MISS at the left end of the core, MATCH at the right end, mirrored |
| Phase generator | right of the core, in the order ENT, ENTB, CLKBUF, the delay chain, the ENL NOR, CLKB |
| Line devices | T12a and T12b in one strip under the CLKB half of the NOR, the replica and reference in one strip at the right end, mirrored about their shared source |
| Routing | Metal1 and Metal2 with Via1, Metal2 on the diffusion columns only |

The signoff figure `dcsl_sense_ph.area_um2` is 221.37 um2, since signoff measures a block over all its drawn layers, the wells' overhang of the cell edge included.

- Each tree strip runs from its line to its output. Six T9 fingers share three ML diffusions and four A diffusions, and the last A diffusion starts the six T5 fingers. The six ENT gates share one poly comb and one pad, and so do the six OUTB gates. Node A is one Metal1 wire above the pads.
- Each inverter of the generator has its NMOS and PMOS gates in one column, so its input and its output are each one straight Metal1 wire. The long devices of the delay chain have their own pitch, and their strips are offset so that the drains still line up.
- A pad sits beside its gate, towards a source, wherever a drain next to it must rise through the pad band.
- The source names every local link as a Metal1 wire of its own: the inverters, the links between stages, node A, node B, the foot's F links, the vertical OUT and OUTB wires of T6 to T1 and T7 to T4, and the CLKBUF bar across the centre to both precharge pads. The router wires only OUT, OUTB, ENT, ENL, CLKB, CLKBUF, STACK, F, DELAY3 and the risers of ML and MLR, in about 2 s.
- ML and MLR reach the row's Metal3 lines as in `cam_bit`, ML at y = 1.26 and MLR at y = 0.84, each piece with a Metal2 riser. The lines join the pieces, so the clamps and the reference strip sit next to the generator that drives them.

The core is placed mirror-symmetric, but the router's wiring is not, and the word is sensitive to it (finding G2 of the review table). We routed the committed placement under 13 net orders and ran each extracted word once at tt. Nine read the full match as MISS, and the order in the source gave the best steering of the four that passed. The wiring capacitance of that order is as follows, summed from the `Cw` capacitors of `build/extracted/dcsl_sense_ph.spice`, which the `extract` stage of `.ci/run` wrote at af37a6e.

| Net | OUT side (fF) | OUTB side (fF) |
|---|---|---|
| OUT, OUTB | 10.38 | 9.02 |
| A, B | 3.83 | 4.45 |
| ML, MLR | 2.17 | 1.95 |
| OUT to B, OUTB to A | 0.31 | 0.32 |

OUT and OUTB lie 2.940 um apart between their NMOS diffusions and between their PMOS diffusions, and 3.567 um apart across the wells. `cisla spacing` printed these figures in the `output spacing` stage of `.ci/run` at af37a6e, and `tests/spacing_readback.py` measures the same pairs on the GDS with KLayout.

signoff's `drc`, `lvs`, `pex`, `lef` and `original` pass for the gate in `make check`. Its logic is left to the `ph_word` bench on `cam_word`, and `cells/dcsl_sense_ph/dcsl_sense_ph.v` is its model for the word's Verilog.

## Extracted gate in the word

The `word` stage of `make check` runs `benches/ph_word_schematic.py --gate-netlist build/extracted/dcsl_sense_ph.spice`, the word of eight `cam_bit` schematics with the extracted gate in place of its schematic. It runs without mismatch samples and path study, as the word bench section explains. The figures are those that the `word` stage of `.ci/run` printed at 7692cba, with the twenty evaluations of the case list.

| Figure | tt | ss |
|---|---|---|
| `wrong`, 20 evaluations | 0 | 0 |
| `steer_mv_min`, at evaluation 18 (all eight bits masked) | 491.13 | 316.92 |
| `ent_to_enl_ps` | 628.84 | 1066.07 |
| `full_match.steer_mv` | 520.44 | 345.81 |
| `full_match.resolve_ps` | 33.85 | 104.66 |
| `full_match.clk_to_output_ps`, CLK to MATCH | 836.71 | 1459.11 |
| `miss_bit7.steer_mv` | 870.35 | 798.34 |
| `miss_bit7.resolve_ps` | -103.38 | -167.93 |
| `miss_bit7.clk_to_output_ps`, CLK to MISS | 692.45 | 1151.76 |

The first sixteen evaluations give the same figures as before the masked searches and the writes joined the list. The search with all eight bits masked steers least at both corners, and the two searches after a write steer as much as the same searches without one. The wiring slows the generator, so ENL trails ENT by 51 ps more at tt and 104 ps more at ss than in the schematic. The full match steers more than with the schematic gate. OUT of the drawn gate is the heavier output (see Layout), which the net-order trial of finding G2 showed to favour the full match.

We ran the extracted gate at the slower CLK slews once, without mismatch samples, each command at eafb333 on the gate that the `extract` stage of `.ci/run` wrote there.

| CLK slew (ns) | Command | Corner | `wrong` | `full_match.steer_mv` | `miss_bit7.steer_mv` | `ent_to_enl_ps` |
|---|---|---|---|---|---|---|
| 0.5 | `python3 benches/ph_word_schematic.py --gate-netlist build/extracted/dcsl_sense_ph.spice --slew 0.5 --jobs 6` | tt | 0 | 511.36 | 888.73 | 627.20 |
| 0.5 | same | ss | 0 | 340.89 | 824.88 | 1064.28 |
| 2.5 | `python3 benches/ph_word_schematic.py --gate-netlist build/extracted/dcsl_sense_ph.spice --slew 2.5 --jobs 6` | tt | 0 | 499.32 | 905.88 | 626.41 |
| 2.5 | same | ss | 0 | 328.78 | 836.90 | 1060.55 |

The ENT to ENL delay moves by under 6 ps over the three slews, and the steering by under 40 mV.

The drawn word is the real test of the gate. The `ph_word` and `ph_paths` benches on the extracted `cam_word` are in the `cam_word` notes.

## Earlier sizings

Each column gives what the bench printed for that sizing on the line model of its time, so the same commands give other figures today.

- The first sizing had clamps of 0.30 um, DELAY2_N and DELAY3_N of 0.50 um, DELAY3_P of 0.74 um, two fingers of T5, T8, T9 and T11, and reference devices 0.29 um long. It took 18.3 fF a line from the kit's RC fit and stated phases of 1.1 ns high and 0.6 ns low.
- The second sizing widened the clamps and the devices after the slow nodes of the delay chain for the 67 fF of the drawn word, and stated a high phase of 1.4 ns. On the extracted `cam_word` it met `ph_eval`, but 9 of 30 samples at tt decided wrongly.

| Figure | first, tt | first, ss | second, tt | second, ss |
|---|---|---|---|---|
| `wrong`, 16 evaluations | 0 | 0 | 1 | 0 |
| `ent_to_enl_ps` | 237.60 | 389.00 | 308.70 | 503.36 |
| `full_match.steer_mv` | 126.84 | 93.10 | 256.23 | 157.53 |
| `miss_bit7.steer_mv` | 127.17 | 107.80 | 44.20 | 6.23 |

The first sizing chose its low phase of 0.6 ns on lines of 18.3 fF, where the far-end mismatch kept half its steering down to 0.4 ns. On the lines of the drawn word that was too short at ss (finding G3 of the review table).

## Open points

- The margin of the full match depends on how the router wires the two halves (finding G2). We keep the best net order of a trial of 13. OUT is 1368 aF heavier than OUTB, past the 742 aF that `ph_balance` allows (balance notes).
- The ENT to ENL delay is about 0.6 ns at tt and 1.0 ns at ss, far above the plan's estimate of 200 to 300 ps, and the phases are 2.0 ns high and 1.0 ns low.
- At ss the full match of one schematic sample steers 35.88 mV, under four latch sigmas, though it decides right.
- The cell is 80 sites wide, against 61 for the second sizing, mostly for the six-finger tree strips.
