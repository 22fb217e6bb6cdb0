"""crs_tapdh: well and substrate taps for one double-height row pair.

p+ taps under both VGND rails and an n+ tap tied to VPWR inside an hd-compatible
n-well band, so hd neighbours' n-wells and the substrate around our cells are
tied. Implants run the full cell width (hd cells draw theirs edge to edge), so
they abut their neighbours' instead of leaving a gap below the spacing rule.
"""
from layout.builder import Box, CellBuilder
from layout.common import ntap_to_vpwr, ptap_to_rail, vpwr_nwell_band
from layout.primitives import tap_min_box
from layout.template import SITE_W, frame
from rules import R, snap

N_SITES = 1


def build() -> CellBuilder:
    b = CellBuilder("crs_tapdh")
    f = frame(b, N_SITES)
    x = snap((SITE_W - tap_min_box(0, 0).w) / 2)
    for top in (False, True):
        ptap_to_rail(b, x, top=top)
    for t in b.shapes["tap"]:
        g = t.grow(0, R("psd.5b"))
        b.rect("psdm", Box(0, g.y0, f.width, g.y1))
    vpwr_nwell_band(b, f.width)
    ntap_to_vpwr(b, x)
    return b
