import hdl21 as h

from cells.blocks import CelemCore, Inv, InvParams, StackParams

# Sizes in microns
L = 0.13
STACK_WN = 0.74
STACK_WP = 1.12
INV_WN = 0.42  # x -> xb
INV_WP = 0.42
OUT_WN = 0.74  # xb -> Y
OUT_WP = 1.12
# Make the keeper long and narrow so that the stacks override it. At L 0.50 um the PMOS stack
# barely wins at the fs corner at -40 C (doc/sizing/celem2_keeper.md).
KEEP_WN = 0.30
KEEP_WP = 0.30
KEEP_L = 1.00


# Function as in Table 1 of "A Low Power-Consumption Triple-Node-Upset-Tolerant Latch Design".
# Keeper as in section 3.4.4 of the Padova paper "Microprocessors and Digital Circuits:
# Radiation Effects and Soft Errors".
@h.module
class esthold_celem2_1:
    Y = h.Output()
    A, B = h.Inputs(2)
    VDD, VSS = h.Inouts(2)
    x = h.Signal(desc="C-element node")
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

# Columns and strips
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
