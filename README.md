# CISLA

CISLA draws the cell library and the upset-tolerant content-addressable memory of a silicon tracker's trigger chip on IHP SG13G2. Match lines are sensed with Differential Current Switch Logic. CISLA itself is a C++17 symbolic-layout tool: it reads the kit's rules from generated tables, draws each cell on one template from a symbolic source, and writes GDS and LEF with its own writers.

## Set-up

On a fresh Debian machine with the kit and `signoff` present, these two commands are all the set-up. Each first runs `scripts/setup.sh`, which installs the Debian packages it is missing (and prints their names), and stops with one line naming a missing kit or tool.

| Command | What it does |
|---|---|
| `make` | installs CMake, g++ and Boost if missing, builds CISLA, writes the rule tables and the word schematic again into `build/` for signoff's `rebuilt` check, and draws every cell's GDS and LEF into `build/` |
| `make check` | installs GoogleTest and patch too if missing (and stops with a line naming GoogleTest where it cannot build the unit tests), extracts and characterises the cells, places and routes `row_block` with OpenROAD, runs the unit tests and `signoff run signoff/cisla.toml`, then prints `signoff/pending` |

`make update-lef` copies the rebuilt LEF over the committed views in `lef/`, and `make update-views` does the same for the Liberty files in `lib/`, the Verilog models in `verilog/` and the measured run costs in `char/costs.csv`.

## What the project needs

- The kit ihp-sg13g2 under `$PDK_ROOT`.
- `signoff`, the sign-off command, with KLayout, Magic, Netgen, ngspice and OpenROAD, which it drives, and the OpenROAD flow scripts under `$FLOW_HOME`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`.
- CMake, a C++17 compiler and Boost (Boost.Polygon) for CISLA, and GoogleTest for its unit tests, all from Debian's packages.
- `$PYTHON_EXE`, a Python with the `klayout` module, for the GDS readback test.

## Layout of the tree

| Path | Contents |
|---|---|
| `src/` | CISLA's modules `rules`, `geometry`, `template`, `symbolic`, `router`, `tiler`, `measure`, `gds` and `lef` |
| `rules/` | the rule and layer tables and their generator |
| `cells/NAME/` | symbolic source, schematic and Verilog of each cell |
| `lef/` | committed LEF of each cell and of `cisla_site` |
| `lib/`, `verilog/` | committed Liberty at tt and ss, and each cell's Verilog model with its delays, both generated |
| `char/` | the characteriser, the Liberty and Verilog writers, and the list of cells with their table indices |
| `benches/` | ngspice benches, and the balance benches that read an extracted netlist |
| `study/` | studies whose figures set limits, such as the balance tolerances |
| `flow/` | the OpenROAD platform of the template, assembled in `build/flow`, and the routed `row_block` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their input cases and the readback scripts |
| `scripts/` | the set-up step that `make`, `make check` and CI share |
| `doc/` | notes on the template, each drawn cell, characterisation and results, and the table of review findings |
