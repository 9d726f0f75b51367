import hdl21 as h

from cells.blocks import COPY_SIZES as SIZES
from cells.blocks import FlopCore, flop_columns, flop_jogs


@h.module
class case_flop:
    Q = h.Output()
    D, CLK, RESET_B = h.Inputs(3)
    VDD, VSS = h.Inouts(2)

    a = FlopCore(SIZES)(D=D, CLK=CLK, RESET_B=RESET_B, Q=Q, VDD=VDD, VSS=VSS)


module = case_flop
columns = flop_columns("a")
jogs = flop_jogs("a")
groups = {}
copies = {}
tracks = {}
