# Stick step

We draw every cell from an ordered list of device columns in three steps.

| Step | Runs | Reads | Writes |
|---|---|---|---|
| netlist | `cells/netlist.py` in the Hdl21 venv | `cells/NAME.py` | `build/cdl/NAME.cdl`, `build/stick/NAME.json` |
| plan | `python -m layout.plan`, pure Python | stick JSON, the kit's rule values, the flow's tracks | `build/plan/NAME.json` |
| stick | `layout/stick.py` under `klayout -zz` | plan JSON, the kit's `sg13g2_inv_1` | `build/gds/NAME.gds` |

The planner is split by stage, as librecell splits its generator.

| Module | Stage |
|---|---|
| `layout/placement.py` | row positions, rule lengths, column placement, diffusions, Activ and the fixed poly |
| `layout/router.py` | routing grid, terminals, pin pads and the negotiated-congestion router |
| `layout/shapes.py` | shapes from the routes and the fix-ups (notches, minimum area, spacing and wide-strip checks) |
| `layout/plan.py` | the stick JSON check, the widening loop and the command |

The stick JSON is the only hand-over between the Hdl21 venv and KLayout. The planner places the columns and routes every net, and the plan JSON holds every rectangle the stick step draws besides the kit's `nmos` and `pmos` PCells of `SG13_dev`, of which the stick step keeps only the gate poly.

## Cell module

A cell module in `cells/` defines these names.

| Name | Meaning |
|---|---|
| `module` | the Hdl21 module, ports in the CDL order, outputs first as the kit writes them |
| `columns` | list of columns, left to right, each an (NMOS, PMOS) pair or the string `"tap"`. A slot of a pair is a CDL device name, `None`, or (device name, left net). |
| `groups` | group name to `{"members": [[nets], ...], "drains": D}`, with D one of `like` (nn and pp), `cross` (np and pn), `any` (all four) or a list of `nn`, `np`, `pn`, `pp` |
| `copies` | copy name to a list of device names |
| `tracks` | optional and no longer read by the planner, since Metal2 now runs only vertically |

The netlist step picks the side of each diffusion so that neighbouring devices share diffusions wherever they can. A pair with a left net fixes that side.

- The NMOS and PMOS of a pair may have different gate nets, as in a transmission gate, a clocked inverter or a DICE pair.
- A `"tap"` column is a ptap from the VSS strip up to the NWell edge and an ntap from the NWell edge to the VDD strip. No diffusion is shared across it.
- A group has at least two members, no member is empty, every net is a net of the devices and sits in one member only. In a drain combination the first letter is for the first member of a pair.

## JSON fields

| Field | Type | Meaning |
|---|---|---|
| `cell` | string | cell name, equal to the `.SUBCKT` name in the CDL |
| `generator` | string | `cells/netlist.py` |
| `technology` | string | `sg13g2`, the KLayout technology the PCells need |
| `ports` | list of strings | port order of the CDL subcircuit |
| `directions` | object | port name to `input`, `output` or `inout` |
| `devices` | object | CDL device name to a device record |
| `columns` | list | device columns, left to right |
| `groups` | object | group name to `members` (as in the cell module) and `drains`, the sorted list of paired combinations |
| `copies` | object | as in the cell module |
| `tracks` | object | as in the cell module |

A device record holds `type` (`nmos` or `pmos`), `model` (`sg13_lv_nmos` or `sg13_lv_pmos`), `w` and `l` as plain numbers in microns, and the nets `d`, `g`, `s` and `b`. The CDL writes the same sizes with the unit `u`.

A device column is an object with exactly the keys `n` and `p`. Each is `null` or an object with `device`, `left` and `right`, the nets of the diffusions on either side of the gate. The two devices of a column may have different gate nets. A tap column is `{"n": null, "p": null, "tap": true}`.

## Row

