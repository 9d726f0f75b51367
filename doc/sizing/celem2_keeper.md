# Keeper of esthold_celem2_1

`esthold_celem2_1` is an inverting C-element with two inputs. A series PMOS pair pulls the state node `x` up when A and B are both low, and a series NMOS pair pulls it down when both are high. An inverter drives `xb` from `x`, a weak inverter from `xb` back to `x` keeps the state while the inputs differ, and an output inverter drives Y from `xb`, so Y equals `x`.

We wanted the weakest keeper that still holds the state, and we checked whether the inverter from `x` to `xb` is large enough. The keeper width stays at the 0.30 um minimum of a contacted diffusion, so the gate length is the only free size.

## Cell

| Device | Drain | Gate | Source | Model | W (um) | L (um) |
|---|---|---|---|---|---|---|
| MP1 | p1 | A | VDD | sg13_lv_pmos | 1.12 | 0.13 |
| MP2 | x | B | p1 | sg13_lv_pmos | 1.12 | 0.13 |
| MN1 | x | A | n1 | sg13_lv_nmos | 0.74 | 0.13 |
| MN2 | n1 | B | VSS | sg13_lv_nmos | 0.74 | 0.13 |
| MN3, MP3 | xb | x | VSS, VDD | inverter | 0.42, 0.42 | 0.13 |
| MN4, MP4 | x | xb | VSS, VDD | keeper | 0.30, 0.30 | under study |
| MN5, MP5 | Y | xb | VSS, VDD | output | 0.74, 1.12 | 0.13 |

The stack order follows the kit's `sg13g2_nand2_1` and `sg13g2_nor2_1`, with A next to `x` in the NMOS stack and next to VDD in the PMOS stack. The netlist is typed by hand in the script, because the netlist step does not exist yet. It is pre-layout, so there is no wiring capacitance, and the kit's model cards compute the diffusion areas from W.

## Bench

One deck per corner holds 20 instances of the cell, every keeper length (none, 0.13, 0.30, 0.50 and 1.00 um) with every inverter size (N/P 0.30/0.30, 0.42/0.42, 0.42/0.64 and 0.74/1.12 um). The same deck holds the kit's `sg13g2_nand2_1` and `sg13g2_nor2_1` as a reference. Every output drives 5 fF. All inputs share two ideal PWL sources with linear 50 ps edges from rail to rail.

Both inputs start low, so the operating point sets `x` high. Each event changes one input.

| Event | Input | Inputs after | Y after | Kind |
|---|---|---|---|---|
| 1 | B rises | A=0, B=1 | 1 | hold |
| 2 | A rises | A=1, B=1 | 0 | switch, A last |
| 3 | B falls | A=1, B=0 | 0 | hold |
| 4 | A falls | A=0, B=0 | 1 | switch, A last |
| 5 | A rises | A=1, B=0 | 1 | hold |
| 6 | B rises | A=1, B=1 | 0 | switch, B last |
| 7 | A falls | A=0, B=1 | 0 | hold |
| 8 | B falls | A=0, B=0 | 1 | switch, B last |

A hold lasts 5.5 ns and a switch 1.5 ns. Event 3 connects a low `x` to a charged `p1` and event 5 a high `x` to a discharged `n1`, so both charge-sharing cases are in the sequence. In the tt deck `p1` stands at 1.40 V when event 3 starts and `n1` at -0.23 V when event 5 starts, both pushed past their rail by the input edges.

- A switch counts when Y is within 10% of its new rail 50 ps before the next event. Its delay runs from the later input at 50% to Y at 50%.
- "Added" is the worst keeper delay minus the worst delay of the instance without a keeper and with the same inverter.
- For a hold we record how far `x` moves toward the other rail during the 5 ns, and how far `x` and Y are from their rail 5 ns after the event. A move of `x` beyond its own rail is coupling from the input edges and does not count toward the other rail.

ngspice 45 runs each deck in batch mode with one thread, a maximum step of 5 ps and the kit's `.spiceinit`. The tt deck rerun with a maximum step of 1 ps moved no delay by more than 0.21 ps (84 delays compared).

## Runs

The study was set for the first three corners. We added the two skewed corners at 1.08 V and both temperature ends, because the switching fight is a ratio of NMOS against PMOS.

