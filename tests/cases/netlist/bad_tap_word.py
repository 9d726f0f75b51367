import hdl21 as h

from cells.blocks import Inv, InvParams


@h.module
class bad_tap_word:
    Y = h.Output()
    A = h.Input()
    VDD, VSS = h.Inouts(2)
    out = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=A, o=Y, VDD=VDD, VSS=VSS)


module = bad_tap_word
columns = ["TAP", ("Mout_n", "Mout_p")]
groups = {}
copies = {}
