# CISLA

CISLA draws the cell library and the upset-tolerant content-addressable memory of a silicon tracker's trigger chip on IHP SG13G2. Match lines are sensed with Differential Current Switch Logic. CISLA itself is a C++17 symbolic-layout tool: it reads the kit's rules from generated tables, draws each cell on one template from a symbolic source, and writes GDS and LEF with its own writers.

## Set-up

| Command | What it does |
|---|---|
| `make` | builds CISLA, checks the rule tables against the kit, and draws every cell's GDS and LEF into `build/` |
| `make check` | runs the unit tests and `signoff run signoff/cisla.toml`, then prints `signoff/pending` |

`make update-lef` copies the rebuilt LEF over the committed views in `lef/`.

## What the project needs

- The kit ihp-sg13g2 under `$PDK_ROOT`.
- `signoff`, the sign-off command, with KLayout, Magic, Netgen, ngspice and OpenROAD, which it drives. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`.
- CMake, a C++17 compiler, Boost (Boost.Polygon) and GoogleTest, which `.ci/run` installs from Debian's packages.
- `$PYTHON_EXE`, a Python with the `klayout` module, for the GDS readback test.

## Layout of the tree

| Path | Contents |
|---|---|
| `src/` | CISLA's modules `rules`, `geometry`, `template`, `symbolic`, `gds` and `lef` |
| `rules/` | the rule and layer tables and their generator |
| `cells/NAME/` | symbolic source, schematic and Verilog of each cell |
| `lef/` | committed LEF of each cell and of `cisla_site` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their input cases and the readback scripts |
| `doc/` | the template and the table of review findings |
