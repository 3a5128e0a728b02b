# dcsl_sense_ph

`dcsl_sense_ph` senses the match line of one CAM word. It compares the pull-down on the match line ML, one conducting compare stack per mismatching bit, with a reference stack of about half that strength on the reference line MLR, and latches the answer on MATCH and MISS. It is the precharge-high gate of "Differential Current Switch Logic: A Low Power DCVS Logic Family", section "Differential Current Switch Logic", Figure 1, and the schematic keeps the report's device names T1 to T12. This note records the schematic sizing on a word of eight `cam_bit` schematics, the layout, the same word run with the extracted gate, and the second sizing that the extracted `cam_word` asked for.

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

When CLK falls, CLKB rises and clamps the lines again. ENL is a NOR of CLKB and the end of the delay chain, so it falls with CLKB and not after the chain. CLKBUF falls and starts the precharge, and ENT falls after it. The short devices of the delay chain reset it within the low phase.

A fast and complete precharge matters here. Nodes A and B recharge through T5 and T8 as source followers while the outputs rise. When one output starts from VSS, after an evaluation, the two nodes end the low phase at slightly different levels, and the difference carries into the next evaluation as an offset that depends on the previous result. Wide precharge devices and a strong buffered clock keep it small at the low phase we state.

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
| T5, T8 | NMOS | 1.00 x 2 | 0.13 | cut-off, gates OUTB and OUT |
| T9, T11 | NMOS | 1.00 x 2 | 0.13 | tree enable, gate ENT |
| T12a, T12b | NMOS | 1.00 | 0.13 | line clamp, gate CLKB |
| XREFERENCE_CLOCKED, XREFERENCE_BIAS | NMOS | 0.30 | 0.29 | reference stack on MLR, gates ENT and VDD |
| XREPLICA_CLOCKED, XREPLICA_OFF | NMOS | 0.30 | 0.29 | replica on ML, gates ENT and VSS |
| XMISS_N, XMATCH_N | NMOS | 1.00 | 0.13 | output inverters |
| XMISS_P, XMATCH_P | PMOS | 1.00 | 0.13 | output inverters |
| XCLKB_N, XCLKB_P | NMOS, PMOS | 1.00, 1.00 x 2 | 0.13 | CLK to CLKB |
| XCLKBUF_N, XCLKBUF_P | NMOS, PMOS | 1.00 x 2, 1.00 x 3 | 0.13 | CLKB to CLKBUF |
| XENTB_N, XENTB_P | NMOS, PMOS | 1.00, 1.00 | 0.13 | CLKBUF to ENTB |
| XENT_N, XENT_P | NMOS, PMOS | 1.00 x 2, 1.00 x 2 | 0.13 | ENTB to ENT |
| XDELAY1_N, XDELAY1_P | NMOS, PMOS | 0.30, 0.50 | 0.45, 0.13 | CLKBUF to DELAY1, slow fall |
| XDELAY2_N, XDELAY2_P | NMOS, PMOS | 1.00, 0.30 | 0.13, 0.45 | DELAY1 to DELAY2, slow rise |
| XDELAY3_N, XDELAY3_P | NMOS, PMOS | 1.00, 1.00 | 0.13 | DELAY2 to DELAY3 |
| XENL_NA, XENL_NB | NMOS | 0.74 | 0.13 | NOR of CLKB and DELAY3 into ENL |
| XENL_PA, XENL_PB | PMOS | 1.00 x 2 | 0.13 | NOR of CLKB and DELAY3 into ENL |

How the sizes were chosen:

- The compare stacks of `cam_bit` are fixed at two 0.50 um devices. T5, T9, T8 and T11 are two fingers each, so that the stacks rather than the cut-off and enable devices set the path currents.
- The reference devices are the narrowest we draw, lengthened until the path ratio sits near the middle of its window at both corners. The replica copies them exactly.
- T6 and T7 are long for a small offset. T2 and T3 are two fingers each, which lowers their offset and restores the high output quickly after the decision.
- The output inverters are one full finger in each zone, enough to bring MATCH and MISS to their rails through the 5 fF load within the high phase at ss.
- The delay from ENT to ENL sets how far the paths steer OUT and OUTB apart before the latch fires. A shorter chain steered less at both corners, a longer one steered more but added its length to every evaluation.
- The clamps are full fingers. A write edge on WL kicks MLR below VSS through the 30 fF between their lines, and the clamp must bring it back within the low phase (finding W1 of the review table).
- The devices after each slow node of the delay chain are full fingers as well. They load DELAY1 and DELAY2, so that ENL trails ENT longer on lines of 67 fF.

