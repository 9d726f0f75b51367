import hdl21 as h
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS


def nmos(w: float, l: float):
    return LV_NMOS(IhpMosParams(w=w, l=l))


def pmos(w: float, l: float):
    return LV_PMOS(IhpMosParams(w=w, l=l))


# Give no size a default, so that a block built without one fails instead of taking the kit's 0.35 um.
@h.paramclass
class InvParams:
    wn = h.Param(dtype=float, desc="NMOS width in um")
    wp = h.Param(dtype=float, desc="PMOS width in um")
    ln = h.Param(dtype=float, desc="NMOS length in um")
    lp = h.Param(dtype=float, desc="PMOS length in um")


@h.generator
def Inv(params: InvParams) -> h.Module:
    @h.module
    class Inv:
        i = h.Input()
        o = h.Output()
        VDD, VSS = h.Inouts(2)
        n = nmos(params.wn, params.ln)(d=o, g=i, s=VSS, b=VSS)
        p = pmos(params.wp, params.lp)(d=o, g=i, s=VDD, b=VDD)

    return Inv


@h.paramclass
class StackParams:
    wn = h.Param(dtype=float, desc="NMOS width in um, both series devices")
    wp = h.Param(dtype=float, desc="PMOS width in um, both series devices")
    ln = h.Param(dtype=float, desc="NMOS length in um")
    lp = h.Param(dtype=float, desc="PMOS length in um")


@h.generator
def CelemCore(params: StackParams) -> h.Module:
    """Series stacks of A and B on x, without the keeper that holds x."""

    @h.module
    class CelemCore:
        A, B = h.Inputs(2)
        x = h.Output()
        VDD, VSS = h.Inouts(2)
        ns = h.Signal(desc="NMOS series node")
        ps = h.Signal(desc="PMOS series node")
        na = nmos(params.wn, params.ln)(d=x, g=A, s=ns, b=VSS)
        nb = nmos(params.wn, params.ln)(d=ns, g=B, s=VSS, b=VSS)
        pa = pmos(params.wp, params.lp)(d=x, g=A, s=ps, b=VDD)
        pb = pmos(params.wp, params.lp)(d=ps, g=B, s=VDD, b=VDD)

    return CelemCore


@h.generator
def MajCore(params: StackParams) -> h.Module:
    """Mirror majority gate giving yb = not (AB + BC + CA)."""

    @h.module
    class MajCore:
        A, B, C = h.Inputs(3)
        yb = h.Output()
        VDD, VSS = h.Inouts(2)
        n1 = h.Signal(desc="NMOS node between the A-B series pair")
        n2 = h.Signal(desc="NMOS node below C")
        p1 = h.Signal(desc="PMOS node between the A-B series pair")
        p2 = h.Signal(desc="PMOS node above C")
        na1 = nmos(params.wn, params.ln)(d=n1, g=A, s=VSS, b=VSS)
        nb1 = nmos(params.wn, params.ln)(d=yb, g=B, s=n1, b=VSS)
        nc = nmos(params.wn, params.ln)(d=yb, g=C, s=n2, b=VSS)
        nb2 = nmos(params.wn, params.ln)(d=n2, g=B, s=VSS, b=VSS)
        na2 = nmos(params.wn, params.ln)(d=n2, g=A, s=VSS, b=VSS)
        pa1 = pmos(params.wp, params.lp)(d=p1, g=A, s=VDD, b=VDD)
        pb1 = pmos(params.wp, params.lp)(d=yb, g=B, s=p1, b=VDD)
        pc = pmos(params.wp, params.lp)(d=yb, g=C, s=p2, b=VDD)
        pb2 = pmos(params.wp, params.lp)(d=p2, g=B, s=VDD, b=VDD)
        pa2 = pmos(params.wp, params.lp)(d=p2, g=A, s=VDD, b=VDD)

    return MajCore
