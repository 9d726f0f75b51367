import hdl21 as h

from cells.blocks import DiceCore, DiceParams, dice_columns

# Sizes in microns
L = 0.13
SIZES = DiceParams(store_wn=0.42, store_wp=0.42, access_wn=0.42, access_wp=0.42, l=L)


# The latch's D and GATE pins and the clock and data buffers come with the cell, so the core's
# data and clock nets are inner nets here and get no pin pads.
@h.module
class case_dice:
    VDD, VSS = h.Inouts(2)
    d, db = h.Signals(2)
    gn1, gn2, gn3, gn4 = h.Signals(4)
    gp1, gp2, gp3, gp4 = h.Signals(4)
    x1, x2, x3, x4 = h.Signals(4)

    core = DiceCore(SIZES)(
        d=d, db=db,
        gn1=gn1, gn2=gn2, gn3=gn3, gn4=gn4,
        gp1=gp1, gp2=gp2, gp3=gp3, gp4=gp4,
        x1=x1, x2=x2, x3=x3, x4=x4,
        VDD=VDD, VSS=VSS,
    )


module = case_dice
columns = dice_columns("core")
# A neighbouring pair upsets only through the PMOS drain of x(i) and the NMOS drain of x(i+1).
groups = {
    "x13": {"members": [["x1"], ["x3"]], "drains": "like"},
    "x24": {"members": [["x2"], ["x4"]], "drains": "like"},
    "x12": {"members": [["x1"], ["x2"]], "drains": ["pn"]},
    "x23": {"members": [["x2"], ["x3"]], "drains": ["pn"]},
    "x34": {"members": [["x3"], ["x4"]], "drains": ["pn"]},
    "x41": {"members": [["x4"], ["x1"]], "drains": ["pn"]},
}
copies = {}
tracks = {}