## Word bench

`benches/ph_word_schematic.py` simulates one word of eight `cam_bit` schematics and the gate's schematic, one ngspice run a corner (or a mismatch sample), each in its own folder under `build/bench/ph_word_schematic/`.

- ML and MLR each carry the wire of eight cells of 13.44 um on Metal3. The capacitance is the 67.10 fF that ML carries in the extracted `cam_word`, spread over the eight cells, and the resistance is the kit's OpenROAD RC fit for Metal3 (in its LibreLane configuration), 1.54 ohm/um, so each line has 67.1 fF and 166 ohm in eight segments. Bit 0 sits next to the gate and bit 7 at the far end. The gate was first sized with the RC fit's 0.183 fF/um, 18.3 fF a line, which the extracted word showed to be almost four times too little (finding W9 of the review table).
- WL, BL and BLB write the stored word before the first evaluation, a 1 in bits 0, 2, 4 and 6 and a 0 in the others. The bits start from the complement, so the write flips every one.
- SL and SLB change with 100 ps ramps at the end of each falling CLK edge, to the key of the next evaluation.
- MATCH and MISS each carry 5 fF, a match latch input and its wire.
- The case list is a full match, a one-bit mismatch at each of the eight positions, a full mismatch, the two alternating patterns (bits 0, 2, 4, 6 and bits 1, 3, 5, 7 mismatching), then a full mismatch followed by a full match, and the far-end one-bit mismatch followed by a full match.
- An evaluation is wrong when MATCH or MISS lies more than 10% of VDD from its expected rail at the end of evaluation, where CLK starts to fall.
- `steer_mv` is OUT less OUTB when ENL crosses VDD/2, signed towards the right answer. `resolve_ps` runs from ENL at VDD/2 to OUT and OUTB lying VDD/2 apart. Both are printed for the first full match and for the far-end one-bit mismatch, which follows the one-bit mismatch at bit 6.
- `ph_paths` is a DC operating point in the same ngspice run. OUT and OUTB are held at VDD, ENL at VSS, CLK high, and the far bit mismatches with every other search pair active. The currents drawn from OUT and OUTB are the mismatch path (T5, T9 and one compare stack) and the reference path (T8, T11 and the reference stack).

The clock has a 0.05 ns slew (20% to 80%), a high phase of 1.4 ns and a low phase of 0.6 ns, 50% to 50%. On the extracted `cam_word` at ss the outputs arrive 1.05 ns after CLK, and at a high phase of 1.1 ns ten of its evaluations had not settled. The section on clock phases of the first sizing shows how the low phase was chosen.

`--gate-netlist PATH` runs another netlist of the gate in the word, such as the one `signoff extract` writes, in place of the schematic. The bench connects it by port name, so its ports may come in any order, but they must be CLK, ML, MLR, MATCH, MISS, VDD and VSS with none missing and none added. The netlist must also keep the nets OUT, OUTB, ENT and ENL, which the deck probes. The latch offset still comes from the schematic. The path study rewrites the schematic's named devices, so with another netlist the bench leaves it out and refuses `--samples`. The report names the gate netlist that ran. A copy of the schematic with its ports reordered and its devices renamed X0 to X38 gave the same figures as the schematic at tt and ss.

## Results at tt and ss

From `python3 benches/ph_word_schematic.py --jobs 2`, nominal, with lines of 67.1 fF and a high phase of 1.4 ns.

| Figure | tt | ss |
|---|---|---|
| `wrong`, 16 evaluations | 1 | 0 |
| `ent_to_enl_ps` | 308.70 | 503.36 |
| `full_match.steer_mv` | 256.23 | 157.53 |
| `full_match.resolve_ps` | 63.02 | 138.12 |
| `full_match.clk_to_output_ps`, CLK to MATCH | 531.99 | 881.31 |
| `miss_bit7.steer_mv` | 44.20 | 6.23 |
| `miss_bit7.resolve_ps` | 128.55 | 310.75 |
| `miss_bit7.clk_to_output_ps`, CLK to MISS | 587.76 | 1019.39 |
| `ml_max_mv`, highest ML | 142.19 | 125.81 |
| `mlr_max_mv`, highest MLR | 151.47 | 125.59 |
| `cpu_s`, one run | 66.2 | 46.4 |

