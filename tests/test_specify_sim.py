"""Icarus Verilog gate-level simulation of tests/cases/sta/chain.v (buf -> mux2tt -> and2) with
lib/crtail.v: the logic is right for every input vector, and with -gspecify an edge on A reaches
Y after the sum of the three cells' specify delays (views/timing.py, from lib/crtail_char.json)."""
from __future__ import annotations

import itertools
import re
import subprocess
from pathlib import Path

import pytest

from views import timing

ROOT = Path(__file__).resolve().parent.parent
CHAIN = ROOT / "tests" / "cases" / "sta" / "chain.v"

TB = """`timescale 1ns/1ps
module tb;
  reg A, S, B, C;
  wire Y, Y_N;
  wire VBN, VBP, VPWR, VGND;
  crs_chain dut (.A(A), .A_N(~A), .S(S), .S_N(~S), .B(B), .B_N(~B), .C(C), .C_N(~C), .Y(Y), .Y_N(Y_N),
                 .VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
  integer k;
  initial begin
    // every input vector, 2 us apart: the settled outputs
    for (k = 0; k < 16; k = k + 1) begin
      {A, S, B, C} = k;
      #2000 $display("@@V %0d %b %b", k, Y, Y_N);
    end
    // timed edges on A with S=1, B=0, C=1 (A reaches Y through all three cells)
    {A, S, B, C} = 4'b0101;
    #2000 A = 1;
    #2000 A = 0;
    #2000 $finish;
  end
  always @(Y) $display("@@Y %0.3f %b %b", $realtime, Y, A);
endmodule
"""


def _run(tmp: Path, specify: bool) -> str:
    (tmp / "tb.v").write_text(TB)
    flags = ["-gspecify"] if specify else []
    p = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(tmp / "sim"), str(tmp / "tb.v"),
                        str(ROOT / "lib" / "crtail.v"), str(CHAIN)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run(["vvp", "-n", str(tmp / "sim")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout


def _check_logic(out: str):
    got = {int(k): (y, yn) for k, y, yn in re.findall(r"@@V (\d+) (\S) (\S)", out)}
    assert len(got) == 16, out
    for k, (a, s, b, c) in enumerate(itertools.product((0, 1), repeat=4)):
        want = int((a if s else b) and c)
        assert got[k] == (str(want), str(1 - want)), f"A={a} S={s} B={b} C={c}: Y,Y_N = {got[k]}"


@pytest.mark.parametrize("specify", [False, True])
def test_chain_logic(tmp_path, specify):
    _check_logic(_run(tmp_path, specify))


def test_chain_timing_follows_specify(tmp_path):
    d = {c: timing.path_delays(c) for c in ("crs_buf_x1", "crs_mux2tt_x1", "crs_and2_x1")}
    assert all(d.values()), "cells not characterised (lib/crtail_char.json)"
    out = _run(tmp_path, True)
    assert re.search(r"specify", (ROOT / "lib" / "crtail.v").read_text())
    # $realtime in the tb's time unit (ns)
    ev = [(float(t), y, a) for t, y, a in re.findall(r"@@Y\s+(\S+) (\S) (\S)", out)]
    t_rise_in, t_fall_in = 16 * 2000 + 2000, 16 * 2000 + 4000
    rise = [t for t, y, _ in ev if y == "1" and t_rise_in <= t < t_fall_in]
    fall = [t for t, y, _ in ev if y == "0" and t >= t_fall_in]
    assert rise and fall, out
    tt = lambda c, edge: d[c][("A", "Y")]["tt"][edge]  # noqa: E731  every arc here is positive unate
    want_r = tt("crs_buf_x1", "rise") + tt("crs_mux2tt_x1", "rise") + tt("crs_and2_x1", "rise")
    want_f = tt("crs_buf_x1", "fall") + tt("crs_mux2tt_x1", "fall") + tt("crs_and2_x1", "fall")
    print(f"A->Y rise {rise[0] - t_rise_in:.3f} ns (specify sum {want_r:.3f}), "
          f"fall {fall[0] - t_fall_in:.3f} ns (specify sum {want_f:.3f})")
    assert abs(rise[0] - t_rise_in - want_r) < 0.01
    assert abs(fall[0] - t_fall_in - want_f) < 0.01
