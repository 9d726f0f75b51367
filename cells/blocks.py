"""Small Hdl21 generators for the sub-blocks of the esthold cells.

Every device is an IHP SG13G2 low-voltage MOS (`LV_NMOS` / `LV_PMOS`), NMOS
bulk on VSS and PMOS bulk on VDD. Widths and lengths are plain numbers in
microns (what `IhpMosParams` takes); none of them has a default, so a block
built without a width or length fails at once instead of falling back to the
kit's 0.35 um default.

Instance and signal names here become part of the flat names of the netlist
step: a device `n` in an instance `out` is the CDL device `Mout_n`, a signal
`ns` in an instance `stk` is the net `stk_ns`.
"""

import hdl21 as h
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS


def nmos(w: float, l: float):
    """An sg13_lv_nmos of width `w` and length `l` (microns)."""
    return LV_NMOS(IhpMosParams(w=w, l=l))


def pmos(w: float, l: float):
    """An sg13_lv_pmos of width `w` and length `l` (microns)."""
    return LV_PMOS(IhpMosParams(w=w, l=l))


@h.paramclass
class InvParams:
    wn = h.Param(dtype=float, desc="NMOS width in um")
    wp = h.Param(dtype=float, desc="PMOS width in um")
    ln = h.Param(dtype=float, desc="NMOS length in um")
    lp = h.Param(dtype=float, desc="PMOS length in um")


@h.generator
def Inv(prm: InvParams) -> h.Module:
    """Inverter i -> o. Devices `n` and `p`, drains on `o`."""

    @h.module
    class Inv:
        i = h.Input()
        o = h.Output()
        VDD, VSS = h.Inouts(2)
        n = nmos(prm.wn, prm.ln)(d=o, g=i, s=VSS, b=VSS)
        p = pmos(prm.wp, prm.lp)(d=o, g=i, s=VDD, b=VDD)

    return Inv


@h.paramclass
class StackParams:
    wn = h.Param(dtype=float, desc="NMOS width in um, both series devices")
    wp = h.Param(dtype=float, desc="PMOS width in um, both series devices")
    ln = h.Param(dtype=float, desc="NMOS length in um")
    lp = h.Param(dtype=float, desc="PMOS length in um")


@h.generator
def CelemCore(prm: StackParams) -> h.Module:
    """The C-element core: series stacks driving node `x`.

    NMOS: x -[A: na]- ns -[B: nb]- VSS.  PMOS: x -[A: pa]- ps -[B: pb]- VDD.
    x falls when A and B are both 1, rises when both are 0, and floats
    (held by a keeper outside this block) otherwise.
    """

    @h.module
    class CelemCore:
        A, B = h.Inputs(2)
        x = h.Output()
        VDD, VSS = h.Inouts(2)
        ns = h.Signal(desc="NMOS series node")
        ps = h.Signal(desc="PMOS series node")
        na = nmos(prm.wn, prm.ln)(d=x, g=A, s=ns, b=VSS)
        nb = nmos(prm.wn, prm.ln)(d=ns, g=B, s=VSS, b=VSS)
        pa = pmos(prm.wp, prm.lp)(d=x, g=A, s=ps, b=VDD)
        pb = pmos(prm.wp, prm.lp)(d=ps, g=B, s=VDD, b=VDD)

    return CelemCore


@h.generator
def MajCore(prm: StackParams) -> h.Module:
    """The mirror majority gate: yb = not (AB + BC + CA), 10 devices.

    NMOS: yb -[B: nb1]- n1 -[A: na1]- VSS, and yb -[C: nc]- n2, with n2 to VSS
    through B (nb2) and A (na2) in parallel. The PMOS network is the same
    with p1, p2 and VDD (the mirror form).
    """

    @h.module
    class MajCore:
        A, B, C = h.Inputs(3)
        yb = h.Output()
        VDD, VSS = h.Inouts(2)
        n1 = h.Signal(desc="NMOS node between the A-B series pair")
        n2 = h.Signal(desc="NMOS node below C")
        p1 = h.Signal(desc="PMOS node between the A-B series pair")
        p2 = h.Signal(desc="PMOS node above C")
        na1 = nmos(prm.wn, prm.ln)(d=n1, g=A, s=VSS, b=VSS)
        nb1 = nmos(prm.wn, prm.ln)(d=yb, g=B, s=n1, b=VSS)
        nc = nmos(prm.wn, prm.ln)(d=yb, g=C, s=n2, b=VSS)
        nb2 = nmos(prm.wn, prm.ln)(d=n2, g=B, s=VSS, b=VSS)
        na2 = nmos(prm.wn, prm.ln)(d=n2, g=A, s=VSS, b=VSS)
        pa1 = pmos(prm.wp, prm.lp)(d=p1, g=A, s=VDD, b=VDD)
        pb1 = pmos(prm.wp, prm.lp)(d=yb, g=B, s=p1, b=VDD)
        pc = pmos(prm.wp, prm.lp)(d=yb, g=C, s=p2, b=VDD)
        pb2 = pmos(prm.wp, prm.lp)(d=p2, g=B, s=VDD, b=VDD)
        pa2 = pmos(prm.wp, prm.lp)(d=p2, g=A, s=VDD, b=VDD)

    return MajCore
