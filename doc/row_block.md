# Row block

The row block is the small routed block that shows the row library working in OpenROAD. It is a chain of six `inv_x1` from `a` to `y`, and one `tie` whose HI drives `tie_hi` and whose LO drives a
seventh `inv_x1` to `tie_lo_n`. The tapcell step adds three `tap` cells and the filler step fills the rest of the four
rows of 40 sites with `fill_x4`, `fill_x2` and `fill_x1`.

| Port | Direction | Function |
|---|---|---|
| `a` | input | chain input |
| `y` | output | `a` after six inversions |
| `tie_hi` | output | constant 1 from `tie` HI |
| `tie_lo_n` | output | constant 1, `tie` LO through one `inv_x1` |

## Running it

`make block`, which `make check` reaches, runs `flow/run_block.sh row_block`. The script assembles the platform in
build/flow/platform from the kit's technology LEF and our site, LEF, Liberty and GDS, runs the installed flow into
build/block/orfs and copies the final database, GDS, DEF, netlist, SDC and SPEF into build/block. It then runs
flow/row_block/timing.tcl in OpenSTA, which writes build/block/timing.rpt and stops if any driver lacks parasitics.
signoff's `routed` check reads the database and GDS from build/block.

## Platform

| Setting | Value |
|---|---|
| site | `cisla_site` |
| tap cell | `tap`, every 10 um along the rows, since each cell ties its own wells |
| fill cells | `fill_x4`, `fill_x2`, `fill_x1` |
| tie cells | `tie` HI and `tie` LO |
| tracks | vertical at x = 0.24 + 0.48 k, horizontal at a 0.42 pitch, on Metal1 to Metal5 |
| power grid | Metal1 rails as followpins, Metal4 straps 0.96 wide at a 9.6 pitch, which are the block's supply pins |
| signal routing | Metal2 to Metal5 |

The library has no buffer yet, so the flow's buffering steps stay off. The resize step reports violators instead of
repairing them, and clock tree synthesis is skipped for a block with no clock source pin. A block with a real clock
needs `buf_x4` first.

## Constraints

The block has no clock, so a virtual clock times the ports.

| Constraint | Value |
|---|---|
| virtual clock period | 2.0 ns |
| input and output delay | 0 ns |
| driver of `a` | `inv_x1` pin Y |
| load on each output | 5 fF |

## Parasitics

OpenRCX extracts the routed wires in the flow's last step with the flow's IHP rules. Those rules hold one nominal
process, so we read the same SPEF at both corners and only the Liberty changes. Every driver is annotated. A net carries
0.13 to 0.85 fF of wire, small beside the 3.4 fF of an `inv_x1` input.

## Results

Only `a` to `y` is timed, since both tie outputs are constants. No net exceeds its slew or capacitance limit at either
corner.

| Corner | Liberty | Worst path | Arrival at `y` (ns) | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|---|---|
| tt | cisla_tt_1p20V_25C | `a` rising to `y` rising | 0.185 | 1.815 | 0.179 |
| ss | cisla_ss_1p08V_125C | `a` rising to `y` rising | 0.297 | 1.703 | 0.291 |

- An inner stage takes 27 to 28 ps at tt and 43 to 45 ps at ss. The last stage, into the 5 fF load, takes 35 and 56 ps.
- The flow's own report at tt agrees, with a worst slack of 1.82 ns.
- Both Liberty files name their library `cisla`. OpenSTA warns that the second one already exists, yet binds each file
  to its own corner, as the ss delays show.

## Run

The figures come from `flow/run_block.sh` with OR_SEED 17, on OpenROAD 26Q2 and OpenSTA 3.1.0, in the `block` stage of `.ci/run` at af37a6e. Its 6_final.odb has
the SHA-256 `746d854945380ce64a0fe4570cf443e61184722f1ba027d0efb91e0ae6519559`, and two runs gave the same database.
