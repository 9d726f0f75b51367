import hdl21 as h

from cells.blocks import Inv, InvParams


@h.module
class bad_group_repeated:
    Y = h.Output()
    A = h.Input()
    VDD, VSS = h.Inouts(2)
    x = h.Signal()
    one = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=A, o=x, VDD=VDD, VSS=VSS)
    two = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=x, o=Y, VDD=VDD, VSS=VSS)


module = bad_group_repeated
columns = [("Mone_n", "Mone_p"), ("Mtwo_n", "Mtwo_p")]
groups = {"store": {"members": [["x"], ["Y"]], "drains": ["pn", "nn", "pn"]}}
copies = {}