- Cell height 3.78 um and width a whole number of 0.48 um sites.
- Rails, rail taps, tap contacts, NWell and pSD are read at run time from the kit's `sg13g2_inv_1` and stretched to the cell width.
- Actives sit against their rail side. NMOS actives start at y = 0.55 um and PMOS actives end at y = 3.23 um. Those are the nearest places to the rails that keep the pSD enclosure and spacing of the gates (pSD.i, pSD.j) and the poly end caps clear of the rail taps (Gat.d).
- Every diffusion contact therefore lies on one of two rows, y = 0.70 um and y = 3.08 um, and the band between them is left to gate contacts and wiring. A signal contact takes its Metal1 end caps sideways (M1_c1 asks for one at each corner), which leaves the next row free for wiring. A rail contact ends its stub in the same sideways cap.
- Design-rule values are read by their rule names from the kit's `sg13g2_tech_default.json` (`esthold/rules.py`). The few row positions above are ours and stand at the top of `layout/placement.py`.

## Placement

- Neighbouring devices on one side share a diffusion when the right net of the first is the left net of the second. Otherwise the strip breaks, with the active spacing between the two contacts.
- A shared diffusion has no contact when its net has no other diffusion terminal, drives no gate, and is no port and no rail.
- Gate to contacted diffusion is L/2 + Cnt_f + Cnt_a/2, so two 0.13 um gates around a contact sit at the kit's contacted pitch of 0.51 um.
- Series gates close to Gat_b plus the pad beside the stripe (0.395 um) where their poly contacts can sit one above the other, and to the pad pitch (0.48 um) where the gap allows only one height.
- A tap column sits 0.51 um from the diffusion contacts on either side, so the column costs 1.53 um between two gates.
- When routing fails, the planner adds room in steps of 0.51 um at the contacted, broken and tap joints nearest the middle of the cell, up to six steps, and tries again.

## Routing

- Every net with more than one terminal is routed on a grid of the columns' gate and diffusion positions, filled to 0.255 um, by 0.17 um rows. The layers are Metal1 in both directions and Metal2 in the vertical direction only. No Metal2 runs horizontally.
- Each grid point, grid edge, via and poly contact is a resource with its drawn rectangles. Two resources of different nets conflict when their rectangles on one layer sit closer than that layer's spacing.
- The router is negotiated congestion. Each net is routed by a shortest-path search in a fixed net order, every round rips up and routes every net again, and the cost of a resource grows with its present sharing and with its history. The loop stops when no two nets conflict, or after 60 rounds with a message naming the nets still in conflict.
- Each gate gets its own poly contact. The router picks its row among the rows that keep the pad Gat_d from every active and Gat_b from every other gate's poly. In a split-gate column the poly is cut half way between the two actives, with the NMOS pad below the cut and the PMOS pad above it. Every gate stays one straight vertical stripe.
- Pieces of one net closer than the spacing are joined, since the deck counts the gap as a notch. Metal pieces below the minimum area grow in a free direction. Where neither can be done, the router makes the room around that place dearer and routes again.
- The planner prints how many of the flow's Metal2 tracks the cell blocks, at the worst of the 7 x offsets.
- A gate line whose four neighbouring diffusions carry contacts holds 6 Metal1 rows between the contact rows. Each net with terminals on both sides of the line takes one of them, and so does each poly contact on the line. The planner stops a placement that needs more before it routes, naming the line and the nets.

## Pins

- Every signal pin gets a Metal1 pad of 0.65 x 0.63 um on the 60 nm lattice of the flow's tracks (`make_tracks.tcl`, Metal2 at an x pitch of 0.42 um and Metal1 at a y pitch of 0.48 um), shifted by the tracks' offsets. Such a pad holds a Via1 with its Metal1 enclosure on a Metal2 and a Metal1 track at each of the 7 x offsets and 8 y offsets, in every orientation. The pad size follows from the pitches, so another track file gives other pads.
- A pin for which no pad within the cell can reach every class stops the step, naming the pin and the first class that the whole wiring band misses.
- The router picks each pad among the lattice places, like any other resource, and keeps other nets' Metal2 off it.
- After routing, `esthold/access.py` counts the access points of every pin at all 224 placement classes. A pin with none at some class stops the step and names the pin and the class. The least count per pin is printed.
- Every Metal1 piece of a pin's net carries `Metal1.pin` and a label, so the LEF gives the whole net under the pin.

