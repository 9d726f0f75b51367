import hdl21 as h

from cells.blocks import Inv, InvParams, nmos, pmos


@h.module
class bad_split_gate_open:
    Y = h.Output()
    A, ENB = h.Inputs(2)
    VDD, VSS = h.Inouts(2)
    mid = h.Signal()
    # Leave the gate of the transmission gate's NMOS unconnected.
    nt = nmos(0.42, 0.13)(d=mid, s=A, b=VSS)
    pt = pmos(0.42, 0.13)(d=mid, g=ENB, s=A, b=VDD)
    out = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=mid, o=Y, VDD=VDD, VSS=VSS)


module = bad_split_gate_open
columns = [("Mnt", "Mpt"), ("Mout_n", "Mout_p")]
groups = {}
copies = {}
