import hdl21 as h

from cells.blocks import Inv, InvParams, nmos, pmos


@h.module
class case_split:
    Y = h.Output()
    A, EN, ENB = h.Inputs(3)
    VDD, VSS = h.Inouts(2)
    mid = h.Signal()
    nt = nmos(0.42, 0.13)(d=mid, g=EN, s=A, b=VSS)
    pt = pmos(0.42, 0.13)(d=mid, g=ENB, s=A, b=VDD)
    out = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=mid, o=Y, VDD=VDD, VSS=VSS)


module = case_split
# Put the transmission gate in one column, its NMOS on EN and its PMOS on ENB.
columns = [("Mnt", "Mpt"), ("Mout_n", "Mout_p")]
groups = {}
copies = {}
