"""crs_latch_x1: triple-tail MCML D latch (two-row generator), transparent while CK = 1.

As the triple-tail mux (Low-Voltage MOS Current Mode Logic Multiplexer, Fig. 2) with the B
pair replaced by a cross-coupled hold pair: TA feeds the track pair (MD1: D -> Q_N, MD2: D_N -> Q) on
CSA, TB the hold pair (MH1: Q -> Q_N, MH2: Q_N -> Q) on CSB; the select devices
(MSA, gate CK_N, on CSA; MSB, gate CK, on CSB) pull the unselected pair's common
source towards VPWR.
Lower row: MD2 | MSA | MH2 | MH1 | MSB | MD1 (Q devices left, Q_N devices right, so
Q and Q_N share the lowest met1 track). The cross-coupling:
- MH2's drain strap (Q) runs on under its last source column to MH1's gate pad;
- MH2's gate pad (Q_N) rises on li1 past the VPWR rail to a met1 wire in the upper
  row that reaches the Q_N island's drain column.
"""
from layout.builder import Box
from layout.mcml_cell import Context, Lower, Upper, build_two_row, upper_wire

LOWER = [
    Lower("MD2", top="CSA", bottom="Q", gate="D_N"),
    Lower("MSA", top="VPWR", bottom="CSA", gate="CK_N"),
    Lower("MH2", top="CSB", bottom="Q", gate="Q_N", pin=False),
    Lower("MH1", top="CSB", bottom="Q_N", gate="Q", pin=False),
    Lower("MSB", top="VPWR", bottom="CSB", gate="CK"),
    Lower("MD1", top="CSA", bottom="Q_N", gate="D"),
]
UPPER = [Upper("TB", drain="CSB", over="MH1"), Upper("TA", drain="CSA", over="MD1")]


def _cross_couple(b, ctx: Context) -> None:
    mh2, pad_mh1 = ctx.geo["MH2"], ctx.pads["MH1"]
    b.rect("li1", Box(mh2.d_strap.x0, mh2.d_strap.y0, pad_mh1.x1, mh2.d_strap.y1))
    # where the link runs alone (between MH2's last source column and MH1's pad): the damage tests cut it here
    b.landmarks["xcouple_link"] = Box(mh2.s_cols[-1].x1, mh2.d_strap.y0, pad_mh1.x0, mh2.d_strap.y1)
    upper_wire(b, ctx, ctx.pads["MH2"], ctx.drains["Q_N"])


def build(cell: str = "crs_latch_x1"):
    return build_two_row(cell, LOWER, UPPER, out_left="Q", out_right="Q_N", extra=_cross_couple)
