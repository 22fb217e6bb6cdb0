"""The slice bench (tiler/bench.py): its decoding and maths on synthetic waveforms, its stimulus,
its errors. The real runs, on every extracted slice at tt and ss, are tests/test_slice.py."""
from __future__ import annotations

import re

import numpy as np
import pytest

from tests.conftest import ROOT
from tiler import bench
from tiler.table import load_table, table_hex

VDD = 0.5


def synthetic(tbl, *, glitch_at=None, late_at=None, currents=None):
    """Waveforms as the bench would see them: X edges per bench.pwl, every output switching
    DELAY_NS after its select edge (a linear ramp of RAMP_NS), swing SW; optional a glitch or a
    late transition in one window. Times in s."""
    ns = 1e-9
    t = np.arange(0.0, bench.SETTLE_NS + len(bench.SEQUENCE) * bench.HOLD_NS + 1, 1.0) * ns
    x = np.zeros((4, len(t)))
    for i in range(4):
        vals = [float(v.rstrip("n")) for v in bench.pwl(i, VDD).split()]
        x[i] = np.interp(t / ns, vals[0::2], vals[1::2])
    d = np.zeros((4, len(t)))
    DELAY, RAMP, SW = 200.0, 40.0, 0.17
    prev = tbl[0]
    for b in range(4):
        d[b] = SW if (prev >> b) & 1 else -SW
    for k, xin in enumerate(bench.SEQUENCE):
        w0, w1 = bench.window_bounds(k)
        te = w0 + bench.EDGE_NS / 2
        for b in range(4):
            old = SW if (prev >> b) & 1 else -SW
            new = SW if (tbl[xin] >> b) & 1 else -SW
            # late: the transition 10 % into the measurement part (the window's last MEASURE_FRAC)
            m0 = (1 - 0.9 * bench.MEASURE_FRAC) * bench.HOLD_NS
            delay = m0 if late_at == (k, b) else DELAY
            seg = t / ns >= w0          # from this window on (a later window overrides)
            tt = t[seg] / ns - te
            d[b][seg] = old + (new - old) * np.clip((tt - delay + RAMP / 2) / RAMP, 0, 1)
            if glitch_at == (k, b):
                g = seg & (np.abs(t / ns - te - 100.0) < 5)
                d[b][g] = new           # the new value early, back, then the real transition
        prev = tbl[xin]
    y, yn = VDD - 0.5 * (SW - d), VDD - 0.5 * (SW + d)
    if currents is None:
        currents = [10e-6] * 16
    i_core = np.full(len(t), currents[0])
    for k, xin in enumerate(bench.SEQUENCE):
        w0, w1 = bench.window_bounds(k)
        i_core[t / ns > w0] = currents[xin]      # the sample at a window's start is still the last window's
    return t, x, y, yn, i_core + 1.5e-6, i_core


def test_gray_sequence_flips_one_bit_and_visits_every_input():
    seq = (0,) + bench.SEQUENCE
    assert sorted(bench.SEQUENCE) == list(range(16)) and bench.SEQUENCE[-1] == 0
    flips = [bench.flipped_bit(a, b) for a, b in zip(seq, seq[1:])]
    assert [flips.count(i) for i in range(4)] == [8, 4, 2, 2]
    with pytest.raises(ValueError):
        bench.flipped_bit(0, 3)


def test_decode_spread_delay_maths_on_synthetic_waveforms():
    tbl = load_table(str(ROOT / "tests/cases/slice/present.tbl"))
    cur = [10e-6 + (1e-8 if x == 5 else 0.0) for x in range(16)]
    r = bench.measure(*synthetic(tbl, currents=cur), vdd=VDD)
    assert r["outputs"] == table_hex(tbl)
    assert bench.decode([0.1, -0.1, 0.1, 0.1]) == 0b1101
    assert r["min_swing_v"] == pytest.approx(0.17, abs=1e-6)
    # spread: one input 10 nA above 10 uA; the total carries the 1.5 uA I_REF on top
    assert r["supply_core_spread"] == pytest.approx(1e-8 / (10e-6 + 1e-8 / 16), rel=1e-3)
    assert r["supply_spread"] == pytest.approx(1e-8 / (11.5e-6 + 1e-8 / 16), rel=1e-3)
    assert r["supply_core_per_input_a"][5] == pytest.approx(10.01e-6, rel=1e-9)
    # delays: X edge at 50 % (EDGE_NS / 2 after the window start) to the crossing, 200 ns
    flat = [v for dd in r["delays_ns"].values() for vs in dd.values() for v in vs]
    assert flat and all(v == pytest.approx(200.0, abs=1.0) for v in flat)
    # one delay per output change along the sequence, filed under the flipped bit
    seq = (0,) + bench.SEQUENCE
    want: dict[str, dict[str, int]] = {}
    for a, b in zip(seq, seq[1:]):
        for o in range(4):
            if (tbl[a] >> o) & 1 != (tbl[b] >> o) & 1:
                d = want.setdefault(f"X{bench.flipped_bit(a, b)}", {})
                d[f"Y{o}"] = d.get(f"Y{o}", 0) + 1
    assert {k: {o: len(v) for o, v in d.items()} for k, d in r["delays_ns"].items()} == want
    assert r["settled"] and r["settle_ns_max"] < 300


