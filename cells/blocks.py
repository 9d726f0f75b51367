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


@h.paramclass
class FlopParams:
    clock_wn = h.Param(dtype=float, desc="NMOS width of both clock inverters in um")
    clock_wp = h.Param(dtype=float, desc="PMOS width of both clock inverters in um")
    pass_wn = h.Param(dtype=float, desc="NMOS width of both transmission gates in um")
    pass_wp = h.Param(dtype=float, desc="PMOS width of both transmission gates in um")
    logic_wn = h.Param(dtype=float, desc="NMOS width of the master NAND in um")
    logic_wp = h.Param(dtype=float, desc="PMOS width of the master NAND in um")
    hold_wn = h.Param(dtype=float, desc="NMOS width of both clocked feedback gates in um")
    hold_wp = h.Param(dtype=float, desc="PMOS width of both clocked feedback gates in um")
    out_wn = h.Param(dtype=float, desc="NMOS width of the inverter that drives Q in um")
    out_wp = h.Param(dtype=float, desc="PMOS width of the inverter that drives Q in um")
    l = h.Param(dtype=float, desc="length of every device in um")


@h.generator
def FlopCore(params: FlopParams) -> h.Module:
    """Positive-edge transmission-gate flip-flop, Q low while RESET_B is low, without an output buffer."""
    clock_n, clock_p = nmos(params.clock_wn, params.l), pmos(params.clock_wp, params.l)
    pass_n, pass_p = nmos(params.pass_wn, params.l), pmos(params.pass_wp, params.l)
    logic_n, logic_p = nmos(params.logic_wn, params.l), pmos(params.logic_wp, params.l)
    hold_n, hold_p = nmos(params.hold_wn, params.l), pmos(params.hold_wp, params.l)
    out_n, out_p = nmos(params.out_wn, params.l), pmos(params.out_wp, params.l)

    @h.module
    class FlopCore:
        D, CLK, RESET_B = h.Inputs(3)
        Q = h.Output()
        VDD, VSS = h.Inouts(2)
        clkb = h.Signal(desc="CLK inverted, local to this copy")
        clkbb = h.Signal(desc="clkb inverted, local to this copy")
        m = h.Signal(desc="master node, D while CLK is low")
        mb = h.Signal(desc="NAND of m and RESET_B")
        s = h.Signal(desc="slave node, mb while CLK is high")
        mr = h.Signal(desc="NMOS series node of the NAND")
        mhn = h.Signal(desc="NMOS series node of the master feedback")
        mhp = h.Signal(desc="PMOS series node of the master feedback")
        shn1 = h.Signal(desc="NMOS series node of the slave feedback below the clock device")
        shn2 = h.Signal(desc="NMOS series node of the slave feedback above the reset device")
        shp = h.Signal(desc="PMOS series node of the slave feedback")

        # CLOCK INVERTERS
        nclk = clock_n(d=clkb, g=CLK, s=VSS, b=VSS)
        pclk = clock_p(d=clkb, g=CLK, s=VDD, b=VDD)
        nclkb = clock_n(d=clkbb, g=clkb, s=VSS, b=VSS)
        pclkb = clock_p(d=clkbb, g=clkb, s=VDD, b=VDD)

        # MASTER
        nd = pass_n(d=m, g=clkb, s=D, b=VSS)
        pd = pass_p(d=m, g=clkbb, s=D, b=VDD)
        nm = logic_n(d=mb, g=m, s=mr, b=VSS)
        nmr = logic_n(d=mr, g=RESET_B, s=VSS, b=VSS)
        pm = logic_p(d=mb, g=m, s=VDD, b=VDD)
        pmr = logic_p(d=mb, g=RESET_B, s=VDD, b=VDD)
        nmc = hold_n(d=m, g=clkbb, s=mhn, b=VSS)
        nmh = hold_n(d=mhn, g=mb, s=VSS, b=VSS)
        pmc = hold_p(d=m, g=clkb, s=mhp, b=VDD)
        pmh = hold_p(d=mhp, g=mb, s=VDD, b=VDD)

        # SLAVE
        ns = pass_n(d=s, g=clkbb, s=mb, b=VSS)
        ps = pass_p(d=s, g=clkb, s=mb, b=VDD)
        nsc = hold_n(d=s, g=clkb, s=shn1, b=VSS)
        nsh = hold_n(d=shn1, g=Q, s=shn2, b=VSS)
        nsr = hold_n(d=shn2, g=RESET_B, s=VSS, b=VSS)
        psc = hold_p(d=s, g=clkbb, s=shp, b=VDD)
        psh = hold_p(d=shp, g=Q, s=VDD, b=VDD)
        psr = hold_p(d=s, g=RESET_B, s=VDD, b=VDD)
        nq = out_n(d=Q, g=s, s=VSS, b=VSS)
        pq = out_p(d=Q, g=s, s=VDD, b=VDD)

    return FlopCore