| Corner | Section of cornerMOSlv.lib | Supply | Temperature | Deck |
|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C | `build/sizing/celem2_keeper_tt.cir` |
| ss | mos_ss | 1.08 V | 125 C | `build/sizing/celem2_keeper_ss.cir` |
| ff | mos_ff | 1.32 V | -40 C | `build/sizing/celem2_keeper_ff.cir` |
| fs_hot | mos_fs (fast N, slow P) | 1.08 V | 125 C | `build/sizing/celem2_keeper_fs_hot.cir` |
| fs_cold | mos_fs (fast N, slow P) | 1.08 V | -40 C | `build/sizing/celem2_keeper_fs_cold.cir` |
| sf_hot | mos_sf (slow N, fast P) | 1.08 V | 125 C | `build/sizing/celem2_keeper_sf_hot.cir` |
| sf_cold | mos_sf (slow N, fast P) | 1.08 V | -40 C | `build/sizing/celem2_keeper_sf_cold.cir` |
| tt, 1 ps step | mos_tt | 1.20 V | 25 C | `build/sizing/celem2_keeper_tt_step.cir` |

Each deck writes its log beside it under the same name with `.log`. The folder `build/` is not committed. `doc/sizing/celem2_keeper.py` writes every deck, runs ngspice with at most two runs at a time and prints the tables below. `python3 doc/sizing/celem2_keeper.py step` makes the 1 ps check. The seven corners took 41 s on two cores in the run that made these tables.

## Keeper length

Inverter 0.42/0.42. Delays in ps, from the deck of the corner in each row.

| Corner | Keeper L (um) | Y rise | Y fall | Worst | Added | x toward other rail | x at 5 ns | Y at 5 ns |
|---|---|---|---|---|---|---|---|---|
| tt | none | 118 | 126 | 126 | | 5.5% | 16.6% | 0.0% |
| tt | 0.13 | 344 | 162 | 344 | +218 | 1.3% | 0.0% | 0.0% |
| tt | 0.30 | 246 | 164 | 246 | +121 | 1.4% | 0.0% | 0.0% |
| tt | 0.50 | 214 | 176 | 214 | +88 | 1.4% | 0.0% | 0.0% |
| tt | 1.00 | 214 | 210 | 214 | +88 | 1.2% | 0.0% | 0.0% |
| ss | none | 180 | 193 | 193 | | 6.5% | 16.1% | 0.0% |
| ss | 0.13 | 453 | 255 | 453 | +260 | 1.6% | 0.0% | 0.0% |
| ss | 0.30 | 350 | 255 | 350 | +157 | 1.6% | 0.0% | 0.0% |
| ss | 0.50 | 314 | 273 | 314 | +121 | 1.6% | 0.0% | 0.0% |
| ss | 1.00 | 323 | 323 | 323 | +130 | 1.4% | 0.1% | 0.0% |
| ff | none | 80 | 87 | 87 | | 4.5% | 15.0% | 0.0% |
| ff | 0.13 | 178 | 112 | 178 | +91 | 1.0% | 0.0% | 0.0% |
| ff | 0.30 | 150 | 112 | 150 | +63 | 1.1% | 0.0% | 0.0% |
| ff | 0.50 | 138 | 121 | 138 | +51 | 1.1% | 0.0% | 0.0% |
| ff | 1.00 | 142 | 144 | 144 | +57 | 1.0% | 0.0% | 0.0% |
| fs_hot | none | 152 | 157 | 157 | | 6.7% | 13.4% | 0.0% |
| fs_hot | 0.13 | 562 | 202 | 562 | +406 | 1.5% | 0.0% | 0.0% |
| fs_hot | 0.30 | 306 | 206 | 306 | +150 | 1.5% | 0.0% | 0.0% |
| fs_hot | 0.50 | 265 | 223 | 265 | +109 | 1.5% | 0.1% | 0.0% |
| fs_hot | 1.00 | 269 | 268 | 269 | +113 | 1.3% | 0.1% | 0.0% |
| fs_cold | none | 153 | 158 | 158 | | 3.5% | 20.0% | 0.0% |
| fs_cold | 0.13 | no switch | 195 | no switch | | void | void | void |
| fs_cold | 0.30 | no switch | 199 | no switch | | void | void | void |
| fs_cold | 0.50 | 542 | 226 | 542 | +384 | 1.3% | 0.0% | 0.0% |
| fs_cold | 1.00 | 332 | 271 | 332 | +175 | 1.0% | 0.0% | 0.0% |
| sf_hot | none | 138 | 158 | 158 | | 4.9% | 12.7% | 0.0% |
| sf_hot | 0.13 | 239 | 215 | 239 | +81 | 1.2% | 0.0% | 0.0% |
| sf_hot | 0.30 | 224 | 207 | 224 | +66 | 1.2% | 0.0% | 0.0% |
| sf_hot | 0.50 | 221 | 220 | 221 | +62 | 1.1% | 0.0% | 0.0% |
| sf_hot | 1.00 | 241 | 260 | 260 | +101 | 0.9% | 0.1% | 0.0% |
| sf_cold | none | 140 | 159 | 159 | | 2.9% | 18.8% | 0.0% |
| sf_cold | 0.13 | 297 | 223 | 297 | +137 | 1.2% | 0.0% | 0.0% |
| sf_cold | 0.30 | 303 | 211 | 303 | +143 | 1.2% | 0.0% | 0.0% |
| sf_cold | 0.50 | 271 | 223 | 271 | +111 | 1.1% | 0.0% | 0.0% |
| sf_cold | 1.00 | 268 | 261 | 268 | +108 | 0.9% | 0.0% | 0.0% |

