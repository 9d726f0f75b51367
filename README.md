# Esthold

Esthold is a set of KLayout decks, with Python drivers, that check what the IHP SG13G2 DRC and LVS decks do not check in hardened sequential cells. It comes with the proving library that the decks are run on. These are our own hardened cells, drawn in 3.78 um rows that abut `sg13g2_stdcell`, with every view a library user needs and a small routed block that uses them. The sign-off of the cells is the `signoff` command. Esthold adds the hardening checks and the upset benches on top of it.

We write every cell as an Hdl21 netlist that tags its redundant storage nodes. The same netlist gives the CDL for LVS and the ordered device columns from which a planner routes the cell and a stick step draws it with the kit's `SG13_dev` PCells, as `doc/stick.md` describes.

## Building and testing

On a fresh machine, from the root of the checkout:

    make
    make test

- `make` sets up both venvs, builds the netlist, plan, layout and LEF of every cell in `cells/cells.txt`, runs the Esthold decks on each (`esthold check`) and prints one line per cell with the CDL, GDS and LEF it built, followed by the decks' findings and summary. The plan step prints each cell's width, the Metal2 tracks it blocks and the least access count of each pin. A finding of the decks stops `make`, and so `make test`.
- `make pairs` writes the two-node strike tables of the DICE latch at 100 fC and 1 pC into `build/seu/`, from the schematic at both corners, as `doc/seu/benches.md` describes.
- `make test` builds the same and the pair tables, runs the unit tests and then `signoff run signoff/esthold.toml`, whole.
- `make views` copies the built CDL, LEF and pair tables into `cdl/`, `lef/` and `doc/seu/`, the committed views. Sign-off compares them with a fresh build.
- `make clean` removes `build/`.

`.ci/run` installs the Debian packages it needs, checks that the tools below are on the machine and then calls `make test`. It prints the minutes each stage took and the open list.

## Sign-off

`signoff` is a tool the project needs. It is on the machine at `/usr/local/bin/signoff` and is not part of the project. `signoff/esthold.limits.toml` is the locked specification and `signoff/esthold.toml` is our configuration.

The last line of a run gives the verdict.

| Last line | Meaning |
|---|---|
| `SIGNOFF PASS` | every check passed or had nothing to judge. Only this is signed off. |
| `SIGNOFF OPEN` | every failing item stands as a row in `signoff/pending`, with its reason. CI prints that file. |
| `SIGNOFF FAIL` or `SIGNOFF ERROR` | an item failed that no row covers, or the configuration cannot be read. `make test` fails. |

No release is cut while `signoff/pending` holds a row.

## Cells built so far

| Cell | Function | Views built |
|---|---|---|
| `esthold_celem2_1` | dual-input inverting C-element with weak keeper, sized in `doc/sizing/celem2_keeper.md`, 4.32 um wide | CDL, GDS, LEF with antenna areas |
| `esthold_maj3_1` | three-input majority voter, Y = AB + BC + CA, 4.80 um wide | CDL, GDS, LEF with antenna areas |
| `esthold_dicelat_1` | DICE latch, transparent while GATE is high, pins as `sg13g2_dlhq_1`, 22 transistors, 12.96 um wide | CDL, GDS, LEF with antenna areas, pair tables, quiet bench on the extracted netlist |

The other cells, their Liberty, Verilog and datasheets, the upset benches and the routed block are rows in `signoff/pending`.

## Decks

`esthold check CELL` (or `--all`) runs the seven Esthold rules on a cell's GDS with its CDL and stick JSON: EH.GS, EH.GR, EH.TAP, EH.GATE, EH.ROW, EH.PIN and EH.NET. It writes `build/esthold/CELL/findings.txt` and a KLayout marker database `build/esthold/CELL/CELL.lyrdb`. `doc/decks.md` describes the rules, their cases, the kit cells measured as a yardstick and the planted faults.

## Netlist stack

- The netlist step runs on ihp-hdl21 7.0.0 on Hdl21 7.0.0, both from PyPI, in `build/venv-hdl21`, made with `python3.11`.
- That stack served, so the fallback on `klayout.db` was not needed.
- No package was refused.

## Other tools

These are on the machine and not part of the project.

| Tool | Used for |
|---|---|
| KLayout with the kit's `SG13_dev` PCells | stick step, LEF abstract, decks (its Python module and `klayout -b` for the Ruby DRC decks) |
| ngspice | simulation, through `signoff` and in our upset benches (`esthold/seu/`) |
| Magic | extraction, through `signoff` |
| Netgen | LVS, through `signoff` |
| Python 3.11 | the Hdl21 venv |
| OpenROAD flow scripts at `$FLOW_HOME` | the platform's `make_tracks.tcl`, which the planner reads for the pin tracks |

## Repository layout

| Folder | Holds |
|---|---|
| `cells/` | Hdl21 netlists, shared sub-blocks, the netlist step and the cell list `cells.txt` |
| `layout/` | the planner by stage (`placement.py`, `router.py`, `shapes.py`, with the command in `plan.py`) and the stick step (KLayout Python), described in `doc/stick.md` |
| `esthold/` | Python package with the `esthold` command, the kit's layer table, rule values by name, the flow's tracks, the pin access count, the decks (`esthold/decks/`, Python and KLayout Ruby DRC) and the upset benches (`esthold/seu/`) |
| `cdl/`, `lef/` | committed views, generated |
| `signoff/` | `esthold.toml`, `esthold.limits.toml` (locked) and `pending` |
| `doc/` | engineering notes and `design_review.rst` |
| `tests/` | unit tests, `cases/`, `fixtures/` and `faults/` |
| `build/` | everything built, not committed |
| `.ci/run` | the CI script |
