# Characterisation

We characterise every row cell on the netlist that `signoff extract` writes, the same netlist that signoff's `arcs` check simulates again, with the kit's `cornerMOSlv.lib` at each corner of the locked limits. `char/characterise.py` writes one Liberty file a corner (`library (cisla)`), and `char/verilog.py` writes each cell's Verilog model with its `specify` delays from the committed typical Liberty. Both outputs are committed in `lib/` and `verilog/` and compared with the rebuilt ones by signoff's `rebuilt` check.

## Runs

- One ngspice process for each cell and corner holds every point of every table of the cell. Each point is a copy of the cell with its own input ramp, load and supply sources, so one transient covers the whole table and one operating point covers the leakage states.
- Workers come from `nproc`, each run in its own folder under `build/char/CORNER/CELL`, on one thread (`set num_threads=1`, `OMP_NUM_THREADS=1`). Nothing is random, so two runs on one machine write the same files.
- `char/costs.csv` keeps the CPU seconds of each run. Before the runs the characteriser prints the predicted core-minutes from that file, and after them the measured ones. `make update-views` renews the file.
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

## Cross-check

`tests/char/test_crosscheck.py` runs a deck written apart from the characteriser (`tests/cases/char/inv_x1_point.sp`, a pulse source and `when` measures) on the extracted `inv_x1` at tt and holds the committed typical Liberty against it. The figures below are from that test in `make check` on this tree.

| Figure | Liberty | Second deck or hand calculation |
|---|---|---|
| `cell_fall` at 0.12 ns, 12 fF | 88.05 ps | 88.07 ps |
| `cell_rise` at 0.12 ns, 12 fF | 97.05 ps | 97.10 ps |
| supply energy from 12 to 75 fF, per cycle | | 91.2 fJ in the deck, 90.7 fJ as 63 fF times VDD squared |
| internal energy plus 1 fF times VDD squared, per cycle | 4.96 fJ | 4.96 fJ |

The delays must agree within 2%, while rise and fall differ by 10%, so a swapped edge fails. The energies must agree within 3 and 5%, and a doubled internal energy would be 70% off. The internal energy moves by 0.6 fJ between 1 and 75 fF, against 107 fJ of load energy, so the load's share is taken out once.
