import hdl21 as h

from cells.blocks import Inv, InvParams


@h.module
class case_groups:
    Y = h.Output()
    A = h.Input()
    VDD, VSS = h.Inouts(2)
    x, y = h.Signals(2)
    one = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=A, o=x, VDD=VDD, VSS=VSS)
    two = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=x, o=y, VDD=VDD, VSS=VSS)
    three = Inv(InvParams(wn=0.74, wp=1.12, ln=0.13, lp=0.13))(i=y, o=Y, VDD=VDD, VSS=VSS)


module = case_groups
columns = [("Mone_n", "Mone_p"), ("Mtwo_n", "Mtwo_p"), ("Mthree_n", "Mthree_p")]
groups = {
    "like": {"members": [["x"], ["y"]], "drains": "like"},
    "cross": {"members": [["x"], ["y"]], "drains": "cross"},
    "any": {"members": [["A", "x"], ["y"], ["Y"]], "drains": "any"},
    "list": {"members": [["x"], ["Y"]], "drains": ["pp", "nn", "pn"]},
    "one": {"members": [["y"], ["x"]], "drains": ["np"]},
}
copies = {}
