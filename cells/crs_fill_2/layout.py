"""crs_fill_2: 2-site filler; carries rails, bias tracks and the VPWR n-well band across a gap."""
from layout.builder import CellBuilder
from layout.common import vpwr_nwell_band
from layout.template import frame

N_SITES = 2


def build() -> CellBuilder:
    b = CellBuilder("crs_fill_2")
    f = frame(b, N_SITES, vpwr_li_stubs=False)  # no li1 near VPWR: nothing to merge with
    vpwr_nwell_band(b, f.width)  # keeps the row's VPWR n-well continuous, as hd fillers do
    return b
