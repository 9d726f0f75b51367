import hdl21 as h

from cells.blocks import Inv, InvParams


@h.module
class case_no_tap:
    Y = h.Output()
    A = h.Input()
    VDD, VSS = h.Inouts(2)
    mid = h.Signal()
    one = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=A, o=mid, VDD=VDD, VSS=VSS)
    two = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=mid, o=Y, VDD=VDD, VSS=VSS)


module = case_no_tap
# Same as case_tap without the tap column, so the two inverters share their rail diffusions.
columns = [("Mone_n", "Mone_p"), ("Mtwo_n", "Mtwo_p")]
groups = {}
copies = {}
