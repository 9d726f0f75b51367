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
| `jogs` | optional list of (NMOS device, PMOS device) pairs in neighbouring columns whose gates a poly jog in the gap joins. Both gates must be on one net. |
| `order` | optional list of nets that the planner's second net order routes first |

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
| `jogs` | list | pairs [NMOS device, PMOS device], as in the cell module |
| `order` | list of strings | nets routed first in the second net order |

A device record holds `type` (`nmos` or `pmos`), `model` (`sg13_lv_nmos` or `sg13_lv_pmos`), `w` and `l` as plain numbers in microns, and the nets `d`, `g`, `s` and `b`. The CDL writes the same sizes with the unit `u`.

A device column is an object with exactly the keys `n` and `p`. Each is `null` or an object with `device`, `left` and `right`, the nets of the diffusions on either side of the gate. The two devices of a column may have different gate nets. A tap column is `{"n": null, "p": null, "tap": true}`.

## Row

- Cell height 3.78 um and width a whole number of 0.48 um sites.
- Rails, rail taps, tap contacts, NWell and pSD are read at run time from the kit's `sg13g2_inv_1` and stretched to the cell width.
- Actives sit against their rail side. NMOS actives start at y = 0.55 um and PMOS actives end at y = 3.23 um. Those are the nearest places to the rails that keep the pSD enclosure and spacing of the gates (pSD.i, pSD.j) and the poly end caps clear of the rail taps (Gat.d).
- Every diffusion contact therefore lies on one of two rows, y = 0.70 um and y = 3.08 um, and the band between them is left to gate contacts and wiring. A signal contact takes its Metal1 end caps sideways (M1_c1 asks for one at each corner), which leaves the next row free for wiring.
- A source on its rail reaches the rail's tap strip through a neck of Activ, as the kit draws it in `sg13g2_dfrbpq_1`, and has no contact and no Metal1. The neck runs from the device's active to the cell edge, into the tap strip, and keeps Gat_d from the gate stripes beside it, so it is 0.24 um wide at the contacted pitch. The salicide joins the source to the tap across the pSD edge.
- Design-rule values are read by their rule names from the kit's `sg13g2_tech_default.json` (`esthold/rules.py`). The few row positions above are ours and stand at the top of `layout/placement.py`.

## Placement

- Neighbouring devices on one side share a diffusion when the right net of the first is the left net of the second. Otherwise the strip breaks, with the active spacing between the two contacts.
- A shared diffusion has no contact when its net has no other diffusion terminal, drives no gate, and is no port and no rail.
- Gate to contacted diffusion is L/2 + Cnt_f + Cnt_a/2, so two 0.13 um gates around a contact sit at the kit's contacted pitch of 0.51 um.
- Series gates close to Gat_b plus the pad beside the stripe (0.395 um) where their poly contacts can sit one above the other, and to the pad pitch (0.48 um) where the gap allows only one height. A series neighbour of a split column keeps the pad pitch, since the split column already takes two pad heights.
- A tap column sits 0.51 um from the diffusion contacts on either side, so the column costs 1.53 um between two gates.
- A tap column is a ptap from the VSS strip to NW_e (0.24 um) below the NWell and an ntap from above it to the VDD strip. Each half reaches its rail's tap strip through its own active, so the column has no contact and no Metal1, and every Metal1 row crosses it. The ptap's pSD runs up into the row's pSD until the two join over pSD_a (0.31 um), and the cut over the ntap starts there, pSD_d1 (0.03 um) below the ntap. The halves are then 0.59 um apart at the NWell edge, within the 0.60 um that EH.GR closes.
- A tap column at the cell edge sits far enough in that the row's pSD keeps a strip of pSD_a between the edge and the cut, so the edge matches the kit's row (EH.ROW) and abuts a kit cell.
- The kit's `run_drc.py` (all rule tables but density) passed on `two_inverters` drawn with a tap column at each edge and one between the inverters, in a run of issue 13. It had flagged pSD.a and pSD.b at the join and at the edges before the two rules above.
- When routing fails in both net orders, the planner adds room in steps of 0.51 um and tries again, up to 14 steps. Each step adds room to every stretch between tap columns (the whole cell where there is none), at its contacted, broken and tap joints nearest the stretch's middle first.

## Routing

