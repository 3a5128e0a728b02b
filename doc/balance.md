# Balance of the sense gate's nets

The sense latch of `dcsl_sense_ph` amplifies any difference between its two halves, and the race between the match line ML and the reference line MLR amplifies any difference between the lines. We bound both with checks on the extracted wiring: `ph_balance` on OUT and OUTB of the gate, and `ml_balance` on ML and MLR of `cam_word`.

## Checks

`benches/balance.py` reads the netlist that signoff gives a command bench and sums, for each of two nets, every capacitor that touches it, the coupling between the two included. It prints each total, their difference `delta_af` (the first net less the second) and `coupling_af`, the capacitance between them, all in aF. A netlist that cannot be read, holds no capacitor, or has no capacitor on one of the nets stops the bench.

| Row | Figure | Limit (aF) |
|---|---|---|
| `ph_balance` | `ph_balance.delta_af`, OUT less OUTB | 742 either way |
| `ph_balance_coupling` | `ph_balance.coupling_af` | at most 3549 |
| `ml_balance` | `ml_balance.delta_af`, ML less MLR | 2168 either way |
| `ml_balance_coupling` | `ml_balance.coupling_af` | at most 37444 |

The drawn wiring has the same capacitance at every corner, so each bench runs once.

## Study

`study/balance_steps.py` adds a capacitor to one net of the extracted `cam_word`, or between the two nets of a pair, and runs three evaluations at each step: a full match, the far-end one-bit mismatch and a full match after it, at the word bench's phases. Each net meets the case it harms, whichever that is, since both cases run at every step. A step fails when an evaluation reads wrong, neither output rises, or an evaluation takes more than a fifth longer than without the step. The search bisects nine times between no step and a largest step that fails (20 fF on the outputs, 60 fF on the lines, 240 fF between the lines).

The tolerance of a difference is a quarter of the least failing step over both nets and both corners. The limit on the coupling is a quarter of the least failing coupling, the coupling that the netlist already has plus the failing step.

From `python3 study/balance_steps.py --jobs 4` at 22b553c, on the `cam_word` that `signoff extract` writes from that commit's layouts. Each figure is the least failing step of its bisection, and the reason names the evaluation that failed it.

| Step | Failing at tt (fF) | Failing at ss (fF) | What failed |
|---|---|---|---|
| on OUT | 2.969 | 3.125 | the far-end mismatch 20% slower |
| on OUTB | 3.984 | 4.180 | the full match 20% slower |
| between OUT and OUTB | 12.773 | 12.461 | the far-end mismatch 20% slower |
| on ML | 8.906 | 9.141 | the full match 20% slower |
| on MLR | 8.672 | 9.492 | the far-end mismatch 20% slower |
| between ML and MLR | 155.16 | 118.59 | the far-end mismatch 20% slower |

The study printed:

| Figure | Value (aF) |
|---|---|
| `ph_balance.delta_af`, a quarter of 2.969 fF | 742 |
| `ph_balance.coupling_existing_af`, in the extracted word | 1737 |
| `ph_balance.coupling_af`, a quarter of 1737 aF and 12.461 fF | 3549 |
| `ml_balance.delta_af`, a quarter of 8.672 fF | 2168 |
| `ml_balance.coupling_existing_af` | 31182 |
| `ml_balance.coupling_af`, a quarter of 31182 aF and 118.59 fF | 37444 |

Extra capacitance on OUT slows the far-end mismatch, whose OUT must fall, and extra capacitance on OUTB slows the full match, as finding S1 of the review table said. No step made an evaluation read wrong before it slowed it by a fifth. On the lines it is the other way round, since a heavier ML holds ML up, which helps the mismatch and slows the match. A capacitance between ML and MLR slows the race only at over a hundred femtofarads, since it couples the two lines in the common mode the race ignores until they part.

## Where the drawn cells stand

The `balance` benches printed these figures in the `signoff` stage of `.ci/run` at 39ab77b, whose drawings are the study's.

| Row | Figure (aF) | Limit (aF) | Met |
|---|---|---|---|
| `ph_balance` | 1368.3 (OUT 10384.4, OUTB 9016.1) | 742 either way | no |
| `ph_balance_coupling` | 1736.8 | at most 3549 | yes |
| `ml_balance` | 1229.6 (ML 71540, MLR 70310) | 2168 either way | yes |
| `ml_balance_coupling` | 31182 | at most 37444 | yes |

The sense gate of this drawing fails its balance. The router wired the core net by net, and OUT came out 1.37 fF heavier than OUTB, nearly half the step that slows the far-end mismatch by a fifth. `cisla:spec:ph_balance` stands on the pending list until the gate is drawn with its core mirrored. The two stub faults, `output_stub` and `output_stub_b`, need a gate that passes the row before a stub can fail it, so they come with that drawing.

The lines pass both rows, but the coupling between them passes only because its limit is set on the same side-by-side lines. With ML and MLR each between VSS lines, the study runs again on that word, and a fault that puts them on neighbouring tracks must then fail `ml_balance`.
