import hdl21 as h

from cells.blocks import Inv, InvParams, MajCore, StackParams

# Sizes in microns
L = 0.13
WN = 0.74
WP = 1.12


@h.module
class esthold_maj3_1:
    Y = h.Output()
    A, B, C = h.Inputs(3)
    VDD, VSS = h.Inouts(2)
    yb = h.Signal(desc="not maj(A, B, C)")

    core = MajCore(StackParams(wn=WN, wp=WP, ln=L, lp=L))(
        A=A, B=B, C=C, yb=yb, VDD=VDD, VSS=VSS
    )
    out = Inv(InvParams(wn=WN, wp=WP, ln=L, lp=L))(i=yb, o=Y, VDD=VDD, VSS=VSS)


module = esthold_maj3_1

# Columns and strips
#   NMOS  VSS | core_n2 | yb | core_n1 | VSS || core_n2 | VSS | Y
#   PMOS  VDD | core_p2 | yb | core_p1 | VDD || core_p2 | VDD | Y
# B, C, B stand together so that one Metal1 line joins the two B gates over C. The two A gates
# sit side by side, and the output inverter shares VSS and VDD with the second.
columns = [
    ("Mcore_nb2", "Mcore_pb2"),  # gate B
    ("Mcore_nc", "Mcore_pc"),  # gate C
    ("Mcore_nb1", "Mcore_pb1"),  # gate B
    ("Mcore_na1", "Mcore_pa1"),  # gate A
    ("Mcore_na2", "Mcore_pa2"),  # gate A
    ("Mout_n", "Mout_p"),  # gate yb
]

groups = {}
copies = {}
tracks = {}