At tt the one-bit mismatch at bit 6 reads MATCH, and at ss the far-end one-bit mismatch steers 6.23 mV, under one latch sigma. On lines of 67 fF the one-bit mismatch has far less margin than the full match. The extracted gate in the same word decides every case right (below), so the schematic falls short where the layout's own wiring does not, but the margin of the one-bit mismatch is too small in both. The gate needs another sizing for the lines of the drawn word.

## Path currents

From the same run. The clamps and the delay chain do not take part, so the figures are those of the first sizing too.

| Figure | tt | ss |
|---|---|---|
| `ph_paths.mismatch_ua` | 78.91 | 42.32 |
| `ph_paths.reference_ua` | 41.05 | 20.36 |
| `ph_paths.ratio` | 1.92 | 2.08 |

Both ratios lie inside the window of 1.8 to 2.2.

## Latch offset and steered difference

We take the latch offset from the kit's Pelgrom coefficients, the threshold mismatch parameters of its mismatch model file: 3.9 mV um for `sg13_lv_nmos` and 2.2 mV um for `sg13_lv_pmos`, divided by the square root of W L m. Each pair contributes the root sum of squares of its two devices, and we add the NMOS pair T6, T7 and the PMOS pair T2, T3 in full. That bounds the offset from above, since each pair's share of the decision is less than one.

The bench prints `latch_sigma_mv = 9.78`, which does not depend on the corner, so four sigma is 39.12 mV. In the results table the far-end one-bit mismatch steers less than that at both corners, and the full match more.

## First sizing

The tables below come from the first sizing, with T12a and T12b of 0.30 um, DELAY2_N and DELAY3_N of 0.50 um, DELAY3_P of 0.74 um, lines of 18.3 fF from the kit's RC fit and a high phase of 1.1 ns. The bench gave these figures with those values, so the same commands give other figures today.

| Figure | tt | ss |
|---|---|---|
| `wrong`, 16 evaluations | 0 | 0 |
| `ent_to_enl_ps` | 237.60 | 389.00 |
| `full_match.steer_mv` | 126.84 | 93.10 |
| `miss_bit7.steer_mv` | 127.17 | 107.80 |
| `full_match.clk_to_output_ps`, CLK to MATCH | 496.28 | 815.34 |
| `miss_bit7.clk_to_output_ps`, CLK to MISS | 482.51 | 779.51 |

### Clock phases

The high phase must cover ENT, the ENL delay, the resolution and the output inverter at ss. The low phase must restore OUT and OUTB, clamp the lines and reset the delay chain. Each row is one run with the named option, the other phase at its stated value.

| Command | tt `wrong` | ss `wrong` | ss `miss_bit7.steer_mv` |
|---|---|---|---|
| `python3 benches/ph_word_schematic.py --high 1.0` | 0 | 0 | 109.48 |
| `python3 benches/ph_word_schematic.py --high 0.9` | 0 | 1 | 111.65 |
| `python3 benches/ph_word_schematic.py --low 0.5` | 0 | 0 | 89.45 |
| `python3 benches/ph_word_schematic.py --low 0.4` | 0 | 0 | 53.74 |
| `python3 benches/ph_word_schematic.py --low 0.3` | 0 | 0 | 47.44 |

A high phase of 0.9 ns leaves the first full match with MATCH short of its rail at ss, so we state 1.1 ns, one step above the last passing value. The low phase fails no evaluation down to 0.3 ns, but the far-end mismatch, which follows a mismatch, loses steering as the nodes A and B have less time to settle. At 0.4 ns it keeps half the steering it has at 0.6 ns. We state 0.6 ns, where the mismatch samples below pass at both corners.

### Mismatch

The mismatch runs use the kit's sections `mos_tt_mismatch` and `mos_ss_mismatch` of `cornerMOSlv.lib`, with `.option seed=N` for seeds 1 to N. Every device of the word varies, the bits included. From the run of the results above.

