import hdl21 as h

from cells.blocks import DiceCore, Inv, InvParams
from cells.esthold_dicelat_1 import CORE, DATA, L, OUT
from cells.esthold_dicelat_1 import groups as latch_groups

# The drawn latch's sizes, and pre inverters of the smallest size
PRE = InvParams(wn=0.30, wp=0.30, ln=L, lp=L)


# Each data net comes from D through inverters of its own, so that no data net drives another.
@h.module
class case_dice_tree:
    Q = h.Output()
    D, GATE = h.Inputs(2)
    VDD, VSS = h.Inouts(2)
    data_b1, data_b3 = h.Signals(2, desc="D inverted, one net per node")
    data_b2, data_b4 = h.Signals(2, desc="D inverted, inputs of drive2 and drive4")
    data2, data4 = h.Signals(2, desc="D buffered, one net per node")
    x1, x2, x3, x4 = h.Signals(4, desc="storage nodes")

    drive1 = Inv(DATA)(i=D, o=data_b1, VDD=VDD, VSS=VSS)
    pre2 = Inv(PRE)(i=D, o=data_b2, VDD=VDD, VSS=VSS)
    drive2 = Inv(DATA)(i=data_b2, o=data2, VDD=VDD, VSS=VSS)
    drive3 = Inv(DATA)(i=D, o=data_b3, VDD=VDD, VSS=VSS)
    pre4 = Inv(PRE)(i=D, o=data_b4, VDD=VDD, VSS=VSS)
    drive4 = Inv(DATA)(i=data_b4, o=data4, VDD=VDD, VSS=VSS)
    core = DiceCore(CORE)(
        data1=data_b1, data2=data2, data3=data_b3, data4=data4, gate=GATE,
        x1=x1, x2=x2, x3=x3, x4=x4,
        VDD=VDD, VSS=VSS,
    )
    out = Inv(OUT)(i=x1, o=Q, VDD=VDD, VSS=VSS)


module = case_dice_tree

# The latch's own order, node by node, with each pre inverter beside its drive inverter. It routes at
# 20.64 um, and no order of the study in doc/stick.md routes narrower.
columns = [
    ("Mdrive1_n", "Mdrive1_p"),  # gate D
    ("Mcore_na1", "Mcore_ps2"),  # gates GATE and x1
    ("Mcore_ns1", None),  # gate x2
    ("Mpre2_n", "Mpre2_p"),  # gate D
    ("Mdrive2_n", "Mdrive2_p"),  # gate data_b2
    ("Mcore_na2", "Mcore_ps3"),  # gates GATE and x2
    ("Mcore_ns2", None),  # gate x3
    ("Mdrive3_n", "Mdrive3_p"),  # gate D
    ("Mcore_na3", "Mcore_ps4"),  # gates GATE and x3
    ("Mcore_ns3", None),  # gate x4
    ("Mpre4_n", "Mpre4_p"),  # gate D
    ("Mdrive4_n", "Mdrive4_p"),  # gate data_b4
    ("Mcore_na4", "Mcore_ps1"),  # gates GATE and x4
    ("Mcore_ns4", None),  # gate x1
    ("Mout_n", "Mout_p"),  # gate x1
]

groups = latch_groups
copies = {}
tracks = {}
