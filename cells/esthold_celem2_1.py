"""esthold_celem2_1: inverting dual-input C-element with a weak keeper.

Function (Table 1 of the latch paper, "A Low Power-Consumption
Triple-Node-Upset-Tolerant Latch Design"): A = B = 0 gives Y = 1, A = B = 1
gives Y = 0, A != B holds the previous Y.

Topology, 10 devices:
  stk  PMOS series stack A, B between VDD and x, NMOS series stack A, B
       between x and VSS (A next to x on both sides),
  inv  inverter x -> xb,
  kp   weak feedback inverter xb -> x: the keeper of section 3.4.4 of the
       Padova notes ("Microprocessors and Digital Circuits: Radiation Effects
       and Soft Errors"), long and narrow so the stack overrides it,
  out  output inverter xb -> Y.

Ports in the kit's order, outputs first: Y A B VDD VSS.
"""

import hdl21 as h

from cells.blocks import CelemCore, Inv, InvParams, StackParams

# Sizes in microns. A sizing study may change these, the keeper especially.
L = 0.13  # every length that is not the keeper's
STACK_WN = 0.74  # NMOS series stack A, B
STACK_WP = 1.12  # PMOS series stack A, B
INV_WN = 0.42  # inverter x -> xb
INV_WP = 0.42
OUT_WN = 0.74  # output inverter xb -> Y
OUT_WP = 1.12
KEEP_WN = 0.30  # keeper xb -> x
KEEP_WP = 0.30
KEEP_L = 0.50


@h.module
class esthold_celem2_1:
    Y = h.Output()
    A, B = h.Inputs(2)
    VDD, VSS = h.Inouts(2)
    x = h.Signal(desc="C-element node, driven by the stacks, held by the keeper")
    xb = h.Signal(desc="inverse of x")

    stk = CelemCore(StackParams(wn=STACK_WN, wp=STACK_WP, ln=L, lp=L))(
        A=A, B=B, x=x, VDD=VDD, VSS=VSS
    )
    inv = Inv(InvParams(wn=INV_WN, wp=INV_WP, ln=L, lp=L))(i=x, o=xb, VDD=VDD, VSS=VSS)
    kp = Inv(InvParams(wn=KEEP_WN, wp=KEEP_WP, ln=KEEP_L, lp=KEEP_L))(
        i=xb, o=x, VDD=VDD, VSS=VSS
    )
    out = Inv(InvParams(wn=OUT_WN, wp=OUT_WP, ln=L, lp=L))(i=xb, o=Y, VDD=VDD, VSS=VSS)


module = esthold_celem2_1

# Stick columns, left to right, as (NMOS, PMOS) CDL device names. The netlist
# step picks each diffusion's side; the strips come out as
#   NMOS  Y | VSS | x | stk_ns | VSS | xb
#   PMOS  Y | VDD | x | stk_ps | VDD | xb
columns = [
    ("Mout_n", "Mout_p"),  # gate xb
    ("Mkp_n", "Mkp_p"),  # gate xb
    ("Mstk_na", "Mstk_pa"),  # gate A
    ("Mstk_nb", "Mstk_pb"),  # gate B
    ("Minv_n", "Minv_p"),  # gate x
]

groups = {}
copies = {}
tracks = {}
