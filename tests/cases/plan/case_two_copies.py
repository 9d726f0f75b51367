import hdl21 as h

from cells.blocks import COPY_SIZES as SIZES
from cells.blocks import FlopCore, flop_columns, flop_jogs


@h.module
class case_two_copies:
    QA, QB = h.Outputs(2)
    D, CLK, RESET_B = h.Inputs(3)
    VDD, VSS = h.Inouts(2)

    a = FlopCore(SIZES)(D=D, CLK=CLK, RESET_B=RESET_B, Q=QA, VDD=VDD, VSS=VSS)
    b = FlopCore(SIZES)(D=D, CLK=CLK, RESET_B=RESET_B, Q=QB, VDD=VDD, VSS=VSS)


module = case_two_copies
columns = ["tap", *flop_columns("a"), "tap", *flop_columns("b"), "tap"]
copies = {
    copy: [device for column in flop_columns(copy) for device in column]
    for copy in ("a", "b")
}
jogs = [*flop_jogs("a"), *flop_jogs("b")]
groups = {}
tracks = {}
