# Esthold decks

The kit's DRC and LVS pass two storage copies drawn side by side. The Esthold decks check what makes a hardened cell hardened: the spacing of redundant storage drains, the guard ring and taps around each copy, straight gates, the row template, pin access on the router's tracks and distinct storage nets.

## Running

    esthold check esthold_dicelat_1          # one cell of the library, from build/
    esthold check --all                      # every cell of cells/cells.txt
    esthold check CELL --gds G --cdl C --stick S
    esthold check CELL --gds G --cdl C --no-stick --rules EH.ROW,EH.PIN   # a kit cell

- `make` runs `esthold check` on every cell and prints the findings. A cell with a finding stops the build, and so `make test` fails too.
- Each cell gets `build/esthold/CELL/findings.txt` and `build/esthold/CELL/CELL.lyrdb`. The marker database opens in KLayout's marker browser over the cell's GDS, one category per rule.
- The exit code is 0 when no rule finds anything, 1 on any finding and 2 when an input cannot be read or judged.

Each finding is one line with the rule, the cell, the object and the measured value against the rule.

    EH.GS  esthold_dicelat_1  x1(n) data_b3(n)  1.15 um < 2.00 um

A rule with nothing to judge on a cell says so with its reason, and the closing line counts it as not applicable.

## Rules

| Rule | Written as | Checks | Value |
|---|---|---|---|
| EH.GS | Python, `esthold/decks/spacing.py` | least distance between drain diffusions of two nets from different members of one group, for each drain-type combination that the group pairs | at least 2.00 um |
| EH.GR | Python, `esthold/decks/ring.py` | each storage copy in one hole of the tap region after a closing by 0.30 um, with no device of another copy in that hole | gap at most 0.60 um |
| EH.TAP | Python, `esthold/decks/ring.py` | greatest distance from a copy's source or drain diffusion to a tap of its own well | at most 1.60 um |
| EH.GATE | Ruby DRC, `esthold/decks/gate.drc` | every gate one vertical rectangle crossing its active, and no jog or horizontal poly within Gat_c of an active | straight only, Gat_c 0.18 um |
| EH.ROW | Ruby DRC, `esthold/decks/row.drc` | rails, rail taps, NWell and pSD at both cell edges as in the kit's cells | as the kit |
| EH.PIN | Python, `esthold/decks/pins.py` | an on-track Via1 access point for every signal pin at each of the 224 placement classes | at least 1 |
| EH.NET | Python, `esthold/decks/distinct.py` | every group member on a layout net of its own | distinct |

The 2.00 um, 0.60 um and 1.60 um values are the specification's. Gat_c is read by name from the kit's rule values. EH.ROW reads the kit's `sg13g2_stdcell.gds` at run time and EH.PIN reads the platform's `make_tracks.tcl`, so nothing of the kit is copied into the project.

### Nets

EH.GS, EH.GR, EH.TAP and EH.NET take their nets from a KLayout extraction of the cell (`esthold/decks/extract.py`). It derives the source, drain and gate layers of `sg13_lv_nmos` and `sg13_lv_pmos` and the well and substrate taps with the formulas of the kit's LVS rule decks, and matches the extracted netlist to the CDL with `NetlistComparer`. A schematic net that the comparer leaves unpaired, as after a short, is placed on the layout net of its paired devices' terminals, so a short shows as one layout net under two group members. An open, or a net that the devices place on two layout nets, stops the run with exit 2.

