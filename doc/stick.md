# Stick JSON

The netlist step writes one `build/stick/NAME.json` per cell. It is the only hand-over between the Hdl21 venv and KLayout. The stick step reads it, plans the columns and tracks with `layout/plan.py` and draws the cell.

## Fields

| Field | Type | Meaning |
|---|---|---|
| `cell` | string | cell name, equal to the `.SUBCKT` name in the CDL |
| `generator` | string | `cells/netlist.py` |
| `technology` | string | `sg13g2`, the KLayout technology the PCells need |
| `ports` | list of strings | port order of the CDL subcircuit |
| `directions` | object | port name to `input`, `output` or `inout` |
| `devices` | object | instance name to a device record |
| `columns` | list | ordered device columns, left to right |
| `groups` | object | group name to a list of members, each a list of nets |
| `copies` | object | copy name to a list of device instance names |
| `tracks` | object | net name to a track index, the designer's choice for that net |

A device record holds `type` (`nmos` or `pmos`), `model` (`sg13_lv_nmos` or `sg13_lv_pmos`), `w` and `l` in microns as numbers, and the nets `d`, `g`, `s` and `b`. The instance names are the CDL's device names.

A column is an object with keys `n` and `p`. Each is either `null` or an object with `device` (an instance name of that type) and `left` and `right`, the nets of the diffusions on the left and on the right of the gate. `left` and `right` are the device's `d` and `s` in either order. Both devices of a column share one gate net, since every gate is one straight poly stripe.

## Rules the planner applies

- Two neighbouring devices on one side share their diffusion when the right net of the first equals the left net of the second. Otherwise the strip breaks there.
- A shared diffusion is left without a contact when its net has no other diffusion terminal, is no port and no rail, and the other side of the same place does not need the contacted pitch.
- An NMOS diffusion on `VSS` and a PMOS diffusion on `VDD` are tied to their rail by Metal1.
- Every other net with more than one place to reach gets one horizontal Metal2 track by a left-edge assignment. A net in `tracks` is tried on its given track only.
- Every gate has a poly contact in the gap between NMOS and PMOS.
- A plan that cannot be met stops the step with the net and the reason. Nothing is drawn then.
