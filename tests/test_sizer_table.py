"""Invariants of the sizer table that the shared bias tracks impose on every MCML cell.

All cells hang on one VBN and one VBP track, biased by one replica: a cell whose
tails carried a different current per um, or whose loads a different current per
um, would get another current or another swing than its neighbours.
"""
import pytest

from sizer import table
from spec import value as spec_value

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
    assert spec.swing_v == spec_value(f"cells.{cell}.swing_min_v")  # the stated swing lives in spec/crtail.toml


def _stack_devices(cell):
    """The nfets between a tail and a load: gated by a signal (not VBN), drain not on VPWR
    (a device steering its current to VPWR, as the triple-tail's select devices, feeds no load)."""
    return [d for d in table.devices(cell) if "nfet" in d.model and d.g != "VBN" and d.d != "VPWR"]


def _ref_pair_w_per_amp():
    pair = _stack_devices(REF)
    assert len(pair) == 2 and pair[0].total_w == pair[1].total_w, f"{REF}: one pair of equal devices"
    return pair[0].total_w / table.cell(REF).iss_a


@pytest.mark.parametrize("cell", MCML)
def test_stacked_devices_at_the_reference_pair_width(cell):
    """Every device between a tail and its load has the reference pair's width per ampere of the
    current it carries (one tail's I_SS share), however high the stack. One VBN serves 2-high
    (crs_buf_x1) and 3-high stacks (mux2t, and2, xor2) only so: a narrower select or pair device
    needs more V_GS, takes the V_DS the tail needs, and the tail's current collapses on the shared
    VBN (series-gated cells at half this width: 238 nA tt / 182 nA ss instead of 298 / 295 nA,
    swing 0.157 V at ss for a stated 0.18 V, extracted on crs_bias)."""
    spec = table.cell(cell)
    n_tails = len(_tail_w_per_amp(cell)[1])
    branch = spec.iss_a / n_tails
    ref = _ref_pair_w_per_amp()
    devs = _stack_devices(cell)
    assert devs, f"{cell}: no device between tail and load"
    for d in devs:
        assert d.total_w / branch == pytest.approx(ref, rel=1e-9), \
            f"{cell}/{d.name}: {d.total_w:g} um for {branch * 1e9:.0f} nA; {REF}'s pair: {ref * 1e-6:g} um/uA"


@pytest.mark.parametrize("cell", ["crs_and2_x1", "crs_and2_x2"])
def test_and2_branches_are_the_same_stack(cell):
    """crs_and2: B steers the tail to CSA (the A pair, MA1/MA2) or CSB (MA3/MA4, both onto Y):
    both branches hold a select device and two A-gated devices of one size, so the tail sees
    the same stack, A and A_N the same gates, whatever B is (static current independent of B)."""
    devs = {d.name: d for d in table.devices(cell)}
    size = lambda n: (devs[n].model, devs[n].w, devs[n].l, devs[n].nf, devs[n].m)  # noqa: E731
    assert (devs["MS1"].g, devs["MS1"].d, devs["MS2"].g, devs["MS2"].d) == ("B", "CSA", "B_N", "CSB")
    assert {(devs[n].g, devs[n].s) for n in ("MA1", "MA2", "MA3", "MA4")} == \
        {("A", "CSA"), ("A_N", "CSA"), ("A", "CSB"), ("A_N", "CSB")}
    assert size("MS1") == size("MS2") and len({size(n) for n in ("MA1", "MA2", "MA3", "MA4")}) == 1
    assert devs["MA3"].d == devs["MA4"].d == "Y"