A test compares the extraction with the netlist that `signoff extract` writes (Magic's extraction). Both give the same counts on every built cell.

| Cell | Devices | Nets |
|---|---|---|
| `esthold_celem2_1` | 10 | 9 |
| `esthold_maj3_1` | 12 | 11 |
| `esthold_dicelat_1` | 22 | 13 |

### Details of each rule

- EH.GS measures exact Euclidean distances between the diffusion polygons. Nets of one member are never paired, and the first letter of a combination is for the first member. A group whose nets have no diffusion of the named types gives a finding, not a pass.
- EH.GR grows and shrinks the tap region by 0.30 um with square corners, so a gap between facing edges closes up to 0.60 um. The kit keeps a substrate tie 0.24 um from the NWell and a well tie 0.24 um inside it, which leaves a gap of 0.48 um where a ring crosses the well edge. An open ring is reported with the least gap that would close it.
- EH.TAP judges each copy's NMOS diffusion against substrate taps and its PMOS diffusion against well taps in the same NWell. It finds the greatest distance by splitting boxes against an upper bound, so the verdict is always decided and the printed value lies within 1/16 of a database unit of the true one.
- EH.GATE treats a contact pad as two boxes of one height on either side of one stripe, with a contact between them. A bar joining two gate fingers is therefore a horizontal run.
- EH.ROW compares the y-intervals of Metal1, Activ, NWell and pSD just inside the left and right edges of the `prBoundary`, and checks that each rail and tap strip runs the full width. It takes the kit's positions from `sg13g2_inv_1` and first checks that every kit cell with a `prBoundary` has the same edges, and all 84 do.
- EH.PIN reuses the access count of `esthold/access.py`, which the planner uses too. The pin shape is the `Metal1.pin` under the pin's label, limited to Metal1. Other nets' Metal2 comes from a small connectivity of Metal1, Via1 and Metal2. The via's Metal1 enclosure lies inside the pin's own Metal1, so it keeps the cell's Metal1 spacing.
- EH.NET also flags a member shorted to a net outside the groups, since that member then has no layout net of its own.

## Results on our cells

From `make` in issue 8, and again in issue 13 on the cells drawn by the planner of that issue, with the same counts.

| Cell | EH.GS | EH.GR | EH.TAP | EH.GATE | EH.ROW | EH.PIN | EH.NET |
|---|---|---|---|---|---|---|---|
| `esthold_celem2_1` | no groups | no copies | no copies | 0 | 0 | 0 | no groups |
| `esthold_maj3_1` | no groups | no copies | no copies | 0 | 0 | 0 | no groups |
| `esthold_dicelat_1` | 0 | no copies | no copies | 0 | 0 | 0 | 0 |

- The least EH.GS distance of the 16 groups of `esthold_dicelat_1` is 4.21 um in issue 13 (4.72 um in issue 8, before the latch narrowed from 13.92 to 12.96 um), for x1_data_b3 (x1(n) data_b3(n)) and x2_data4 (x2(n) data4(n)). Every group's least distance equals the planner's own figure in `build/plan/esthold_dicelat_1.json` to within the plan's rounding (`tests/test_decks_nets.py`).
- Every pin of the three cells has exactly one access point at its worst class, N x 0 y 0, as the planner's count says.
- No built cell declares storage copies, so EH.GR and EH.TAP have run only on their cases. The first cell with copies is the DMR flip-flop.
- `esthold check --all` took 12 s for the three cells on this machine, most of it in the two KLayout runs a cell.

## Cases

The cases are small layouts of our own, drawn by the generators in `tests/cases/decks/` into each test's own folder. Each limit has a case on both sides.

| Rule | Cases |
|---|---|
| EH.GS | 1.99 um fails and 2.00 um passes, along an axis and on a diagonal. The closer of two pairs is given first and last. A combination the group does not name is not flagged. A directed pair {x1 p, x2 n} 1.50 um apart is flagged and the reverse direction is not (design review finding 12). Two copies as members flag a_sb against b_sb at 0.51 um and a_m against b_s, while two nets of one copy side by side pass (finding 1) |
| EH.GR | a 0.60 um gap passes and 0.61 um fails, in a rail tap strip and at the NWell edge. PMOS 0.235 um from the VDD tap strip passes (finding 7). One tap column removed fails (finding 20). Another copy's device in the ring fails. Unequal gaps in both orders report the wider |
| EH.TAP | 1.60 um passes and 1.61 um fails along an axis, to a tap corner, and half way between two taps. Unequal distances in both orders report the greater. A copy with no tap of its own well fails |
| EH.GATE | a bent and an L-shaped gate, a horizontal gate, a one-sided pad and a bar between two fingers fail. A symmetric pad passes (finding 33). A jog and a horizontal run at 0.17 um fail and at 0.18 um pass. The kit's `sg13g2_nand2_1` gives two findings at 0.125 um |
| EH.ROW | the kit's row passes. An NWell edge moved by one 0.005 um grid step fails, and so do a moved or narrowed rail, a break in a rail or tap strip, a missing pSD and signal Metal1 at the edge |
| EH.PIN | a pin 0.25 um wide misses 192 of 224 classes and names the first, N x 1 y 0 (findings 6 and 17). A pin at the size limit passes, and one 0.005 um narrower or shorter fails. Another net's Metal2 0.20 um from the only landing fails, and at 0.21 um passes |
| EH.NET | two members merged by a Metal1 short give a finding naming both. A CDL device missing from the layout gives its net no layout net |

Bad input stops `esthold check` with exit 2 and a message naming the file and the problem. The tests cover a missing or garbled GDS, CDL and stick JSON, a cell not in the GDS, a group member that is no net of the CDL, an empty group, an unknown drain-type combination, a copy device missing from the stick JSON or from the layout, a missing or garbled track file, a missing kit GDS, the kit name `nokit`, an unknown rule, and a deck that writes no report or a report it cannot read.

## The kit as a yardstick

EH.ROW, EH.PIN and EH.GATE also ran on three kit cells, read from the kit's GDS and CDL with `--no-stick`. The counts gate nothing, since the kit's cells are the reference and not ours. `tests/test_decks_geometry.py` asserts the EH.ROW and EH.GATE counts of the three cells and `tests/test_decks_pins.py` the EH.PIN counts of `sg13g2_inv_1`, so that a change in a deck shows.

| Kit cell | EH.ROW | EH.GATE | EH.PIN classes reached per pin, of 224 |
|---|---|---|---|
| `sg13g2_inv_1` | 0 | 0 | A 12, Y 32 |
| `sg13g2_mux2_1` | 0 | 4 | A0 56, A1 64, S 48, X 128 |
| `sg13g2_dfrbpq_1` | 0 | 13 | CLK 20, D 96, RESET_B 124, Q 128 |

- EH.PIN is stricter than the kit needs, because the router reaches some kit pins off the track grid. We draw our pins wide enough for every class.
- A probe over all 84 cells of the kit's GDS found EH.ROW clean on every one. EH.GATE flagged 62 of the 79 cells that have gates, with sg13g2_nand2_1 at 0.125 um, sg13g2_buf_1 at 0.110 um, sg13g2_tiehi at 0.070 um and a bar 0.070 um below the NMOS active of sg13g2_dfrbpq_1, as design review finding 33 says. The review counted 83 cells with gates, and we count 79 (the four fill cells and `sg13g2_antennanp` have none).
- `sg13g2_sdfbbp_1` has its D pin on Metal2 only, which EH.PIN reports as a pin with no Metal1 label.

## Faults

Three `[[fault]]` entries of `signoff/esthold.toml` plant layout faults that the decks must catch. Each patch in `tests/faults/` begins by saying that it is a deliberate test bug.

| Fault | Patch | Must fail |
|---|---|---|
| `drains_inside_spacing` | moves the column of `Mcore_ns1` of `esthold_dicelat_1` two places right. The planner of issue 13 still routes it, at 14.88 um, and puts x1(n) 1.66 um from data_b3(n), while drc and lvs pass | `esthold check` with EH.GS |
| `storage_nodes_shorted_lvs` | adds a Metal1 strap from x1 to x3 of `esthold_dicelat_1` in the stick step, across the shortest gap between the two nets that no other net comes near | `lvs` |
| `storage_nodes_shorted_net` | the same patch | `esthold check` with EH.NET |

The fault that opens a guard ring waits for the DMR flip-flop, the first cell with a fenced copy, as row `faults:guard_ring_opened` says.

## Limits

- The planner's tap column leaves 0.48 um between its ptap and its ntap at the NWell edge, within the 0.60 um that EH.GR closes (`tests/test_plan.py`). EH.GR and EH.TAP have judged tap columns drawn by the planner only where a planning case routes, and `case_two_copies` does not route yet.
- The decks do not run on the routed block yet (row `decks:block`).