- Every net with more than one terminal is routed on a grid of the columns' gate and diffusion positions, filled to 0.255 um, by 0.17 um rows. The layers are Metal1 in both directions and Metal2 in the vertical direction only. No Metal2 runs horizontally.
- Each grid point, grid edge, via and poly contact is a resource with its drawn rectangles. Two resources of different nets conflict when their rectangles on one layer sit closer than that layer's spacing.
- The router is negotiated congestion. Each net is routed by a shortest-path search in a fixed net order, every round rips up and routes every net again, and the cost of a resource grows with its present sharing and with its history. The loop stops when no two nets conflict, or after 60 rounds with a message naming the nets still in conflict.
- The first net order takes the pins first and then the nets from left to right. Where it fails, a second order is tried at the same width before room is added: the nets of the cell module's `order` first, then the nets with the most terminals. A plan reports which order routed it.
- Each gate gets a poly contact. The router picks its row among the rows that keep the pad Gat_d from every active and Gat_b from every other gate's poly. In a split-gate column the poly is cut half way between the two actives, with the NMOS pad below the cut and the PMOS pad above it. Every gate stays one straight vertical stripe.
- Poly is a routing layer along a net's own gate. The poly contacts of one gate are linked by the stripe, so a net may enter a gate at one row and leave it at another while Metal1 of another net crosses the stripe between them. Two contacts on one stripe keep Cnt_b, so they sit two rows apart or more, and two pads closer than Gat_b are drawn as one pad. Metal1 crosses poly freely, since the two layers do not conflict.
- A poly jog joins the NMOS gate of one column to the PMOS gate of its neighbour, as the cell module asks. Its bar runs horizontally in the gap, keeps Gat_c from every active (the EH.GATE rule), and sits half way between the heights that leave one pad of the other two gates of the pair below and above it. The two gates then form one terminal, whose contacts may sit on either stripe, and the other clock crosses the bar in Metal1. A jog between gates of two nets, between columns that are not neighbours, with no height that keeps Gat_c and Gat_b, or closer than Gat_b to another jog stops the step with the cell, the columns and the rule.
- Pieces of one net closer than the spacing are joined, since the deck counts the gap as a notch. Metal pieces below the minimum area grow in a free direction. Where neither can be done, the router makes the room around that place dearer and routes again.
- The planner prints how many of the flow's Metal2 tracks the cell blocks, at the worst of the 7 x offsets.
- A gate line whose four neighbouring diffusions carry contacts holds 6 Metal1 rows between the contact rows. Each net with terminals on both sides of the line takes one of them, and so does each poly contact on the line. The planner stops a placement that needs more before it routes, naming the line and the nets.

## Pins

- Every signal pin gets a Metal1 pad of 0.65 x 0.63 um on the 60 nm lattice of the flow's tracks (`make_tracks.tcl`, Metal2 at an x pitch of 0.42 um and Metal1 at a y pitch of 0.48 um), shifted by the tracks' offsets. Such a pad holds a Via1 with its Metal1 enclosure on a Metal2 and a Metal1 track at each of the 7 x offsets and 8 y offsets, in every orientation. The pad size follows from the pitches, so another track file gives other pads.
- A pin for which no pad within the cell can reach every class stops the step, naming the pin and the first class that the whole wiring band misses.
- The router picks each pad among the lattice places, like any other resource, and keeps other nets' Metal2 off it.
- After routing, `esthold/access.py` counts the access points of every pin at all 224 placement classes. A pin with none at some class stops the step and names the pin and the class. The least count per pin is printed.
- Every Metal1 piece of a pin's net carries `Metal1.pin` and a label, so the LEF gives the whole net under the pin.

## How the kit routes sg13g2_dfrbpq_1

We read `sg13g2_dfrbpq_1` from the kit's GDS with `klayout.db` and extracted its netlist with the kit's LVS derivations. nSD is Activ outside pSD, a gate is GatPoly over Activ, and salicide joins a diffusion to a tap it abuts. The extracted netlist matches the cell's CDL, so device and net names below are the CDL's. In that netlist `clkneg` is CLK inverted, `clkpos` is `clkneg` inverted, `net6` is the master node, `net4` its inverse and `net5` the slave node. A column is an NMOS and a PMOS gate on one poly piece. Positions are in um, and the x of a gate is the centre of its stripe. The figures were read on 2026-12-23 by a script that is not kept in the repository.

