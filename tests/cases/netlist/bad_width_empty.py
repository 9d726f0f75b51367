import hdl21 as h
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS


@h.module
class bad_width_empty:
    Y = h.Output()
    A = h.Input()
    VDD, VSS = h.Inouts(2)
    # Leave the width empty, which Hdl21's own writer would print as w=''.
    n = LV_NMOS(IhpMosParams(w="", l=0.13))(d=Y, g=A, s=VSS, b=VSS)
    p = LV_PMOS(IhpMosParams(w=1.12, l=0.13))(d=Y, g=A, s=VDD, b=VDD)


module = bad_width_empty
columns = [("Mn", "Mp")]
groups = {}
copies = {}