| Figure | tt | ss |
|---|---|---|
| `mismatch.samples` | 30 | 30 |
| `mismatch.wrong` | 0 | 0 |
| `mismatch.steer_mv_min`, both cases | 53.95 | 26.89 |
| `mismatch.cpu_s_per_sample` | 59.2 | 54.2 |

Under mismatch the steered difference spreads far more than the latch offset alone would make it. The smallest value at ss, for the full match of seed 17, is in the right direction but below four latch sigmas. Before ENL the steering already runs through the cross-coupled pairs T2, T3 and T5, T8 and through the path devices, so their mismatch reaches `steer_mv` as well. We have not yet split the spread by device. The decision stayed right in all 960 evaluations.

### CLK slew study

Each slew widens both phases by its longer ramp, so CLK spends the same time at each rail as at 0.05 ns. The 0.05 ns point is the run of the results and mismatch tables above, with thirty samples a corner. At 0.5 and 2.5 ns we ran ten samples a corner.

| CLK slew (ns) | Command | Corner | `wrong`, nominal | `mismatch.wrong` | `mismatch.steer_mv_min` | `full_match.steer_mv`, nominal | `ent_to_enl_ps`, nominal | `cpu_s`, nominal |
|---|---|---|---|---|---|---|---|---|
| 0.5 | `python3 benches/ph_word_schematic.py --slew 0.5 --samples 10 --sample-corners tt ss --jobs 6` | tt | 0 | 0 of 10 | 78.24 | 125.45 | 236.43 | 65.3 |
| 0.5 | same | ss | 0 | 0 of 10 | 55.91 | 93.11 | 387.93 | 59.0 |
| 2.5 | `python3 benches/ph_word_schematic.py --slew 2.5 --samples 10 --sample-corners tt ss --jobs 6` | tt | 0 | 0 of 10 | 84.60 | 122.53 | 233.69 | 100.3 |
| 2.5 | same | ss | 0 | 0 of 10 | 55.84 | 91.87 | 384.60 | 94.3 |

The steered difference of the full match and the delay from ENT to ENL hardly move with the slew. The gate's phases come from its own generator, not from the shape of CLK, so the clamp, the tree and the latch foot switch in the same order whatever the edge. The gate supports a CLK slew of 2.5 ns, the largest we ran. The one-bit mismatch gains steering at the slower slews because the low phase, counted from the 50% points, is longer there.

## Layout

CISLA draws the gate from `cells/dcsl_sense_ph/dcsl_sense_ph.sym` on the row template, and its grid router wires the nets that the source leaves open. It is an array leaf, so its LEF says CLASS BLOCK.

| Item | Value |
|---|---|
| Size | 61 sites, 29.28 by 5.04 um, 147.57 um2 |
| Core | T1 to T11 mirrored about the VSS contact of the foot T10 at x = 6.72, the OUT half on the left |
| Output inverters | MISS at the left end of the core, MATCH at the right end, mirrored |
| Phase generator | right of the core, in the order ENT, ENTB, CLKBUF, the delay chain, the ENL NOR, CLKB |
| Line devices | T12a and T12b in one strip under the CLKB half of the NOR, the replica and reference in one strip at the right end, mirrored about their shared source |
| Routing | Metal1 and Metal2 with Via1, Metal2 on the diffusion columns only |

The signoff figure `dcsl_sense_ph.area_um2` is 169.84 um2, since signoff measures a block over all its drawn layers, the wells' overhang of the cell edge included.

- Each inverter of the generator has its NMOS and PMOS gates in one column, so its input and its output are each one straight Metal1 wire. The long devices of the delay chain have their own pitch, and their strips are offset so that the drains still line up.
- Fingers of one net in a strip share one poly strap and one pad. A pad sits beside its gate, towards a source, wherever a drain next to it must rise through the pad band.
- The source names every local link as a Metal1 wire of its own: the inverters, the links between stages, node A, node B, the foot's F links, the vertical OUT and OUTB wires of T6 to T1 and T7 to T4, and the CLKBUF bar across the centre to both precharge pads. The router wires only OUT, OUTB, ENT, ENL, CLKB, CLKBUF, STACK, F, DELAY3 and the risers of ML and MLR, in under 15 s.
- ML and MLR reach the row's Metal3 lines as in `cam_bit`, ML at y = 1.26 and MLR at y = 0.84, each piece with a Metal2 riser. The lines join the pieces, so the clamps and the reference strip sit next to the generator that drives them.

