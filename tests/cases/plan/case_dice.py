import hdl21 as h

from cells.blocks import DiceCore, DiceParams

# Sizes in microns
L = 0.13
SIZES = DiceParams(store_wn=0.42, store_wp=0.42, access_wn=0.42, l=L)


# The latch's D and GATE pins and the data buffers come with the cell, so the core's data nets and
# its gate are inner nets here and get no pin pads.
@h.module
class case_dice:
    VDD, VSS = h.Inouts(2)
    data1, data2, data3, data4, gate = h.Signals(5)
    x1, x2, x3, x4 = h.Signals(4)

    core = DiceCore(SIZES)(
        data1=data1, data2=data2, data3=data3, data4=data4, gate=gate,
        x1=x1, x2=x2, x3=x3, x4=x4,
        VDD=VDD, VSS=VSS,
    )


module = case_dice

# Each loop column holds the NMOS of x(i) and the PMOS of x(i+1), a pair that recovers when struck
# together. The NMOS strip runs x1 to x4 and the PMOS strip x2, x3, x4, x1, so every grouped pair of
# drains is at least four diffusions apart, with a break in the middle.
#   NMOS  data1 | x1 | VSS | x2 | data2   data3 | x3 | VSS | x4 | data4
#   PMOS          x2 | VDD | x3                   x4 | VDD | x1
columns = [
    ("Mcore_na1", None),  # gate gate
    ("Mcore_ns1", "Mcore_ps2"),  # gates x2 and x1
    ("Mcore_ns2", "Mcore_ps3"),  # gates x3 and x2
    ("Mcore_na2", None),  # gate gate
    ("Mcore_na3", None),  # gate gate
    ("Mcore_ns3", "Mcore_ps4"),  # gates x4 and x3
    ("Mcore_ns4", "Mcore_ps1"),  # gates x1 and x4
    ("Mcore_na4", None),  # gate gate
]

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
