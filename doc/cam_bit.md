# cam_bit

`cam_bit` is the storage bit of the CAM. It holds its bit in a DICE latch (dual interlocked cell), so a strike on any one storage node is restored by the other three. A compare pair on the match line ML reports a mismatch, and a dummy pair on the reference line MLR gives MLR the same load and search-line coupling as ML.

## Circuit

- The latch has four interlocked halves on nodes X0 to X3. Node Xi has a PMOS from VDD gated by X(i-1) and an NMOS to VSS gated by X(i+1), counting modulo 4.
- X0 and X2 hold the stored bit D, and X1 and X3 hold its complement.
- Four NMOS access devices gated by WL join BL to X0 and X2, and BLB to X1 and X3.
- The compare pair is two NMOS stacks from ML to VSS. In stack one the device next to ML is gated by SL and the one below it by X1. In stack two the device next to ML is gated by SLB and the one below it by X0.
- The dummy pair repeats both stacks from MLR to VSS with the same devices. Its search devices share SL and SLB with the compare pair, and its data devices have their gates on VSS, so it never conducts.

The search-gated device sits next to the line in both pairs, as finding 1 of "Design review findings", section "Review of the plan", asks. An active search line then adds the same stack node to ML and to MLR. The wiring does not match as well: in the cell that the `extract` stage of `.ci/run` wrote at af37a6e, SL couples 0.126 fF to ML and 0.040 fF to MLR. Search lines move only while CLK is low, when the clamp holds both lines at VSS and takes that charge away, so the difference reaches the race only if a search line moves during evaluation.

## Ports

The ports come in this order on the `.subckt` line.

| Port | Direction | Use |
|---|---|---|
| WL | input | word line, high to write |
| BL | input | bit line, the bit to write |
| BLB | input | complement bit line |
| SL | input | search line, high to search for a 1 |
| SLB | input | complement search line, high to search for a 0 |
| ML | output | match line, pulled low on a mismatch, otherwise left floating |
| MLR | inout | reference line, loaded by the dummy pair and never pulled low |
| VDD | supply | |
| VSS | ground | |

## Devices

All devices are the kit's `sg13_lv_nmos` and `sg13_lv_pmos` with L = 0.13 um and one finger, the NMOS bulk on VSS and the PMOS bulk on VDD. Every width lies between 0.30 um and the 1.06 um finger that the template's gate zones hold.

| Device | Type | Drain | Gate | Source | W (um) |
|---|---|---|---|---|---|
| XP0 to XP3 | PMOS | Xi | X(i-1) | VDD | 0.30 |
| XN0 to XN3 | NMOS | Xi | X(i+1) | VSS | 0.50 |
| XA0, XA2 | NMOS | X0, X2 | WL | BL | 0.50 |
| XA1, XA3 | NMOS | X1, X3 | WL | BLB | 0.50 |
| XS1 | NMOS | ML | SL | `stack1` | 0.50 |
| XC1 | NMOS | `stack1` | X1 | VSS | 0.50 |
| XS2 | NMOS | ML | SLB | `stack2` | 0.50 |
| XC2 | NMOS | `stack2` | X0 | VSS | 0.50 |
| XDS1 | NMOS | MLR | SL | `dummy1` | 0.50 |
| XDC1 | NMOS | `dummy1` | VSS | VSS | 0.50 |
| XDS2 | NMOS | MLR | SLB | `dummy2` | 0.50 |
| XDC2 | NMOS | `dummy2` | VSS | VSS | 0.50 |

These are the sizes we started from. The bench below passes with them at both corners, so we changed none.

## Write

The bit is written while WL is high and both search lines are low, with the bit on BL and its complement on BLB. The access devices pull the two nodes headed low hard, and these nodes turn off the NMOS and turn on the PMOS of the other two. A 0.50 um access NMOS overcomes the 0.30 um PMOS that holds a high node. The access devices cannot pull the rising nodes above VDD less a threshold, so the latch's PMOS finish those.

## Compare

ML is precharged high and released, and then one of SL and SLB goes high. A stored bit that differs from the search bit makes exactly one stack conduct, SL with D = 0 or SLB with D = 1, and ML discharges. On a match neither stack conducts and ML keeps its precharge, less the charge it shares with the stack's inner node. SL and SLB are both low between searches.

## Bench

`benches/cam_bit_write.py` simulates the schematic with ngspice at the two corners of the sign-off limits, tt at 1.2 V and 25 C and ss at 1.08 V and 125 C.

- The cell starts holding a 1, and we write 0, then 1, then 0, so every write flips it. WL is high for 1 ns.
- 0.5 ns after WL falls we read X0 to X3.
- After each write we search with SL and then with SLB. ML and MLR each carry 15 fF, precharged through ideal switches that open before the search line rises, so nothing holds them. We read ML 1 ns after the search line rises.
- A stored node, or ML at the end of a search, counts as wrong when it lies more than 10% of VDD from its rail. MLR counts as wrong when it falls by more than that at any time after the first release.
- The write time runs from WL rising to X0 crossing VDD/2 on the write of the 1.

