"""Kit mux2_1 reference characterisation: sanity checks that can fail.

Runs the full matrix (0.5/1.8 V x tt/ss x 5/50 fF): 4 ngspice sessions, ~15 s on 2 cores.
"""
import itertools

import pytest

from verify import kitref


LOADS = (5e-15, 50e-15)


@pytest.fixture(scope="module")
def res(tmp_path_factory):
    return kitref.characterise_kit_mux(tmp_path_factory.mktemp("kitref"), vdds=(0.5, 1.8),
                                       corners=("tt", "ss"), loads_f=LOADS, jobs=2)


def _arc(res, corner, vdd, load, arc):
    return res["points"][f"{corner}_{vdd:g}V"]["loads"][f"{load * 1e15:g}fF"]["arcs"][arc]


def test_kit_pin_convention():
    sub = kitref.kit_subckt()
    assert sub.split()[1:10] == ["sky130_fd_sc_hd__mux2_1", "A0", "A1", "S", "VGND", "VNB",
                                 "VPB", "VPWR", "X"]
    assert kitref.mux_function(0, 1, 0) == 1 and kitref.mux_function(1, 1, 0) == 0


def test_all_points_present(res):
    assert set(res["points"]) == {"tt_0.5V", "ss_0.5V", "tt_1.8V", "ss_1.8V"}


def test_function(res):
    for key, p in res["points"].items():
        assert len(p["static"]) == 8
        for r in p["static"]:
            want = r["A1"] if r["S"] else r["A0"]
            assert r["want"] == want
            level = r["x_v"] / p["vdd_v"]
            assert (level > 0.9) if want else (level < 0.1), (key, r)
        for lk, l in p["loads"].items():
            assert all(l["settled"]), (key, lk, l["x_end_of_slot_v"])


def test_delays_positive_and_ordered(res):
    for corner, vdd, load, arc in itertools.product(("tt", "ss"), (0.5, 1.8), LOADS, ("S", "A0")):
        a = _arc(res, corner, vdd, load, arc)
        assert 0 < a["delay_rise_s"] and 0 < a["delay_fall_s"]
        # window check: slowest event well inside its slot
        assert a["delay_worst_s"] < 0.2 * res["points"][f"{corner}_{vdd:g}V"]["t_slot_s"]
    for corner, vdd, arc in itertools.product(("tt", "ss"), (0.5, 1.8), ("S", "A0")):
        assert _arc(res, corner, vdd, 50e-15, arc)["delay_worst_s"] > \
            _arc(res, corner, vdd, 5e-15, arc)["delay_worst_s"]
    for corner, load, arc in itertools.product(("tt", "ss"), LOADS, ("S", "A0")):
        assert _arc(res, corner, 0.5, load, arc)["delay_worst_s"] > \
            10 * _arc(res, corner, 1.8, load, arc)["delay_worst_s"]
    for vdd, load, arc in itertools.product((0.5, 1.8), LOADS, ("S", "A0")):
        assert _arc(res, "ss", vdd, load, arc)["delay_worst_s"] > \
            _arc(res, "tt", vdd, load, arc)["delay_worst_s"]


def test_energies_and_leakage(res):
    for key, p in res["points"].items():
        assert all(r["i_leak_a"] > 0 for r in p["static"]), key
        assert p["leak_spread"] >= 0
        for lk, l in p["loads"].items():
            for e in l["events"]:
                assert e["e_dyn_j"] > 0, (key, lk, e)
        vdd = p["vdd_v"]
        # a rise into 50 fF must draw at least C*VDD from the supply
        rise = [e for e in p["loads"]["50fF"]["events"] if e["out"] == "rise"]
        assert all(e["q_dyn_c"] > 50e-15 * vdd for e in rise), key
        e5 = p["loads"]["5fF"]["arcs"]["S"]["energy_per_op_j"]
        e50 = p["loads"]["50fF"]["arcs"]["S"]["energy_per_op_j"]
        assert e50 > e5
