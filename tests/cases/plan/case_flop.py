import hdl21 as h

from cells.blocks import FlopCore, FlopParams, flop_columns

# Sizes in microns
L = 0.13
SIZES = FlopParams(
    clock_wn=0.42, clock_wp=0.64,
    pass_wn=0.42, pass_wp=0.42,
    logic_wn=0.74, logic_wp=0.64,
    hold_wn=0.30, hold_wp=0.30,
    out_wn=0.74, out_wp=1.12,
    l=L,
)


@h.module
class case_flop:
    Q = h.Output()
    D, CLK, RESET_B = h.Inputs(3)
    VDD, VSS = h.Inouts(2)

    a = FlopCore(SIZES)(D=D, CLK=CLK, RESET_B=RESET_B, Q=Q, VDD=VDD, VSS=VSS)


module = case_flop
columns = flop_columns("a")
groups = {}
copies = {}
tracks = {}