## Results

The plan step printed these figures in the last build of issue 6 (`make`, then `build/plan/NAME.json`).

| Cell | Width | Metal2 tracks blocked | Least access per pin |
|---|---|---|---|
| `esthold_celem2_1` | 4.80 um (10 sites) | 4 of 12 | 1 |
| `esthold_maj3_1` | 4.80 um (10 sites) | 4 of 12 | 1 |

Both keep the 4.80 um of the drawing before issue 6. The voter's columns run B, C, B, A, A and the output inverter, so that one Metal1 line joins the two B gates over C.

## Limits

- The flip-flop planning cases of `tests/test_planning_cases.py` do not route yet. The flip-flop with reset fails at every width up to 11.04 um and the two copies up to 20.64 um. In the flip-flop each clock net drives the NMOS of two split columns and the PMOS of two others, so the two clock lines must cross, and the router leaves them sharing room. These are listed misses in `signoff/pending`. The DICE core routes at 6.72 um, with every group 3.19 um apart or more.
- The DICE latch `esthold_dicelat_1` routes at its 14th placement, 13.92 um wide, and blocks 17 of the 34 Metal2 tracks over it. Its 13 narrower placements, from 7.20 um, do not route, so it misses the area goal of 48 um2 with 52.6 um2. Its columns run node by node: the data inverter, the access NMOS under the loop PMOS of the next node, and the loop NMOS, with the output inverter at the end. The PMOS drain of each node then sits two nodes away from the NMOS drains of the next, and the least distance of the 14 groups is 4.72 um at that width.
- A plan therefore tries up to 15 widths, each of up to 60 rounds. The DICE latch takes about a minute and a half. The planning cases of `tests/test_planning_cases.py` that do not route try only the first 7, to keep CI short, so a route at a wider step is not looked for there.
- Two Metal1 runs of one net on neighbouring rows merge into a strip 0.33 um wide, and the kit's M1_e then wants 0.22 um to other nets along more than 1 um. The router keeps a net off the row beside its own horizontal runs, and the planner stops a plan with such a strip beside another net (`wide_runs`, tests in `tests/test_plan.py`). A first route of the latch at 12.96 um had one and failed M1.e in `signoff run`.
- The latch with each data net from its own inverter (`tests/cases/seu/dice_tree.cdl`, design review finding 28) did not route in issue 7, in six column orders, one of them at all 15 widths up to 17.28 um and five at every second width up to 17.28 to 19.2 um. D then reaches nodes 1 and 3 as well as the inverters for 2 and 4, and the router leaves D and the data nets sharing room with the storage nodes.
- Other runs of issue 7 on the latch of 22 transistors, none of them committed, all with 7 widths unless said:
  - 18 column orders, the committed one among them: single-device loop columns, the access NMOS paired with a loop PMOS, the output inverter at either end. Each was tried at widths up to at least 10.56 um
  - seven of those orders and three more at wider placements, up to 14.4 um or more. Besides the committed order, only one with the loop NMOS before the access pair routed, at 15.36 um
  - row grids of 0.185 and 0.195 um pitch in the band, so that a via beside a wire keeps the Metal1 spacing
  - a preferred Metal1 row per net, given to the router as a cost
  - a negotiation whose present cost multiplies the base and history cost, with a shuffled net order
  - the same orders without pin pads. The best came to 3 shared resources, so the pads of D, GATE and Q take much of the room
- Runs of issue 7 on the first design of 34 transistors, with a clock inverter and a transmission gate per node, none of them committed:
  - more than 25 other column orders, some of them found by annealing against the cut width and the group distances
  - the router with horizontal Metal2 added, at equal and higher cost than Metal1
  - contacted pitches widened by 0.12 and 0.24 um
  - other negotiation schedules of up to 150 rounds
- In a run of issue 7, a test cell with k inverters on either side of a middle one routed when 5 rows crossed the middle gate line and failed at every width up to 14.4 um when 6 did. The router therefore fills at most 5 of the 6 rows. The test cell is built in `tests/test_plan_capacity.py`, whose tests check only the row count before routing.
