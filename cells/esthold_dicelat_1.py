from pathlib import Path

import hdl21 as h

from cells.blocks import DiceCore, DiceParams, Inv, InvParams
from esthold.seu.table import read_groups

# Sizes in microns
L = 0.13
CORE = DiceParams(store_wn=0.30, store_wp=0.30, access_wn=0.30, access_wp=0.30, l=L)
DATA = InvParams(wn=0.42, wp=0.64, ln=L, lp=L)  # D -> data_b1 -> data2 -> data_b3 -> data4
CLOCK = InvParams(wn=0.30, wp=0.30, ln=L, lp=L)  # GATE -> gp
OUT = InvParams(wn=0.74, wp=1.12, ln=L, lp=L)  # x1 -> Q, as sg13g2_dlhq_1


# DICE latch, reference [11] of "A Low Power-Consumption Triple-Node-Upset-Tolerant Latch Design",
# transparent while GATE is high.
# Each storage node's access has a clock net and a data net of its own, so that no single inner net
# opens two of them.
@h.module
class esthold_dicelat_1:
    Q = h.Output()
    D, GATE = h.Inputs(2)
    VDD, VSS = h.Inouts(2)
    data_b1, data_b3 = h.Signals(2, desc="D inverted, one net per node")
    data2, data4 = h.Signals(2, desc="D buffered, one net per node")
    gp1, gp2, gp3, gp4 = h.Signals(4, desc="GATE inverted, one net per storage node")
    x1, x2, x3, x4 = h.Signals(4, desc="storage nodes")

    # The data nets form a chain in the order of the nodes along the cell.
    drive1 = Inv(DATA)(i=D, o=data_b1, VDD=VDD, VSS=VSS)
    drive2 = Inv(DATA)(i=data_b1, o=data2, VDD=VDD, VSS=VSS)
    drive3 = Inv(DATA)(i=data2, o=data_b3, VDD=VDD, VSS=VSS)
    drive4 = Inv(DATA)(i=data_b3, o=data4, VDD=VDD, VSS=VSS)
    clk1 = Inv(CLOCK)(i=GATE, o=gp1, VDD=VDD, VSS=VSS)
    clk2 = Inv(CLOCK)(i=GATE, o=gp2, VDD=VDD, VSS=VSS)
    clk3 = Inv(CLOCK)(i=GATE, o=gp3, VDD=VDD, VSS=VSS)
    clk4 = Inv(CLOCK)(i=GATE, o=gp4, VDD=VDD, VSS=VSS)
    core = DiceCore(CORE)(
        data1=data_b1, data2=data2, data3=data_b3, data4=data4, gate=GATE,
        gp1=gp1, gp2=gp2, gp3=gp3, gp4=gp4,
        x1=x1, x2=x2, x3=x3, x4=x4,
        VDD=VDD, VSS=VSS,
    )
    out = Inv(OUT)(i=x1, o=Q, VDD=VDD, VSS=VSS)


module = esthold_dicelat_1

columns = [
    ("Mout_n", "Mout_p"),  # gate x1
    ("Mclk1_n", "Mclk1_p"),  # gate GATE
    ("Mdrive1_n", "Mdrive1_p"),  # gate D
    ("Mcore_na1", "Mcore_pa1"),  # gates GATE and gp1
    ("Mcore_ns1", "Mcore_ps2"),  # gates x2 and x1
    ("Mclk2_n", "Mclk2_p"),  # gate GATE
    ("Mdrive2_n", "Mdrive2_p"),  # gate data_b1
    ("Mcore_na2", "Mcore_pa2"),  # gates GATE and gp2
    ("Mcore_ns2", "Mcore_ps3"),  # gates x3 and x2
    ("Mclk3_n", "Mclk3_p"),  # gate GATE
    ("Mdrive3_n", "Mdrive3_p"),  # gate data2
    ("Mcore_na3", "Mcore_pa3"),  # gates GATE and gp3
    ("Mcore_ns3", "Mcore_ps4"),  # gates x4 and x3
    ("Mclk4_n", "Mclk4_p"),  # gate GATE
    ("Mdrive4_n", "Mdrive4_p"),  # gate data_b3
    ("Mcore_na4", "Mcore_pa4"),  # gates GATE and gp4
    ("Mcore_ns4", "Mcore_ps1"),  # gates x1 and x4
]

# Every pair of nets that upsets the latch in the two-node strike table, with its drain types.
groups = read_groups(Path(__file__).resolve().parent.parent / "doc" / "seu" / "esthold_dicelat_1_pairs.md")
copies = {}
tracks = {}
