# Upset benches

We show upset tolerance by injecting charge into the nets of a cell while it holds, in ngspice, with the kit's models. The benches live in `esthold/seu/` and run as `python3 -m esthold.seu CELL BENCH`.

## Injection

Each strike is a B-source between the struck net and a rail, with the double exponential of section 3.2 of the latch paper.

    I(t) = Q / (ta - tb) * (exp(-t/ta) - exp(-t/tb)),   ta = 164 ps, tb = 50 ps

- A strike on an NMOS drain (`n`) discharges its net to VSS, and one on a PMOS drain (`p`) charges it from VDD.
- The quiet bench strikes every net with both drain types. A strike toward the value a net holds drives it past the rail, and a data net driven below VSS opens the access devices whose source it is (design review finding 23).
- `tests/test_seu.py` integrates one 100 fC pulse from an ngspice run and matches Q within 1%, and checks the sense of both drain types.

## Latch timing

The bench clock runs at 200 MHz with 50 ps edges. Times are on the axis of the fault-free run.

| Event | Time |
|---|---|
| GATE rises, the latch takes D | 0.5 ns |
| GATE falls, the latch holds | 3.0 ns |
| D turns opposite to the stored value | 3.2 ns |
| quiet strikes | 3.5 ns and 4.5 ns |
| pair strikes | 3.5 ns |
| Q judged, 100 ps before GATE rises again | 5.4 ns |

A struck run starts from `.ic` of every node 0.1 ns before its strike, taken from the fault-free run, and ends 1.5 ns after the strike or at the judging point, whichever is first. One deck holds up to 30 struck instances and one fault-free instance per stored value, all struck at the same instant. Decks run side by side, one ngspice thread each, with a 10 ps step limit.

The bench stops with an error when the fault-free cell has not settled by a strike time. A net settles when it comes within 10% of the supply of a rail, or, for a net that drives no gate, of its level at the strike.

## Benches

| Bench | Netlist | Strikes | Figures |
|---|---|---|---|
| `quiet` | the netlist of `signoff extract`, or the schematic until the cell is drawn, or `--netlist` | every net except the supplies and the inputs, both drain types, both stored values, 10, 30 and 100 fC, both strike times | `quiet_errors`, `device_ns`, one `miss:` line per wrong output |
| `pairs` | the schematic CDL at both corners of the limits file | every pair drawn from the storage nodes, the clock nets and the data nets that the cell has, both stored values, the four drain-type combinations, 100 fC, or the charge of `--charge` | the table in `doc/seu/CELL_pairs.md`, or `doc/seu/CELL_1000fc_pairs.md` for 1 pC, `device_ns` |

Inside `signoff run` the quiet bench is the `[[bench]]` `seu_dicelat` and reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and the corner from `signoff`. The netlist is the one `signoff extract` writes from the layout. Outside `signoff`, the corner comes by name from `signoff/esthold.limits.toml`.

## Results of esthold_dicelat_1

The pair tables at 100 fC and at 1 pC set the cell's groups together, since two data pairs upset the latch only from 140 fC on (design review finding 29). Their generator writes them, and `make test` writes them again into `build/seu/` for `[[rebuilt]]` to compare. The latch has no clock net inside, since each access is one NMOS on GATE, so the pairs are drawn from the four storage nodes and the four data nets. Of 28 pairs, 14 upset the latch at some stored value and corner at 100 fC, and 16 at 1 pC: the 14 and {data_b1, data_b3} and {data2, data4}, both with NMOS drains. Every upsetting case of the 100 fC table upsets at 1 pC too. No storage node upsets together with its own data net, so the nets of one node may sit together.

The cell module reads its groups from the committed table. When the circuit changes its nets, we write the table once from a CDL built with an empty group list, then build the cell again.

Figures of runs made on 2026-12-22 and 2026-12-23 with `python3 -m esthold.seu esthold_dicelat_1 quiet --netlist build/cdl/esthold_dicelat_1.cdl`, the same command with `pairs` (the schematic of 22 transistors, both corners), and `signoff run signoff/esthold.toml`:

| Run | typ_1p20V_25C | slow_1p08V_125C | device-ns |
|---|---|---|---|
| quiet bench, schematic | 0 | 0 | 13,746 |
| quiet bench in `signoff run`, extracted netlist of the 13.92 um layout | 0 | 0 | 13,746 |
| pair table at 100 fC, schematic | 12 pairs upset | 14 pairs upset | 21,595 |
| pair table at 1 pC, schematic | 16 pairs upset | 16 pairs upset | 21,595 |

A first route of the latch at 12.96 um, not committed since its Metal1 broke M1_e, gave 1 quiet error on its extracted netlist at slow_1p08V_125C: net x1, NMOS drain, stored value 0, 100 fC, at the later strike. x1 also drives the output inverter, so its recovery after the later strike ends close to the judging point. The committed layout gives 0 at both corners, but this margin is thin, and any change of the layout must run the bench again.

The plan's budget is 17,000 device-ns for the quiet bench and 7,000 for the pair table. The quiet bench is within it. The pair tables are over, at 43,190 device-ns together, since they strike 28 pairs at two charges where the plan counted 14 pairs at one. The overrun is the row `seu:pairs_budget` of `signoff/pending` and a strict xfail in `tests/test_seu.py`.

## Cases

The tests require quiet errors above 0 at tt. The figures come from runs of 2026-12-22 with `--like esthold_dicelat_1 --netlist` on each case, both drain types.

| Case | Circuit | Quiet errors, tt and both corners |
|---|---|---|
| `tests/cases/seu/latch_plain.cdl` | an unhardened latch in the kit's style, one storage node | 30 and 62 |
| `tests/cases/seu/dice_half_clock.cdl` | a DICE latch whose two halves each have one clock pair | 12 and 28, every miss on a half's clock net at stored value 0 |
| `tests/cases/seu/latch_slow_data.cdl` | the plain latch with 200 fF on its inverted data net | the bench stops on the settle check |
| `tests/cases/seu/dice_tree.cdl` | the DICE latch with no data net driving another, 26 transistors | not run by the benches. See the strikes before GATE falls below |

A cross-check in `tests/test_seu.py` builds a deck of one instance by hand, strikes the plain latch's storage node at 100 fC with stored value 1, and matches the bench's verdict. The same hand deck with the sense reversed holds, so a swapped sense or a wrong stored value in the bench fails that test.

## Strikes before GATE falls

The benches strike in the hold phase only. While GATE is high the access of each node is open, so a struck node drags its own data net. In the drawn latch the data nets form a chain, and a strike on x1 or data_b1 in the last 0.9 ns before GATE falls carries on to every node after it, so the latch closes on the wrong value (design review finding 28). No net inside the cell opens the access of two nodes, and a data net opens only its own node's, but the chain lets one data net write the others.

`tests/test_dicelat.py` strikes x1, x2, data_b1 and data2 with both drain types at 100 fC, 0.6, 0.4 and 0.2 ns before GATE falls, with D held at 0, and judges Q 2 ns after the fall, at both corners.

| Netlist | Wrong Q, tt | Wrong Q, ss |
|---|---|---|
| `esthold_dicelat_1` schematic, data chain | 7 of 18 | 6 of 18 |
| `tests/cases/seu/dice_tree.cdl`, each data net from its own inverter | 0 of 18 | 0 of 18 |

The figures come from runs of 2026-12-23 of that test's deck. The drawn latch fails the test, a strict xfail and row `review:28` of `signoff/pending`, until the planner routes the tree.
