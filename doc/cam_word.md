# cam_word

`cam_word` is one word of the CAM, the slice that `cam8x8` repeats: eight `cam_bit` cells in a row and the sense gate `dcsl_sense_ph` at its right end. Bit 7 sits at the far end of the match line and bit 0 next to the gate. The leaves, their order and the net on each leaf port are written once, in `cells/cam_word/cam_word.array`. CISLA's tiler builds the layout from that description and `scripts/array_netlist.py` writes the schematic `cells/cam_word/cam_word.spice` from it, so neither view is taken from the other.

## Normal operation

- While CLK is low the gate precharges and clamps ML and MLR.
- WL high writes BL into every bit, with BLB its complement, at either level of CLK. While CLK is high WL may rise only from the least time after the CLK rise that the Liberty states, once the result has settled. Such a write leaves the result under way and reaches the next search.
- SL and SLB carry the key, SL high to search for a 1 and SLB high to search for a 0. Both low masks the bit.
- CLK rises and the gate compares ML, one conducting stack per mismatching bit, with its reference on MLR. MATCH or MISS rises and holds until CLK falls.

## Ports

| Port | Direction | Layer | Use |
|---|---|---|---|
| CLK | input | Metal1 | low precharges, high evaluates |
| WL | input | Metal3 line, y = 0.42 | write word line |
| BL0 to BL7, BLB0 to BLB7 | input | Metal2 column, full height | write data, true and complement |
| SL0 to SL7, SLB0 to SLB7 | input | Metal2 column, full height | search key, true and complement |
| MATCH | output | Metal1 | high after evaluation when the word matches the key |
| MISS | output | Metal1 | high after evaluation when at least one bit differs |
| VDD, VSS | supply | Metal1 rails | |

## Layout

| Item | Value |
|---|---|
| Size | 145.92 by 5.04 um, 735.44 um2 |
| Leaves | eight `cam_bit` of 13.44 um, then `dcsl_sense_ph` of 38.40 um |
| Metal2 | each leaf's own wiring, and the column lines over the columns that `cam_bit` keeps free |
| Metal3 | four lines over the whole row, WL at y = 0.42, MLR at 0.84, ML at 1.26 and VSS at 1.68 |

The signoff figure `cam_word.area_um2` is 828.86 um2, since signoff measures a block over all its drawn layers, the wells' overhang of the cell edge included.

The tiler compiles each leaf from its symbolic source and places them side by side, so that the rails and ring bars abut. Each leaf records where the level above lands its vias. Under a column it is a Via1 on the leaf's Metal1, and the tiler draws a Metal2 column over the full height of the row there. On a row line it is a Via2 on the end of a Metal2 riser, and the tiler draws the line. The column and line nets take their pins from what the tiler draws, and the rails keep the leaves' pins.

The VSS line gives ML the same neighbours as MLR, a line on each side. Each `cam_bit` ties it down with a Metal2 riser from its VSS metal. After `signoff extract` ML carries 71.54 fF and MLR 70.31 fF, 31.18 fF of it between the two, and OUT and OUTB of the gate 10.68 and 9.32 fF. These are the sums of the capacitors on each net in `build/extracted/cam_word.spice`, which the `extract` stage of `.ci/run` wrote at af37a6e.

signoff's `drc`, `lvs`, `pex`, `lef` and `original` pass for the word in `make check`, with 199 devices and 38 ports matched.

## Word benches

signoff runs `benches/ph_word.py` and `benches/ph_paths.py` on the word that it extracts, at each corner and for each mismatch sample.

- `ph_word` runs the case list of the `dcsl_sense_ph` notes at a CLK high phase of 2.0 ns and a low phase of 1.0 ns, the masked searches and the searches after a write included. The two writes in the list end at the least time from WL falling to CLK rising that the word's Liberty at the run's corner states for the bench's edges. After each evaluation CLK stays high 1.2 ns longer. Every search line toggles, a masked bit turning into a mismatch, and one stored bit is written to its complement and back through WL, BL and BLB. `lockout_mv` is the largest excursion of MATCH or MISS from its expected rail in that window.
- It prints `steer_mv` for every evaluation and the least of them, `steer_mv_min`, besides the figures of the rows.
- `ph_paths` holds OUT and OUTB at VDD and ENL at VSS with CLK high, the far bit mismatching and every other search pair active, and gives the currents of the two paths and their ratio.

The tt column is the `signoff` stage of `.ci/run` at 7692cba, which runs `ph_word` and `ph_paths` at tt and ss and `ph_word` in the 30 samples of `ph_margin` at tt. The ss column is our own run at 2ec0778, `signoff sim signoff/cisla.toml ph_word --corner ss --samples 30`, which runs the corner without mismatch as well; its word and benches are those of 7692cba. The path ratio at ss is from the same `signoff` stage. Four latch sigmas are 39.1 mV (`dcsl_sense_ph` notes).

