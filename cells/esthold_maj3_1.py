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
#   NMOS  Y | VSS | core_n1 | yb | core_n2 | VSS | core_n2
#   PMOS  Y | VDD | core_p1 | yb | core_p2 | VDD | core_p2
# The planner joins the two core_n2 and the two core_p2 strips on a Metal2 track.
columns = [
    ("Mout_n", "Mout_p"),  # gate yb
    ("Mcore_na1", "Mcore_pa1"),  # gate A
    ("Mcore_nb1", "Mcore_pb1"),  # gate B
    ("Mcore_nc", "Mcore_pc"),  # gate C
    ("Mcore_nb2", "Mcore_pb2"),  # gate B
    ("Mcore_na2", "Mcore_pa2"),  # gate A
]

groups = {}
copies = {}
tracks = {}
