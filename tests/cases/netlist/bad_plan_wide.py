import hdl21 as h

from cells.blocks import Inv, InvParams


@h.module
class bad_plan_wide:
    Y = h.Output()
    A = h.Input()
    VDD, VSS = h.Inouts(2)
    # Make the NMOS wider than the NMOS band of the row.
    out = Inv(InvParams(wn=2.0, wp=1.12, ln=0.13, lp=0.13))(i=A, o=Y, VDD=VDD, VSS=VSS)


module = bad_plan_wide
columns = [("Mout_n", "Mout_p")]
groups = {}
copies = {}