- The rising edge of Y is the slow one. There the series PMOS pair has to overcome the keeper NMOS, which is the stronger device of the keeper.
- At fs_cold the PMOS pair does not overcome a keeper of L 0.13 or 0.30 um. `x` stays low after event 4, so the fall figure of those two rows comes from event 2 alone and their hold figures are void.
- A longer keeper loads `xb` with more gate. At L 1.00 um the keeper gates (0.60 um2) are 2.5 times the output inverter's (0.24 um2), so the falling edge slows. L 1.00 um is slower than L 0.50 um or equal at every corner except fs_cold (210 ps faster) and sf_cold (3 ps faster).
- Every keeper that switches also holds. Over those 104 runs of an instance `x` moves at most 1.7% toward the other rail, just after the charge sharing, and it is within 0.1% of its rail 5 ns after the inputs part. Y never moves more than 0.2% toward the other rail.
- Without a keeper `x` floats. Charge sharing moves it up to 6.7% toward the other rail, and the input edges push it 12.7% to 20.0% beyond its own rail where it stays. It fails the 10% rule at every corner although Y is still at its rail after 5 ns.

## Inverter from x to xb

Worst delay in ps with the keeper at L 1.00 um, from the deck of each corner.

| Inverter N/P (um) | tt | ss | ff | fs_hot | fs_cold | sf_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| 0.30/0.30 | 246 | 382 | 166 | 318 | 359 | 299 | 301 |
| 0.42/0.42 | 214 | 323 | 144 | 269 | 332 | 260 | 268 |
| 0.42/0.64 | 219 | 331 | 146 | 276 | 339 | 247 | 274 |
| 0.74/1.12 | 202 | 300 | 135 | 256 | 315 | 219 | 245 |

- The inverter with equal widths has a low switching threshold, which helps the slow rising edge. A wider PMOS (0.42/0.64) speeds the fall and slows the rise. Its worst case is better only at sf_hot.
- The inverter of `sg13g2_inv_1` size (0.74/1.12) saves 9 to 41 ps (5% to 16%) at 2.2 times the width. 0.30/0.30 costs 22 to 59 ps.
- The inverter size decides no pass or fail. With L 0.50 um at fs_cold every inverter size switches (482 to 617 ps), and with L 0.13 or 0.30 um none does.

## Kit reference

From the same decks, later input 50% to Y 50% with 5 fF, worst of the two events.

| Corner | nand2_1 Y fall | nor2_1 Y rise |
|---|---|---|
| tt | 56 | 71 |
| ss | 85 | 106 |
| ff | 41 | 47 |
| fs_hot | 65 | 94 |
| fs_cold | 64 | 93 |
| sf_hot | 77 | 75 |
| sf_cold | 76 | 75 |

Y is three stages from the inputs, so the cell without a keeper takes about 1.8 times a single kit gate (126 against 71 ps at tt). With the keeper at L 1.00 um it takes about 3 times (214 ps at tt, 323 ps at ss). It stays within the same order of magnitude as the kit's two-input gates.

## Recommendation

- Keeper N/P 0.30/0.30 um at L 1.00 um.
- Inverter from `x` to `xb` stays at N/P 0.42/0.42 um.

L 1.00 um is the weakest length we ran and it holds at every corner. It is the only length that switches at fs_cold with a margin, at 332 ps against 542 ps for L 0.50 um. At tt, ss and ff it costs at most 9 ps over L 0.50 um (323 against 314 ps at ss), and 39 ps at sf_hot.

L 0.13 um switches and holds at tt, ss and ff, but it adds 218 ps at tt and 260 ps at ss and fails at fs_cold. L 0.50 um is the shortest length that switches at all seven corners. The next shorter length we ran fails at fs_cold, so L 0.50 um is the choice only if the skewed corners are left out of signoff. The gate of L 1.00 um is 0.87 um longer than one of L 0.13 um, and the keeper column widens by as much.

## Not covered

- The cell as built puts A next to `x` in both stacks, so its PMOS stack is the other way round from the one in this study. The rising edge of Y may differ a little.

- Local mismatch, layout parasitics and input edges slower than 50 ps.
- Supplies below 1.08 V.
- A keeper with different lengths for N and P, or a keeper that the inputs cut off during a switch. Both aim at the slow rising edge. Neither was simulated.