# Columns and strips of FlopCore, two spaces at a break
#   NMOS  clkb | VSS | clkbb  D | m | mhn | VSS | mr | mb | s | shn1 | shn2 | VSS | Q
#   PMOS  clkb | VDD | clkbb  D | m | mhp | VDD | mb | VDD  mb | s | shp | VDD | s  Q | VDD
FLOP_COLUMNS = [
    ("nclk", "pclk"),  # gate CLK
    ("nclkb", "pclkb"),  # gate clkb
    ("nd", "pd"),  # gates clkb and clkbb
    ("nmc", "pmc"),  # gates clkbb and clkb
    ("nmh", "pmh"),  # gate mb
    ("nmr", "pmr"),  # gate RESET_B
    ("nm", "pm"),  # gate m
    ("ns", "ps"),  # gates clkbb and clkb
    ("nsc", "psc"),  # gates clkb and clkbb
    ("nsh", "psh"),  # gate Q
    ("nsr", "psr"),  # gate RESET_B
    ("nq", "pq"),  # gate s
]


# Sizes in microns of the flip-flop copy that the DMR and TMR cells will use
COPY_SIZES = FlopParams(
    clock_wn=0.42, clock_wp=0.64,
    pass_wn=0.42, pass_wp=0.42,
    logic_wn=0.74, logic_wp=0.64,
    hold_wn=0.30, hold_wp=0.30,
    out_wn=0.74, out_wp=1.12,
    l=0.13,
)


# Each pass NMOS is joined by a poly jog to the feedback PMOS of the same clock phase in the next column,
# so that one clock crosses the other in poly under Metal1.
FLOP_JOGS = [("nd", "pmc"), ("ns", "psc")]


def flop_columns(prefix: str) -> list:
    return [(f"M{prefix}_{nmos}", f"M{prefix}_{pmos}") for nmos, pmos in FLOP_COLUMNS]


def flop_jogs(prefix: str) -> list:
    return [(f"M{prefix}_{nmos}", f"M{prefix}_{pmos}") for nmos, pmos in FLOP_JOGS]


@h.paramclass
class DiceParams:
    store_wn = h.Param(dtype=float, desc="NMOS width of the storage loop in um")
    store_wp = h.Param(dtype=float, desc="PMOS width of the storage loop in um")
    access_wn = h.Param(dtype=float, desc="width of the access NMOS in um")
    l = h.Param(dtype=float, desc="length of every device in um")


@h.generator
def DiceCore(params: DiceParams) -> h.Module:
    """DICE loop of x1 to x4, each node written through an access NMOS from a data net of its own."""
    store_n, store_p = nmos(params.store_wn, params.l), pmos(params.store_wp, params.l)
    access_n = nmos(params.access_wn, params.l)

    @h.module
    class DiceCore:
        data1, data2, data3, data4, gate = h.Inputs(5)
        x1, x2, x3, x4 = h.Outputs(4)
        VDD, VSS = h.Inouts(2)

        # STORAGE LOOP
        # The PMOS of x(i) is gated by x(i-1) and its NMOS by x(i+1).
        ns1 = store_n(d=x1, g=x2, s=VSS, b=VSS)
        ns2 = store_n(d=x2, g=x3, s=VSS, b=VSS)
        ns3 = store_n(d=x3, g=x4, s=VSS, b=VSS)
        ns4 = store_n(d=x4, g=x1, s=VSS, b=VSS)
        ps1 = store_p(d=x1, g=x4, s=VDD, b=VDD)
        ps2 = store_p(d=x2, g=x1, s=VDD, b=VDD)
        ps3 = store_p(d=x3, g=x2, s=VDD, b=VDD)
        ps4 = store_p(d=x4, g=x3, s=VDD, b=VDD)

        # ACCESS
        # Each access NMOS takes the cell's gate input, which has no drain inside the cell to collect
        # charge, so no inner net opens two accesses. The two nodes written low pull their neighbours up
        # through the loop PMOS, so the NMOS alone write both values.
        # Each node has a data net of its own, since a strike drives a net past the rail and opens the
        # access device whose source it is.
        na1 = access_n(d=x1, g=gate, s=data1, b=VSS)
        na2 = access_n(d=x2, g=gate, s=data2, b=VSS)
        na3 = access_n(d=x3, g=gate, s=data3, b=VSS)
        na4 = access_n(d=x4, g=gate, s=data4, b=VSS)

    return DiceCore