def test_glitch_counts_at_its_final_crossing_and_late_output_is_unsettled():
    tbl = load_table(str(ROOT / "tests/cases/slice/present.tbl"))
    # window 0 is input 1: Y0 changes (C -> 5); a glitch earlier than the transition is not the delay
    r = bench.measure(*synthetic(tbl, glitch_at=(0, 0)), vdd=VDD)
    assert r["delays_ns"]["X0"]["Y0"][0] == pytest.approx(200.0, abs=1.0)
    # a transition inside the measurement part: the sign is right, but not settled
    late = bench.measure(*synthetic(tbl, late_at=(0, 0)), vdd=VDD)
    assert late["outputs"] == table_hex(tbl) and not late["settled"]
    assert late["settle_ns_max"] > (1 - bench.MEASURE_FRAC) * bench.HOLD_NS


def test_bench_errors_are_one_line(tmp_path):
    tbl = load_table(str(ROOT / "tests/cases/slice/present.tbl"))
    with pytest.raises(bench.BenchError, match="no such netlist"):
        bench.simulate_slice(tmp_path / "none.spice", "present", tbl, "tt", tmp_path, i_ref_a=1.5e-6)
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt present X0 X1 X2 X3 Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N VPWR VGND VSUBS\n.ends\n")
    with pytest.raises(bench.BenchError, match="lacks port.*I_REF"):
        bench.simulate_slice(bad, "present", tbl, "tt", tmp_path, i_ref_a=1.5e-6)
    with pytest.raises(bench.BenchError, match="no .subckt other"):
        bench.simulate_slice(bad, "other", tbl, "tt", tmp_path, i_ref_a=1.5e-6)
    # ngspice fails (an undefined subckt): one line naming the log
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt present " + " ".join(bench.PORTS) + "\nXa Y0 Y0_N nosuchcell\n.ends\n")
    with pytest.raises(bench.BenchError, match=r"did not finish \(Error: .*\); see .*slice\.log"):
        bench.simulate_slice(broken, "present", tbl, "tt", tmp_path / "fail", i_ref_a=1.5e-6)
    # Magic's order and its VSUBS: connected by name, VSUBS on VGND
    ok = tmp_path / "magic.spice"
    ok.write_text(".subckt present VSUBS VGND VPWR I_REF Y3_N Y3 Y2_N Y2 Y1_N Y1 Y0_N Y0 X3 X2 X1 X0\n.ends\n")
    assert bench.port_nodes(ok, "present") == ["VGND", "VGND", "VPWR_M", "I_REF", "Y3_N", "Y3", "Y2_N", "Y2",
                                                "Y1_N", "Y1", "Y0_N", "Y0", "X3", "X2", "X1", "X0"]


# Every port has a DC path; Y0 runs away once X0 rises (dv/dt = (v^2 + v(X0)) / 1 ns, unbounded within
# ~2 ns): the transient cannot go past it.
RUNAWAY = """.subckt present X0 X1 X2 X3 Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N I_REF VPWR VGND
RI I_REF VGND 100k
{loads}
C0 Y0 VGND 1p
R0 Y0 VGND 1meg
B0 VGND Y0 I = 1e-3 * (v(Y0, VGND) * v(Y0, VGND) + v(X0, VGND))
.ends
"""


def test_a_transient_that_cannot_go_on_ends_by_a_count_in_one_line_and_leaves_no_trace(tmp_path):
    """No clock bounds a session: a transient that cannot go on is ended by ngspice's own count bound
    (its step may not shrink below a floor: "Timestep too small"). ngspice then carries on with the
    deck, writes the part it simulated and prints the done tag; the bench must still say, in one
    line naming the cause and the log, that the transient did not finish, and leave no trace file
    behind (neither the partial one nor a previous run's)."""
    tbl = load_table(str(ROOT / "tests/cases/slice/present.tbl"))
    loads = "\n".join(f"R{n} {n} VGND 1meg" for n in bench.PORTS if n.startswith("Y") and n != "Y0")
    net = tmp_path / "runaway.spice"
    net.write_text(RUNAWAY.format(loads=loads))
    stale = tmp_path / "w" / "tt" / "slice_tran.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("time v(X0)\n0 0\n")
    with pytest.raises(bench.BenchError) as e:
        bench.simulate_slice(net, "present", tbl, "tt", tmp_path / "w", i_ref_a=1.5e-6)
    msg = str(e.value)
    assert "\n" not in msg
    assert re.search(r"tt: the transient did not finish \(.*Timestep too small; time = [0-9.e+-]+.*\); "
                     r"see .*w/tt/slice\.log$", msg), msg
    log = (tmp_path / "w" / "tt" / "slice.log").read_text()
    assert bench.DONE_TAG in log          # ngspice went on after the abort: the done tag alone is no proof
    assert not stale.exists()
