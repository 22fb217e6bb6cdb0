"""crs_bias bench: VBN from I_REF and VBP from a replica held by an OTA, for GATES_PER_BIAS gates (DC test of the extracted cell with real gates on its tracks).

Set-up (one ngspice session per corner, tt and ss; VDD 0.45, 0.50, 0.55 V, every supply moved together):
the library's bench bias (testbench.bias.LibraryBias) with the cell under test as its bias cell:
- an ideal reference current I_REF (sizer table, crs_bias iss_a) from the cell's supply into VBN, the one
  reference the cell takes; the cell on a supply source of its own (VBIAS: its current + I_REF);
- GATES_PER_BIAS (testbench.bias) extracted crs_buf_x1 on VBN / VBP: CHAIN of them in a chain (the first
  driven at MCML levels VDD / VDD - 0.2 V, both input rows), each on its own supply source, and the rest
  as the bench bias's load (one extracted gate whose pin currents are multiplied back onto the tracks,
  on its own supply: its current is the tail current of each of those gates);
- measured: VBN, VBP, the tail current of the chain gates and of the load gate, the output swing of the
  last buffer in the chain (its inputs come from real buffers biased by the cell), the cell's own current.
Limits (spec/crtail.toml [cells.crs_bias], listed by limits() in the report and the datasheet), at
every corner and supply point: VBN and VBP within their windows (vbn_v, vbp_v), every gate's
current within +-tail_tol_rel of I_REF, the last buffer's |Y - Y_N| at least the stated swing of
the gate it biases (crs_buf_x1's swing_min_v) and at most swing_max_v, with the sign of its input,
and the cell's own current at most i_cell_max_a.
"""
from __future__ import annotations

import time
from pathlib import Path

from sizer import table
from spec import value as spec_value
from spice import parse_echo
from testbench.bias import GATES_PER_BIAS, LOAD_CELL, LibraryBias, deck_head, instance_line
from testbench.deck import pmap, run_deck

INPUTS: list = []
OUTPUTS: list = []
CORNERS = ("tt", "ss")
VDDS = (0.45, 0.50, 0.55)
N_GATES = GATES_PER_BIAS  # crs_buf_x1 gates (tails of I_SS) the cell is stated and tested to bias
CHAIN = 3


def limits(cell: str = "crs_bias") -> dict:
    """The stated limits, as the report and the datasheet list them: spec/crtail.toml cells.<cell>
    (vbn_v, vbp_v, tail_tol_rel as tail_tol, swing_max_v, i_cell_max_a) and the swing the biased gate
    states (cells.<LOAD_CELL>.swing_min_v). A missing key raises spec.SpecError naming it."""
    k = f"cells.{cell}."
    return {"vbn_v": tuple(spec_value(k + "vbn_v")), "vbp_v": tuple(spec_value(k + "vbp_v")),
            "tail_tol": spec_value(k + "tail_tol_rel"), "swing_min_v": table.cell(LOAD_CELL).swing_v,
            "swing_max_v": spec_value(k + "swing_max_v"), "i_cell_max_a": spec_value(k + "i_cell_max_a")}


def bench_bias(pex: Path, bias: LibraryBias) -> LibraryBias:
    """The library's bench bias with the cell under test (its extracted netlist) as the bias cell."""
    return LibraryBias(bias_netlist=Path(pex), load_netlist=bias.load_netlist, gates=N_GATES)


