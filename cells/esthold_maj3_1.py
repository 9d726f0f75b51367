"""esthold_maj3_1: three-input majority gate, Y = AB + BC + CA.

The mirror majority gate (10 devices) gives yb = not maj(A, B, C); an output
inverter gives Y. 12 devices. Ports in the kit's order: Y A B C VDD VSS.
"""

import hdl21 as h

from cells.blocks import Inv, InvParams, MajCore, StackParams

# Sizes in microns.
L = 0.13
WN = 0.74  # every NMOS
WP = 1.12  # every PMOS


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

# Stick columns, left to right, as (NMOS, PMOS) CDL device names. The strips
# come out as
#   NMOS  Y | VSS | core_n1 | yb | core_n2 | VSS | core_n2
#   PMOS  Y | VDD | core_p1 | yb | core_p2 | VDD | core_p2
# The second core_n2 (core_p2) at the strip end is joined to the first by a
# Metal2 track that the planner assigns.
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
