"""Invariants of the sizer table that the shared bias tracks impose on every MCML cell.

All cells hang on one VBN and one VBP track, biased by one replica: a cell whose
tails carried a different current per um, or whose loads a different current per
um, would get another current or another swing than its neighbours.
"""
import pytest

from sizer import table

MCML = [c for c, s in table.load_cells().items() if s.kind == "mcml"]
REF = "crs_buf_x1"


def _tail_w_per_amp(cell):
    spec = table.cell(cell)
    tails = [d for d in table.devices(cell) if d.g == "VBN"]
    return sum(d.total_w for d in tails) / spec.iss_a, tails


def _load_w_per_amp(cell):
    spec = table.cell(cell)
    n_tails = len(_tail_w_per_amp(cell)[1])
    out_current = spec.iss_a / n_tails  # the current one output branch carries
    loads = [d for d in table.devices(cell) if d.g == "VBP"]
    assert len(loads) == 2 and loads[0].total_w == loads[1].total_w, f"{cell}: two equal loads"
    return loads[0].total_w / out_current


@pytest.mark.parametrize("cell", MCML)
def test_shared_vbn_and_vbp(cell):
    ref_t, _ = _tail_w_per_amp(REF)
    t, tails = _tail_w_per_amp(cell)
    assert all((d.w, d.l) == (tails[0].w, tails[0].l) for d in tails)
    assert t == pytest.approx(ref_t, rel=1e-9), f"{cell}: tail W per A {t:.3g} vs {REF} {ref_t:.3g}"
    assert _load_w_per_amp(cell) == pytest.approx(_load_w_per_amp(REF), rel=1e-9)


@pytest.mark.parametrize("cell", MCML)
def test_every_pin_is_used_and_stated_swing_is_set(cell):
    spec = table.cell(cell)
    used = {t for d in table.devices(cell) for t in (d.d, d.g, d.s, d.b)}
    assert set(spec.pins) <= used, f"{cell}: pins {set(spec.pins) - used} reach no device"
    assert spec.swing_v and 0 < spec.swing_v < spec.vdd_v
