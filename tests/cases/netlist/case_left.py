"""A good cell with an explicit left net: two inverters in a row, the first
NMOS and PMOS turned with the rail on the left, the second left to the step."""

import hdl21 as h

from cells.blocks import Inv, InvParams


@h.module
class case_left:
    Y = h.Output()
    A = h.Input()
    VDD, VSS = h.Inouts(2)
    mid = h.Signal()
    one = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=A, o=mid, VDD=VDD, VSS=VSS)
    two = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=mid, o=Y, VDD=VDD, VSS=VSS)


module = case_left
columns = [(("Mone_n", "VSS"), ("Mone_p", "VDD")), ("Mtwo_n", "Mtwo_p")]
groups = {}
copies = {}
