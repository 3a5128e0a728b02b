# Balance of the sense gate's nets

The sense latch of `dcsl_sense_ph` amplifies any difference between its two halves, and the race between the match line ML and the reference line MLR amplifies any difference between the lines. We bound both with checks on the extracted wiring: `ph_balance` on OUT and OUTB of the gate, and `ml_balance` on ML and MLR of `cam_word`.

## Checks

`benches/balance.py` reads the netlist that signoff gives a command bench and sums, for each of two nets, every capacitor that touches it, the coupling between the two included. It prints each total, their difference `delta_af` (the first net less the second) and `coupling_af`, the capacitance between them, all in aF. A netlist that cannot be read, holds no capacitor, or has no capacitor on one of the nets stops the bench.

| Row | Figure | Limit (aF) |
|---|---|---|
| `ph_balance` | `ph_balance.delta_af`, OUT less OUTB | TOL_PH either way |
| `ph_balance_coupling` | `ph_balance.coupling_af` | at most COUPLING_PH |
| `ml_balance` | `ml_balance.delta_af`, ML less MLR | TOL_ML either way |
| `ml_balance_coupling` | `ml_balance.coupling_af` | at most COUPLING_ML |

The drawn wiring has the same capacitance at every corner, so each bench runs once.

## Study

`study/balance_steps.py` adds a capacitor to one net of the extracted `cam_word`, or between the two nets of a pair, and runs three evaluations at each step: a full match, the far-end one-bit mismatch and a full match after it, at the word bench's phases. Each net meets the case it harms, whichever that is, since both cases run at every step. A step fails when an evaluation reads wrong, neither output rises, or an evaluation takes more than a fifth longer than without the step. The search bisects nine times between no step and a largest step that fails (20 fF on the outputs, 60 fF on the lines, 240 fF between the lines).

The tolerance of a difference is a quarter of the least failing step over both nets and both corners. The limit on the coupling is a quarter of the least failing coupling, the coupling that the netlist already has plus the failing step.

RESULTS

## Where the drawn cells stand

DRAWN