| Figure | tt | ss | Row |
|---|---|---|---|
| `ph_word.wrong`, 20 evaluations | 0 | 0 | `ph_eval`, met |
| `ph_word.lockout_mv` | 9.391 | 12.348 | `ph_lockout`, met |
| `ph_paths.ratio` | 1.8808 | 2.0127 | `ph_path_ratio`, met |
| `ph_word.wrong`, 30 mismatch samples | 0 | 0 | `ph_margin`, met |
| `ph_word.ent_to_enl_ps` | 629.83 | 1068.44 | |
| `ph_word.e01_full_match_steer_mv` | 397.86 | 297.17 | |
| the same, least of 30 samples | 135.18 | 91.81 | |
| `ph_word.e09_miss_bit7_steer_mv`, after the miss at bit 6 | 931.22 | 845.13 | |
| the same, least of 30 samples | 583.4 | 262.1 | |
| `ph_word.e17_masked_far_half_steer_mv` | 417.67 | 272.22 | |
| the same, least of 30 samples | 158.72 | 79.3 | |
| `ph_word.e18_masked_all_steer_mv` | 390.54 | 261.14 | |
| the same, least of 30 samples | 168.01 | 91.93 | |
| `ph_word.e19_write_then_miss_bit7_steer_mv` | 919.54 | 838.68 | |
| the same, least of 30 samples | 203.42 | 83.95 | |
| `ph_word.e20_write_then_full_match_steer_mv` | 641.37 | 564.29 | |
| the same, least of 30 samples | 358.98 | 292.94 | |
| `ph_word.steer_mv_min`, least of the evaluations | 390.54 | 261.14 | |
| the same, least of 30 samples | 135.18 | 79.3 | |
| `ph_word.full_match_clk_to_output_ps` | 881.2 | 1495.38 | |
| `ph_word.miss_bit7_clk_to_output_ps` | 641.25 | 1084.18 | |

Without mismatch the search with all eight bits masked steers least at both corners, 7% under the first full match at tt and 12% under it at ss. Under mismatch the least of each sample falls on different evaluations, the full match at tt and a masked search at ss, and every one of the 60 samples steers more than twice four latch sigmas. The write that ends at the Liberty's least time does not weaken the search after it. `tests/char/test_lockout_crosscheck.py` finds each lockout window in the saved waveforms of one tt run of the bench's deck on the extracted word, apart from the bench's measures. At 7692cba it printed 9.391 mV, the bench's `lockout_mv`, with all 40 windows within 0.001 mV of the bench's. The decision of the far-end miss is complete before ENL in every sample. At ss the slowest full match under mismatch reaches MATCH 1.61 ns after CLK, inside the high phase of 2.0 ns.

The gate's first two sizings failed here. The first read misses wrongly after a write, through the coupling of WL to MLR (finding W1). The second met `ph_eval` but decided wrongly in 9 of 30 samples at tt (finding G1). The third sizing is sensitive to the routing of the gate, and the net order in its source is one of 4 of 13 that read the full match right at tt (finding G2).

The `costs` stage of `make check` reads signoff's tt run of `ph_word` and predicts one run of the macro's `cam_search` from it. That bench runs the eight words of `cam8x8` over a key walk of about 20 ns, and an ngspice run costs about the same per device and per simulated nanosecond. The `costs` stage of `.ci/run` at 7692cba printed:

| Figure | Value |
|---|---|
| `ph_word.cpu_s`, one run at tt | 117.2 |
| `ph_word.devices`, extracted | 234 |
| `ph_word.simulated_ns` | 86 |
| `cam_search.devices` | 1872 |
| `cam_search.predicted_core_min`, one run | 3.63 |

The 30 samples at tt in the same run took 114.9 s of CPU each, 57.5 core-minutes in all, as their logs under `build/signoff/cisla/spec/ph_word` give. The twenty evaluations run 86 ns against the sixteen's 69.2 ns.

## Views

The Liberty of the word at tt and ss, its Verilog delays and how they are measured are in the characterisation notes. signoff's `liberty` and `arcs` pass for the word, and its `logic` runs the 24 vectors of the word's `[[cell]]` entry. signoff does not simulate the word's setup, hold, pulse and WL to CLK constraints, which rest on the characteriser's own checks and on second decks.

`legal` keeps WL low while CLK is high, so `logic` never writes during an evaluation. `tests/char/test_model_write_crosscheck.py` does, on the extracted word at tt and ss and on the committed model. The word stores 0xB2, settles on a full match and is written with 0x4D before CLK falls. Both views keep MATCH to the end of that evaluation and read MATCH on the search for 0x4D that follows.

## Open points

- The router is not extended to Metal3. The tiler draws the row lines as straight wires over the row, which is all that one word needs.
- ML and MLR keep WL and VSS as neighbours at 0.22 um. `cam_bit` did not route with a quiet line between WL and MLR or with the lines 0.84 um apart, in any of the orders tried.
- ML carries 1.23 fF more than MLR, within the 2.17 fF that `ml_balance` allows, and 31.18 fF lies between the two lines (balance notes).