These are the figures that `python3 benches/cam_bit_write.py` printed in the `bench` stage of `.ci/run` at af37a6e.

| Figure | tt | ss |
|---|---|---|
| Stored nodes after each of the three writes | within 1 mV of their rails | within 1 mV of their rails |
| ML on a match (V) | 1.182 to 1.183 | 1.062 to 1.063 |
| ML on a mismatch (V) | 0.000 | 0.000 |
| Lowest MLR (V) | 1.178 | 1.059 |
| Write time (ps) | 53.2 | 77.8 |
| Wrong results | 0 | 0 |

The write takes under 80 ps at ss against a WL pulse of 1 ns. `tests/char/test_write_crosscheck.py` finds the write time in the saved waveforms of a deck of its own: at 7692cba it printed 53.19 ps against the bench's 53.20 ps at tt, while the other three edges (X1 on the write of a 1, X0 and X1 on the write of a 0) take 31.00, 30.91 and 55.18 ps, all outside its 2%. On a match ML loses about 18 mV, and MLR about 22 mV, both far inside the 10% band.

## Layout

CISLA draws the cell from `cells/cam_bit/cam_bit.sym` on the row template, 28 sites wide, and its grid router wires every signal net. It is an array leaf, so its LEF says CLASS BLOCK.

| Item | Value |
|---|---|
| Size | 13.44 by 5.04 um, 67.74 um2 |
| NMOS strips | the access devices and DICE pull-downs of X3 and X0 on the left, the compare pair, the dummy pair, the access devices and pull-downs of X1 and X2 on the right |
| PMOS strips | the pull-ups of X0 and X1 at the left end, of X2 and X3 at the right end |
| Routing | Metal1 and Metal2 with Via1, Metal2 on the diffusion columns only |

The signoff figure `cam_bit.area_um2` is 80.34 um2, since signoff measures a block over all its drawn layers, the wells' overhang of the cell edge included.

The array reaches the cell from above. BL, BLB, SL and SLB come down from Metal2 columns that the cell keeps free, and each of these nets carries a Via1 landing on Metal1 under its column. WL, ML and MLR run along Metal3 row lines, which also join the pieces of each of these nets, and each piece carries a Metal2 riser with a Via2 landing on its line.

| Net | Reached from | Place |
|---|---|---|
| SL | Metal2 column | x = 5.04 |
| BL | Metal2 column | x = 5.52 |
| SLB | Metal2 column | x = 7.92 |
| BLB | Metal2 column | x = 8.40 |
| WL | Metal3 row line, four pieces | y = 0.42 |
| MLR | Metal3 row line, two pieces | y = 0.84 |
| ML | Metal3 row line, two pieces | y = 1.26 |
| VSS | Metal3 row line, one riser from the cell's VSS metal | y = 1.68 |

The word draws a VSS line on the Metal3 track at y = 1.68, and each cell ties it down. Without it MLR has WL and ML beside it while ML has only MLR. In the scratch word of eight cells extracted for finding C1 of the review table, MLR carried 51.9 fF against 34.1 fF on ML, and 51.9 against 52.5 fF with the VSS line. On `cam_word`, which carries the line, ML has 71.54 fF and MLR 70.31 fF, 31.18 fF of it between the two (`cam_word` notes).

signoff's `drc`, `lvs`, `pex`, `lef` and `original` pass for the cell in `make check`. Its logic is left to the `ph_word` bench on the extracted `cam_word`, which signoff runs in place of the `logic` check for both leaves.

## DICE spacing

A particle that upsets two sensitive nodes at once can flip the latch. The nodes that hold the same value flip together when both are struck in the same direction, and the PMOS drain of each node with the NMOS drain of the next flip when one particle lifts the first and pulls down the second. We place each pair on opposite sides of the cell. `cisla spacing` measures each pair between the drawn diffusions, edge to edge, and `tests/spacing_readback.py` measures the same pairs on the GDS with KLayout's separation check. The two agree to the nanometre on every pair.

| Pair | Spacing (um) |
|---|---|
| NMOS of X0 and of X2 | 8.800 |
| NMOS of X1 and of X3 | 8.800 |
| PMOS of X0 and of X2 | 8.840 |
| PMOS of X1 and of X3 | 8.840 |
| PMOS of X0 and NMOS of X1 | 9.154 |
| PMOS of X1 and NMOS of X2 | 9.192 |
| PMOS of X2 and NMOS of X3 | 9.192 |
| PMOS of X3 and NMOS of X0 | 9.154 |

The readback finds each node in the GDS at the place the source gives it, so it checks the distances on the drawn polygons but not which node each polygon belongs to.

The figures are those that the `spacing` stage of `.ci/run` printed at af37a6e.