def deck(cell: str, pex: Path, corner: str, bias: LibraryBias) -> str:
    vdd = table.cell(cell).vdd_v
    bb = bench_bias(pex, bias)
    L = deck_head(f"{cell} extracted DC bench with {N_GATES} gates, {corner}", corner, [], bb)
    L += bb.lines(vdd, dut_gates=CHAIN)
    L += [f"VA A0 0 {vdd}", f"VAN AN0 0 {vdd - 0.2}"]
    for k in range(CHAIN):
        a, an = ("A0", "AN0") if k == 0 else (f"Y{k - 1}", f"YN{k - 1}")
        L += [f"VG{k} VPWR_G{k} 0 {vdd}",
              instance_line(bb.load_netlist, LOAD_CELL, f"XG{k}", vpwr=f"VPWR_G{k}",
                            rename={"A": a, "A_N": an, "Y": f"Y{k}", "Y_N": f"YN{k}"})]
    gates = [f"VG{k}" for k in range(CHAIN)] + (["VLOAD"] if N_GATES > CHAIN else [])
    ctl = [".control", "set noaskquit", "option numdgt=9"]
    for v in VDDS:
        ctl += bb.alter_vdd(v) + [f"alter VG{k} dc = {v}" for k in range(CHAIN)]
        for row in (1, 0):
            hi, lo = (v, v - 0.2) if row else (v - 0.2, v)
            ctl += [f"alter VA dc = {hi:.6g}", f"alter VAN dc = {lo:.6g}", "op",
                    f"echo @@PT {v} {row} $&v(VBN) $&v(VBP) $&i(VBIAS) $&v(Y{CHAIN - 1}) $&v(YN{CHAIN - 1}) "
                    + " ".join(f"$&i({g})" for g in gates)]
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n"


def pex_sim(cell: str, pex: Path, work: Path, *, bias: LibraryBias) -> dict:
    """bias: the library's (verify.library.library_bias); its load gate (extracted crs_buf_x1) is used,
    its bias cell replaced by the cell under test."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    iref = bench_bias(pex, bias).i_ref_a
    lim = limits(cell)

    def one(corner):
        out, rt = run_deck(deck(cell, pex, corner, bias), work / corner, f"{cell}_dc")
        pts = parse_echo(out, "@@PT")
        if len(pts) != 2 * len(VDDS):
            raise RuntimeError(f"ngspice {corner}: {len(pts)} of {2 * len(VDDS)} points; see {work / corner}")
        return corner, pts, rt

    t0 = time.time()
    rep = {"cell": cell, "reference": f"external I_REF = {iref * 1e9:.0f} nA into VBN", "n_gates": N_GATES,
           "gate": f"{LOAD_CELL} (Magic-extracted; {N_GATES - CHAIN} of them as one gate whose track currents are "
                   f"multiplied back)", "chain": CHAIN, "limits": dict(lim), "corners": {}, "passed": True}
    for corner, pts, rt in pmap(one, CORNERS):
        cr = {"runtime_s": rt, "points": []}
        for p in pts:
            v, row = float(p[0]), int(p[1])
            vbn, vbp, ibias, y, yn = (float(x) for x in p[2:7])
            icell = ibias + iref  # i(VBIAS) carries the cell's current and I_REF (both negative: out of it)
            itail = [-float(x) for x in p[7:]]
            swing = (y - yn) if row else (yn - y)
            checks = {
                "vbn": lim["vbn_v"][0] <= vbn <= lim["vbn_v"][1],
                "vbp": lim["vbp_v"][0] <= vbp <= lim["vbp_v"][1],
                "tails": all(abs(i / iref - 1) <= lim["tail_tol"] for i in itail),
                "swing": lim["swing_min_v"] <= swing <= lim["swing_max_v"],
                "i_cell": -icell <= lim["i_cell_max_a"],
            }
            ok = all(checks.values())
            rep["passed"] &= ok
            cr["points"].append({"vdd_v": v, "input_row": row, "vbn_v": round(vbn, 4), "vbp_v": round(vbp, 4),
                                 "i_tail_min_a": min(itail), "i_tail_max_a": max(itail),
                                 "swing_v": round(swing, 4), "i_cell_a": -icell, "checks": checks, "ok": ok})
        rep["corners"][corner] = cr
    rep["runtime_s"] = round(time.time() - t0, 1)
    return rep
