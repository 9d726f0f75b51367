import hdl21 as h

from cells.blocks import Inv, InvParams


@h.module
class case_tap:
    Y = h.Output()
    A = h.Input()
    VDD, VSS = h.Inouts(2)
    mid = h.Signal()
    one = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=A, o=mid, VDD=VDD, VSS=VSS)
    two = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=mid, o=Y, VDD=VDD, VSS=VSS)


module = case_tap
columns = [("Mone_n", "Mone_p"), "tap", ("Mtwo_n", "Mtwo_p")]
groups = {}
copies = {}