The core is placed mirror-symmetric, but the router's wiring is not. After `signoff extract`, the wiring capacitance is 7.61 fF on OUT and 7.57 fF on OUTB, and 1.66 fF on ML and 1.53 fF on MLR. These are the sums of the `Cw` capacitors on each net in `build/extracted/dcsl_sense_ph.spice` of `make check`. The balance check and its tolerance study are not built yet.

OUT and OUTB lie 2.940 um apart between their NMOS diffusions and between their PMOS diffusions, and 3.567 um apart across the wells. `cisla spacing` prints these figures in the `output spacing` stage of `make check`, and `tests/spacing_readback.py` measures the same pairs on the GDS with KLayout and agrees to the nanometre.

signoff's `drc`, `lvs`, `pex`, `lef` and `original` pass for the gate in `make check`. Its logic is left to the word bench on `cam_word`, which is not built yet, and `cells/dcsl_sense_ph/dcsl_sense_ph.v` is its model for the word's Verilog.

## Extracted gate in the word

The `word` stage of `make check` runs `benches/ph_word_schematic.py --gate-netlist build/extracted/dcsl_sense_ph.spice`, the word of eight `cam_bit` schematics with the extracted gate in place of its schematic. It runs without mismatch samples and path study, as the word bench section explains.

| Figure | tt | ss |
|---|---|---|
| `wrong`, 16 evaluations | 0 | 0 |
| `ent_to_enl_ps` | 326.66 | 542.71 |
| `full_match.steer_mv` | 180.07 | 114.11 |
| `full_match.resolve_ps` | 87.36 | 182.60 |
| `full_match.clk_to_output_ps`, CLK to MATCH | 590.89 | 991.87 |
| `miss_bit7.steer_mv` | 46.49 | 47.52 |
| `miss_bit7.resolve_ps` | 137.02 | 230.10 |
| `miss_bit7.clk_to_output_ps`, CLK to MISS | 629.12 | 1025.20 |

The wiring slows the generator, so ENL trails ENT by 18 ps more at tt and 39 ps more at ss than in the schematic, and the far-end one-bit mismatch steers about 47 mV at both corners, just over four latch sigmas.

We ran the extracted gate at the slower CLK slews once, without mismatch samples.

| CLK slew (ns) | Command | Corner | `wrong` | `full_match.steer_mv` | `miss_bit7.steer_mv` | `ent_to_enl_ps` |
|---|---|---|---|---|---|---|
| 0.5 | `python3 benches/ph_word_schematic.py --gate-netlist build/extracted/dcsl_sense_ph.spice --slew 0.5 --jobs 2` | tt | 0 | 181.77 | 67.15 | 325.52 |
| 0.5 | same | ss | 0 | 115.62 | 83.67 | 541.66 |
| 2.5 | `python3 benches/ph_word_schematic.py --gate-netlist build/extracted/dcsl_sense_ph.spice --slew 2.5 --jobs 2` | tt | 0 | 187.59 | 93.38 | 324.70 |
| 2.5 | same | ss | 0 | 117.94 | 99.35 | 539.54 |

The steering of the full match and the ENT to ENL delay hardly move with the slew. The one-bit mismatch gains steering at the slower slews because the low phase, counted from the 50% points, is longer there.

The drawn word is the real test of the gate. The `ph_word` and `ph_paths` benches on the extracted `cam_word` are in the `cam_word` notes.

## Open points

- The gate does not yet hold the one-bit mismatch with margin on lines of 67 fF. The schematic reads one such case wrong at tt, and on the extracted `cam_word` 9 of 30 mismatch samples at tt decide wrongly, six of them the full match and three the one-bit misses. The next sizing must raise the steering of both cases on these lines.
- The ENT to ENL delay is above the plan's estimate of 200 to 300 ps at both corners, and the high phase is now 1.4 ns.
- The 30 mismatch samples on the schematic word stopped at tt seed 1 on a singular-matrix warning with lines of 67.1 fF, which the bench treats as an error, so the mismatch figures of the schematic word are those of the first sizing.
