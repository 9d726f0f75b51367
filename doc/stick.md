# Stick step

We draw every cell from an ordered list of device columns. The netlist step writes the columns into `build/stick/NAME.json`, the only hand-over between the Hdl21 venv and KLayout. The stick step (`layout/stick.py`) plans the cell with `layout/plan.py`, places the kit's `nmos` and `pmos` PCells of `SG13_dev`, flattens them and draws the rest of the cell around their active area and gate poly.

## Cell module

A cell module in `cells/` defines these names.

| Name | Meaning |
|---|---|
| `module` | the Hdl21 module, ports in the CDL order, outputs first as the kit writes them |
| `columns` | list of columns, left to right, each an (NMOS, PMOS) pair or the string `"tap"`. A slot of a pair is a CDL device name, `None`, or (device name, left net). |
| `groups` | group name to `{"members": [[nets], ...], "drains": D}`, with D one of `like` (nn and pp), `cross` (np and pn), `any` (all four) or a list of `nn`, `np`, `pn`, `pp` |
| `copies` | copy name to a list of device names |
| `tracks` | optional, net name to a Metal2 track index |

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
- NMOS devices have their active top at y = 1.33 um and PMOS devices their active bottom at y = 2.06 um, so every width between 0.30 um and 0.74 um (NMOS) or 1.12 um (PMOS) fits the kit's wells.
- Every gate gets a poly contact in the gap between NMOS and PMOS, at y = 1.695 um.

## Planning rules

- Neighbouring devices on one side share a diffusion when the right net of the first is the left net of the second. Otherwise the strip breaks, with the active spacing between the two contacts.
- A shared diffusion has no contact when its net has no other diffusion terminal, drives no gate, and is no port and no rail. Where both sides of a place go without a contact, the gates close to 0.48 um, the poly pad spacing.
- Gate to contacted diffusion is 0.365 um for a 0.13 um gate, so that a Via1 pad on one column and a plain Metal1 stripe on the next keep the Metal1 spacing. A longer gate moves its contacts out to keep the contact to gate spacing.
- Metal1 runs vertically on each contacted diffusion and on each gate. A net with both diffusions of one place runs through the gap. An NMOS diffusion on `VSS` and a PMOS diffusion on `VDD` run to their rail.
- An input pin's Metal1 covers its gate from the NMOS to the PMOS active area.
- Every other net that meets Metal1 in more than one column gets one horizontal Metal2 track, by a left-edge assignment over six tracks (two over the NMOS, one in the gap, three over the PMOS). Among free tracks the planner takes the one that needs the least Metal1 to reach. A net in `tracks` is tried on that track alone.
- Neighbouring columns of one net on a track share one via and a Metal1 bar.
- A plan that cannot be met stops the step and names the net or column and the reason. Nothing is drawn then.

## Limits

- A column whose NMOS and PMOS have different gates is refused. Transmission gates need that, and they come with the flip-flops.
- Pins are vertical Metal1 stripes 0.16 um wide. A via on a Metal2 track fits on them at only some placements of the cell against the track grid, which the EH.PIN deck will judge.
