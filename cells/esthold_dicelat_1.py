from pathlib import Path

import hdl21 as h

from cells.blocks import DiceCore, DiceParams, Inv, InvParams
from esthold.seu.table import read_groups

# Sizes in microns
L = 0.13
STORE_WN = 0.30
STORE_WP = 0.30
ACCESS_WN = 0.30
DATA_WN = 0.42  # D -> data_b1 -> data2 -> data_b3 -> data4
DATA_WP = 0.64
OUT_WN = 0.74  # x1 -> Q, as sg13g2_dlhq_1
OUT_WP = 1.12
CORE = DiceParams(store_wn=STORE_WN, store_wp=STORE_WP, access_wn=ACCESS_WN, l=L)
DATA = InvParams(wn=DATA_WN, wp=DATA_WP, ln=L, lp=L)
OUT = InvParams(wn=OUT_WN, wp=OUT_WP, ln=L, lp=L)


# DICE latch, reference [11] of "A Low Power-Consumption Triple-Node-Upset-Tolerant Latch Design",
# transparent while GATE is high.
# Each storage node's access is one NMOS on GATE, an input, with a data net of its own, so that no
# inner net opens the access of two nodes. A data net struck below VSS opens its own node's access only.
@h.module
class esthold_dicelat_1:
    Q = h.Output()
    D, GATE = h.Inputs(2)
    VDD, VSS = h.Inouts(2)
    data_b1, data_b3 = h.Signals(2, desc="D inverted, one net per node")
    data2, data4 = h.Signals(2, desc="D buffered, one net per node")
    x1, x2, x3, x4 = h.Signals(4, desc="storage nodes")

    # The data nets form a chain in the order of the nodes along the cell.
    drive1 = Inv(DATA)(i=D, o=data_b1, VDD=VDD, VSS=VSS)
    drive2 = Inv(DATA)(i=data_b1, o=data2, VDD=VDD, VSS=VSS)
    drive3 = Inv(DATA)(i=data2, o=data_b3, VDD=VDD, VSS=VSS)
    drive4 = Inv(DATA)(i=data_b3, o=data4, VDD=VDD, VSS=VSS)
    core = DiceCore(CORE)(
        data1=data_b1, data2=data2, data3=data_b3, data4=data4, gate=GATE,
        x1=x1, x2=x2, x3=x3, x4=x4,
        VDD=VDD, VSS=VSS,
    )
    out = Inv(OUT)(i=x1, o=Q, VDD=VDD, VSS=VSS)


module = esthold_dicelat_1

# Node by node: the data inverter, the access NMOS under the loop PMOS of the next node, and the loop NMOS.
# The PMOS drain of each node then sits two nodes away from the NMOS drains of the next, the pair that
# upsets the latch.
columns = [
    ("Mdrive1_n", "Mdrive1_p"),  # gate D
    ("Mcore_na1", "Mcore_ps2"),  # gates GATE and x1
    ("Mcore_ns1", None),  # gate x2
    ("Mdrive2_n", "Mdrive2_p"),  # gate data_b1
    ("Mcore_na2", "Mcore_ps3"),  # gates GATE and x2
    ("Mcore_ns2", None),  # gate x3
    ("Mdrive3_n", "Mdrive3_p"),  # gate data2
    ("Mcore_na3", "Mcore_ps4"),  # gates GATE and x3
    ("Mcore_ns3", None),  # gate x4
    ("Mdrive4_n", "Mdrive4_p"),  # gate data_b3
    ("Mcore_na4", "Mcore_ps1"),  # gates GATE and x4
    ("Mcore_ns4", None),  # gate x1
    ("Mout_n", "Mout_p"),  # gate x1
]

# Every pair of nets that upsets the latch in the two-node strike tables of 100 fC and 1 pC, with its drain types.
TABLES = Path(__file__).resolve().parent.parent / "doc" / "seu"
groups = read_groups(TABLES / "esthold_dicelat_1_pairs.md", TABLES / "esthold_dicelat_1_1000fc_pairs.md")
copies = {}
tracks = {}