| Question | What sg13g2_dfrbpq_1 does | Measured |
|---|---|---|
| How wide is it, with how many transistors? | 16 NMOS and 16 PMOS in 27 sites | 12.96 um, 32 transistors |
| Which gates share a column, and which columns are split? | Every NMOS shares a poly piece with a PMOS on the same gate net, so no column is split. Where two clocked stages meet at a stored node, the transmission gate NMOS and the feedback PMOS on `clkneg` form one column and the feedback NMOS and the transmission gate PMOS on `clkpos` the next. The stored node is then the shared middle diffusion of both rows. | 16 columns, 0 split. Left to right, each as NMOS/PMOS, gate net and x (NMOS x/PMOS x where they differ), MN0/MP1 D 0.595, MN1/MP0 RESET_B 1.015/1.105, MN8/MP8 net6 1.595/1.555, MN7/MP7 RESET_B 2.685/2.605, MN6/MP5 net4 2.995/3.34, MN4/MP6 clkneg 3.77, MN5/MP4 clkpos 4.28, MN3/MP3 clkneg 5.94, MN2/MP2 CLK 6.64, MN10/MP9 clkneg 7.85/8.1, MN9/MP11 clkpos 8.385/8.86, MN11/MP10 net2 9.435, MN13/MP13 RESET_B 9.945, MN12/MP12 net5 10.255/10.455, MN14/MP14 net5 11.66, MN15/MP15 net1 12.17 |
| Where does poly jog? | In 7 columns the NMOS and PMOS stripes sit at different x, joined by a jog in the gap between the actives. Six of the jogs are one shape with the column's poly contact. The offset takes up the difference in gate pitch between the rows. MN12 sits 0.31 right of MN13 across the bare series node net11, while MP12 sits 0.51 right of MP13 across a contacted net2. | Offsets 0.04 to 0.475. Jog rows y 1.685..1.98 (MN1/MP0), 1.685..1.985 (MN8/MP8, MN7/MP7, MN6/MP5), 1.92..2.07 (MN10/MP9), 1.505..1.805 (MN9/MP11), 1.335..1.635 (MN12/MP12) |
| Where does poly run horizontally, and how close to Activ? | Two bars below the NMOS actives near VSS each join two columns of one net. One run above the short PMOS actives near VDD takes RESET_B to a contact. In the gap, net5 runs across a joint broken in both rows to join two columns, and the jogs and one-sided contact pads sit there too. | RESET_B bar y 0.295..0.43 at 0.14 from Activ, `clkneg` bar y 0.465..0.605 at 0.07 (the least distance, equal to the kit's Gat_d), RESET_B run y 3.005..3.435 at 0.162, net5 run y 1.45..1.635 at 0.14. Jogs and pads in the gap sit 0.075 to 0.474 from Activ. 15 of the 19 poly pieces off the gate stripes lie closer than the 0.18 that EH.GATE asks (Gat_c) |
| How many poly contact heights? | One contact per poly piece, two on the RESET_B piece. Contacts sit between the rows at many heights, and RESET_B also has contacts near VDD | 13 poly pieces, 14 contacts at 10 centre heights. Between the rows y 1.485, 1.595, 1.605, 1.655, 1.705, 1.82, 1.835, 2.2, 2.29. Near VDD y 3.155 (both RESET_B) |
| Are actives against the rails, and are diffusion contacts on two rows? | Neither. Narrow devices have short actives moved towards the gap, which leaves room near the rails for the bars and for horizontal Metal1 | NMOS active bottoms 0.57 to 1.36, PMOS active tops 2.565 to 3.18. NMOS diffusion contacts at 12 heights, PMOS at 15. Diffusion breaks 6 in the NMOS row, 4 in the PMOS row |
| How do `clkpos` and `clkneg` cross? | In Metal1 over poly. No jog serves the crossing. `clkneg` reaches the master column at x 3.77 through the poly bar below the NMOS actives, under the net4 Metal1 line. `clkpos` leaves the drain of MN3/MP3 in Metal1 and runs through the middle of the clock inverters' PMOS active, over the `clkneg` and CLK stripes, to the slave | `clkpos` Metal1 over `clkneg` poly at 2 places, x 5.875..6.005 y 2.63..2.8 and along the MP9 stripe x 8.035..8.165 y 1.92..2.8. `clkneg` Metal1 over `clkpos` poly at none. `clkneg` feeds 3 columns from 2 poly pieces, `clkpos` 2 columns from 2 pieces |
| How do sources reach the rails? | Mostly by Metal1 stubs. A shared rail diffusion under a horizontal signal line reaches its tap strip by an Activ neck and has no contact. One VDD diffusion (MP0, MP8) reaches its stub through a strap of Activ above MP1 | VSS 5 rail diffusions, 4 by 4 stubs holding 5 contacts, 1 by a neck (MN3/MN2, x 6.075..6.505 y 0.15..0.675, under net4 Metal1 y 0.44..0.605). VDD 7 rail diffusions, 5 by 4 stubs holding 9 contacts, 3 by necks (MP3/MP2 x 6.075..6.505 y 3.17..3.63, MP10/MP13 x 9.57..9.81 y 2.565..3.63, both under RESET_B Metal1 y 3.075..3.235, and MP12 x 10.59..10.89 y 2.565..3.63, which also has a stub). Strap y 3.01..3.395 |
| Does it use Metal2? | No | 0 Metal2, 0 Via1 |

What the planner takes from it:

- Pairing by gate net across stages instead of splitting a column. The kit's master pairs the pass NMOS with the feedback PMOS of the same clock phase. Our split columns get the same pairing through a poly jog in the gap (`jogs` in the cell module), which keeps every gate over active one straight stripe as EH.GATE asks.
- The clocks cross in Metal1 over poly, which our router allowed already.
- An Activ neck on a rail source frees the rows beside the rails for signal Metal1. We give every rail source a neck.
- Several contact heights on one piece of poly. Our contacts take any row of the band, and a net may use two contacts of its own gate.
- We do not take the poly bars beside the rails, the offset jogs or actives away from the rails. The bars and most of the kit's jogs come closer to the active than the 0.18 um of EH.GATE, and our actives sit against their rails so that every diffusion contact lies on one of two rows.

EH.GATE gives 13 findings on this cell where the table counts 15 pieces of poly off the gate stripes, since the two cut the poly into pieces differently, and they were not matched one to one.

## Results

The plan step printed these figures in the build of issue 13 (`make`, then `build/plan/NAME.json`).

| Cell | Width | Placement, net order | Metal2 tracks blocked | Least access per pin |
|---|---|---|---|---|
| `esthold_celem2_1` | 4.32 um (9 sites) | 1st, first | 2 of 11 | 1 |
| `esthold_maj3_1` | 4.80 um (10 sites) | 2nd, second | 4 of 12 | 1 |
| `esthold_dicelat_1` | 12.96 um (27 sites) | 12th, second | 21 of 31 | 1 |

The C-element is one site narrower than before this issue, since its rail sources take necks. The voter keeps its 4.80 um and the latch is two sites narrower than its 13.92 um. The latch's 16 groups keep 4.21 um or more, the least for x1(n) and data_b3(n). The voter's columns run B, C, B, A, A and the output inverter, so that one Metal1 line joins the two B gates over C.

The planning cases of `tests/test_planning_cases.py` gave these in runs of issue 13.

| Case | Transistors | Result |
|---|---|---|
| `case_flop` | 24 | routes at 11.52 um (24 sites), 7th placement, against the bound of 28 sites |
| `case_dice` | 16 | routes at 7.68 um (16 sites), 6th placement, every group 3.70 um apart or more. It routed at 6.72 um with the planner before this issue. The necks changed its negotiation, and neither net order routes it narrower now |
| `case_two_copies` | 48 and 3 tap columns | does not route, a listed miss (below) |
| `case_dice_tree` | 26 | routes at 20.64 um (43 sites, 78.0 um2) in the latch's own order, 21st placement, against the goal of 48 um2, a listed miss (below) |

## Routing study

We ran these variants on the flip-flop copy (`case_flop`) with the planner of this issue, each from the narrowest placement up.

| Variant | Result |
|---|---|
| the columns before this issue, four split columns, no jog, before necks and the second order | no route up to 14.40 um (13 placements) |
| the same columns with the jogs nd to pmc and ns to psc (`FLOP_JOGS` in `cells/blocks.py`) | routes at 11.52 um, the committed case |
| the kit's pairing without jog: nd with pmc and nmc with pd in one column each, the same in the slave, no split column and 6 diffusion breaks | routes at 13.92 um (29 sites), 10th placement |
| the kit's pairing with a jog joining the clkb gates of nclkb and pmc | routes at 14.40 um (30 sites), 11th placement |

On the two copies between tap columns (`case_two_copies`):

| Variant | Result |
|---|---|
| copy A and copy B in the same column order, tap columns with contacts and Metal1 | no route up to 24.00 um |
| the same with tap columns that reach their rail strips through their own active, and room added to each copy | no route from 21.12 um (4th placement) to 30.24 um (13th), and none from 31.68 um to 42.72 um (25th) in a later run with the edge tap columns set in further |
| copy A mirrored, so that both copies put their clock and D columns beside the middle tap column | no route from 21.12 um (4th placement) to 30.24 um (13th) |
| both copy orders with `order` naming RESET_B, D and CLK first in the second net order | no route from 22.08 um (5th placement) to 28.32 um (11th) |

Room first went to the joints nearest the middle of the whole cell, that is beside the middle tap column. It now goes to every stretch between tap columns at each step, at the joints nearest the stretch's middle, so that each copy widens as the single copy does. All rows but the first ran with that rule.

On the DICE latch with a data inverter per node (`case_dice_tree`, 26 transistors), a search of this issue ran more than 25 column orders, the `case_dice` arrangement of the core, orders annealed against the nets crossing each gate line and the group distances, ten one-move neighbours of the best, and about 150 lists in the cell module's `order`:

| Variant | Result |
|---|---|
| the latch's own order, node by node, each pre inverter beside its drive inverter, no jog | no route from 10.56 to 20.16 um, routes at 20.64 um, the committed case. Drawn by the stick step, it gave no finding in `esthold check` and kept every group 7.78 um apart or more |
| the core as in `case_dice` with each data inverter beside its access NMOS, jogs ns1 to ps3, ns3 to ps1 and one between two D inverters | no route up to 12.96 um |
| the best annealed order (drive2, pre2, drive3, na3, na2, ns2, ps3, ps2, ns1, na1, drive1, pre4, out, drive4, na4, ns4 with ps1, ns3 with ps4, jogs pre2 to drive3, drive1 to pre4 and ns3 to ps1) | no route from 11.04 to 13.92 um. At 12.00 um its second net order leaves data_b4 and x3 sharing 2 resources |
| that order at 150 rounds instead of 60, and with a second Via1 orientation whose Metal1 enclosure runs along y | no route from 11.04 to 13.44 um |

D, GATE, x1 and x3 all cross the middle of the core, and added room gives no more Metal1 rows across a gate line there. The runs at 150 rounds and with the second via orientation were experiments, not committed. The second via orientation also made the drawn latch fail at every width up to 12.96 um.

On the drawn DICE latch of 22 transistors, two orders with jogs between each loop NMOS and the PMOS of the next split column, one with the data inverters at both ends and one with them between the nodes, did not route up to 14.40 um and 13.44 um. The committed order, without jogs, routes at 12.96 um.

## Limits

- `case_two_copies` does not route at any width up to 42.72 um (row `plan:case_two_copies`). The nets left sharing room are the shared inputs CLK, D and RESET_B and the clock nets of each copy, at every width. Each shared input has terminals in both copies, so it crosses every gate line of at least one copy in Metal1, where the copy's own clock nets already run, and room added between the columns gives no more rows on a gate line. The planner's check of crowded gate lines does not stop these placements, since it counts only lines with four contacted diffusions beside them. The DMR cell puts its shared logic between the copies and will need an order of its own. The test tries one placement in CI.
- `case_dice_tree` routes only at 20.64 um, 78.0 um2 against the goal of 48 um2 (row `plan:case_dice_tree`). The test tries one placement in CI, so it prints the failure at 10.56 um. In issue 7 the planner of that issue did not route this netlist in six column orders up to 19.2 um. The drawn latch therefore keeps its data chain (design review finding 28).
- A plan tries up to 15 placements, each in up to two net orders of up to 60 rounds. The DICE latch takes about a minute and a half on one core. The planning cases of `tests/test_planning_cases.py` try fewer placements to keep CI short, each case as many as its route needs, so a route at a wider step is not looked for there.
- A route can stall. In runs of this issue, the count of shared resources often stayed the same or swung between two values for 40 rounds, yet a run of the kit-paired flip-flop stayed at 6 for 22 rounds and then routed. The router therefore keeps its 60 rounds.
- Two Metal1 runs of one net on neighbouring rows merge into a strip 0.33 um wide, and the kit's M1_e then wants 0.22 um to other nets along more than 1 um. The router keeps a net off the row beside its own horizontal runs, and the planner stops a plan with such a strip beside another net (`wide_runs`, tests in `tests/test_plan.py`). A first route of the latch at 12.96 um in issue 7 had one and failed M1.e in `signoff run`.
- Runs of issue 7 on the latch of 22 transistors, none of them committed, all with 7 widths unless said:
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
- In a run of issue 7, a test cell with k inverters on either side of a middle one routed when 5 rows crossed the middle gate line and failed at every width up to 14.4 um when 6 did. The router therefore fills at most 5 of the 6 rows. The test cell of `tests/test_plan_capacity.py` now has a pass gate in the middle, since a rail source no longer carries a contact, and its tests check only the row count before routing.
