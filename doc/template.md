# Cell template

Every row cell and array leaf is drawn on one template of 12 Metal1 tracks. Each cell is ringed by two tap rings, a ptap1 ring around the NMOS zone and an ntap1 ring around the PMOS zone. The rings' vertical bars are centred on the cell edges, so abutted cells share them, and the horizontal bars run under the rails. CISLA's `template` module draws all of it from the rule table. The height, track pitch, site, rails, one ring contact per site and the pin tracks are our choices, and the rest follows from the rules.

## Numbers

All values are in um, with y measured from the VSS rail's centre line and x from the cell's left edge. W is the cell width.

| Item | Value | Set by |
|---|---|---|
| Height | 5.04 | 12 tracks |
| Track pitch | 0.42 | choice |
| Site `cisla_site` | 0.48 by 5.04, CLASS CORE, SYMMETRY Y | choice |
| Rails, Metal1 | 0.44 wide, centred on y = 0 (VSS) and y = 5.04 (VDD), x 0 to W | choice |
| Ring bar width, Activ | 0.30 | Cnt_a + 2 Cnt_c |
| ptap1 bottom bar | y -0.15 to 0.15 | centred on VSS |
| ptap1 middle bar | y 1.98 to 2.28 | NW_f below the well edge |
| ntap1 middle bar | y 2.76 to 3.06 | NW_e above the well edge |
| ntap1 top bar | y 4.89 to 5.19 | centred on VDD |
| Horizontal bars | x -0.15 to W + 0.15 | reach the neighbour's vertical bar |
| Vertical bars | x -0.15 to 0.15 and W - 0.15 to W + 0.15, over the height of each ring | centred on the edges |
| pSD over the ptap1 ring | the bars grown by 0.03 | pSD_c1 |
| NWell | y 2.52 to 5.43, x -0.39 to W + 0.39 | edge at half height, NW_e around the ntap1 bars |
| Ring contacts | one per site at x = 0.24 + 0.48 k, on y = 0 and y = 5.04 | under the rails |
| NMOS gate zone | y 0.48 to 1.54, so fingers up to 1.06 | pSD_j from the ring's pSD, Cnt_e below the pad contact |
| PMOS gate zone | y 3.50 to 4.56, so fingers up to 1.06 | Cnt_e above the pad contact, pSD_i inside the pSD |
| PMOS pSD | y 3.20 to 4.86, x 0.18 to W - 0.18 | pSD_i around the gates, pSD_d1 from the ntap1 bars |
| NMOS poly pad | y 1.61 to 1.91 | Gat_d below the ptap1 middle bar |
| PMOS poly pad | y 3.13 to 3.43 | Gat_d above the ntap1 middle bar |
| Device Activ | x 0.36 to W - 0.36 | Act_b from the vertical bars |
| Pin tracks | Metal1 signal pins cover some x = 0.24 + 0.48 k | the Metal2 grid above |
| Boundary | `prBoundary` over x 0 to W, y 0 to 5.04 | |

A poly pad is 0.30 square with its contact in the middle, and it may sit beside its gate along the pad band. The NMOS and PMOS pads of one input are joined on Metal1 across the middle bars. No poly crosses a ring, since poly over a tap bar would form a gate.

## Metal1 inside a cell

CISLA refuses a symbolic source that breaks any of these, naming the rule and the source line.

- Contact covers take their 0.05 end caps (M1_c1) sideways, so a cover ends flush with its contacts towards the pad band. A full 1.06 finger then keeps 0.21 of Metal1 space to a pad right above its gate.
- Signal Metal1 keeps M1_e (0.22) from the rails, which are wider than M1_e_w.
- All Metal1 but the rails keeps half of M1_b (0.09) from each cell side, so a neighbour in any flip is 0.18 away.
- Each piece of Metal1 holds at least M1_d (0.09 um2), so every contact needs a wire.
- Poly of different nets keeps Gat_b (0.18), and a pad keeps Gat_d (0.07) from all Activ and Cnt_e (0.14) with its contact, ring bars included.
- A signal pin holds a strip of 0.16 (M1_a) centred on a pin track.

The PMOS pSD edge at 4.86 is 0.10 from the ring contacts under VDD, against 0.09 for Cnt_g1. `Template::from_rules` refuses a rule table that closes this gap.

One-site cells (`tap`, `fill_x1`) have no room for two vertical bars 0.21 apart, so their tap Activ fills each zone from x -0.15 to 0.63, and they carry no PMOS pSD.

## Differences from the plan's template

We keep the plan's vertical stack and change two numbers.

- The NMOS pad faces the middle bar at Gat_d, mirroring the PMOS pad, where the plan placed it at y 1.29 to 1.59 right above a 0.74 um device. The NMOS zone then has the same top for every cell, as the plan's zone limit already assumed.
- The PMOS pSD ends pSD_d1 below the ntap1 top bar, where the plan ended it at 4.80, so the PMOS zone holds as wide a finger as the NMOS zone.

## Cells

| Cell | Sites | Area (um2) | Devices |
|---|---|---|---|
| `inv_x1` | 4 | 9.68 | NMOS 0.74/0.13, PMOS 1.06/0.13 in one finger |
| `tie` | 4 | 9.68 | NMOS 0.50/0.13 and PMOS 0.50/0.13, each holding the other's gate |
| `tap` | 1 | 2.42 | none; contact columns from each rail across its tap zone |
| `fill_x1`, `fill_x2`, `fill_x4` | 1, 2, 4 | 2.42, 4.84, 9.68 | none |

The areas are the `*.area_um2` figures that `signoff run signoff/cisla.toml` gave in the `signoff` stage of `.ci/run` at af37a6e.

Each drive is drawn with the fewest fingers that its width needs. `inv_x1` takes one 1.06 um PMOS, the widest finger of the zone, and a 0.74 um NMOS in 4 sites. It covers 9.68 um2 (its `inv_x1.area_um2` in `signoff run signoff/cisla.toml`) against 5.44 um2 for the kit's `sg13g2_inv_1` (its Liberty area), 1.78 times, with 5% less PMOS width than the kit's 1.12 um. Folding 1.12 um into two fingers of 0.56 would need 1.32 um of device Activ in x (two end diffusions of 0.34, two gates of 0.13 and a shared drain of 0.38) where 4 sites leave 1.20, so it costs a fifth site (12.10 um2) for 6% more pull-up. The unit test `FoldedPmosOf112NeedsFiveSites` keeps that folded source, and CISLA refuses it at 4 sites (Act_b).

The tie cell has no gate on a rail. Its NMOS drain (LO) drives the PMOS gate and its PMOS drain (HI) drives the NMOS gate, so the pair holds HI at VDD and LO at VSS.
