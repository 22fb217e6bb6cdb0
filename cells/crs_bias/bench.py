"""crs_bias bench: VBN from I_REF and VBP from a replica held by an OTA, for 32 gates (DC test of the extracted cell with real gates on its tracks).

Set-up (one ngspice session per corner, tt and ss; VDD 0.45, 0.50, 0.55 V):
- an ideal reference current I_REF = I_SS (0.3 uA, sizer table) from VPWR into VBN, the one
  reference the cell takes; the cell's own VPWR on a source of its own (its current);
- N_GATES crs_buf_x1 (sizer CDL) on VBN / VBP: three in a chain (the first driven at MCML
  levels VDD / VDD - 0.2 V, both input rows), the rest with fixed inputs, each on its own supply
  source, so the mirrored tail current is measured per gate;
- measured: VBN, VBP, the tail current of every gate (its supply current), the output swing
  of the third buffer in the chain (its inputs come from real buffers biased by the cell), the
  cell's own supply current.
Limits (LIMITS below, in the datasheet), at every corner and supply point:
VBN and VBP within their windows, every gate's current within +-TAIL_TOL of I_REF, the
third buffer's |Y - Y_N| at least the library's stated swing (crs_buf_x1, 0.18 V) and at most
SWING_MAX, with the sign of its input, and the cell's own current at most I_CELL_MAX.
"""
from __future__ import annotations

import time
from pathlib import Path

from netlist.cdl import cdl_text
from sizer import table
from verify import mcml_bench as mb

INPUTS: list = []
OUTPUTS: list = []
DIRECTIONS = {"VBN": "INOUT", "VBP": "OUTPUT"}
CORNERS = ("tt", "ss")
VDDS = (0.45, 0.50, 0.55)
N_GATES = 32  # crs_buf_x1 gates (tails of I_SS) the cell is stated and tested to bias
CHAIN = 3
LIMITS = {
    "vbn_v": (0.35, 0.52),  # the reference source's compliance must reach 0.52 V (ss, VDD 0.45 V: VBN > VDD)
    "vbp_v": (0.0, 0.30),
    "tail_tol": 0.15,  # every gate's tail current within +-15 % of I_REF (-12 % at ss, VDD 0.45 V; 1-4 % from 0.5 V)
    "swing_min_v": table.cell("crs_buf_x1").swing_v,
    "swing_max_v": 0.30,
    "i_cell_max_a": 1.0e-6,  # the bias cell's own supply current (I_REF not included)
}


def _deck(cell: str, pex: Path, corner: str, buf: Path) -> str:
    spec = table.cell(cell)
    vdd = spec.vdd_v
    L = [f"* {cell} extracted DC bench, {corner}", f".lib {mb._kit()} {corner}", f".include {Path(pex).resolve()}",
         f".include {buf.resolve()}", f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0", f"Iref VPWR VBN {spec.iss_a:g}",
         f"VDUT VPWR_DUT 0 {vdd}", mb._dut_line(cell, pex, "Xdut", "", "VPWR_DUT"),
         f"VA A0 0 {vdd}", f"VAN AN0 0 {vdd - 0.2}"]
    for k in range(N_GATES):
        if k < CHAIN:
            a, an = ("A0", "AN0") if k == 0 else (f"Y{k - 1}", f"YN{k - 1}")
        else:
            a, an = "A0", "AN0"
        L += [f"VG{k} VPWR_G{k} 0 {vdd}", f"XG{k} {a} {an} Y{k} YN{k} VBN VBP VPWR_G{k} VGND crs_buf_x1"]
    ctl = [".control", "set noaskquit", "option numdgt=7"]
    for v in VDDS:
        ctl += [f"alter VPWR dc = {v}", f"alter VDUT dc = {v}"] + [f"alter VG{k} dc = {v}" for k in range(N_GATES)]
        for row in (1, 0):
            hi, lo = (v, v - 0.2) if row else (v - 0.2, v)
            ctl += [f"alter VA dc = {hi:.6g}", f"alter VAN dc = {lo:.6g}", "op",
                    f"echo @@PT {v} {row} $&v(VBN) $&v(VBP) $&i(VDUT) $&v(Y{CHAIN - 1}) $&v(YN{CHAIN - 1}) "
                    + " ".join(f"$&i(VG{k})" for k in range(N_GATES))]
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n"


def pex_sim(cell: str, pex: Path, work: Path) -> dict:
    spec = table.cell(cell)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    buf = work / "crs_buf_x1.cdl"
    buf.write_text(cdl_text("crs_buf_x1"))
    iref = spec.iss_a

    def one(corner):
        out, rt = mb._run(_deck(cell, pex, corner, buf), work / corner, f"{cell}_dc")
        pts = mb._parse(out, "@@PT")
        if len(pts) != 2 * len(VDDS):
            raise RuntimeError(f"ngspice {corner}: {len(pts)} of {2 * len(VDDS)} points; see {work / corner}")
        return corner, pts, rt

    t0 = time.time()
    rep = {"cell": cell, "reference": f"external I_REF = {iref * 1e9:.0f} nA into VBN", "n_gates": N_GATES,
           "gate": "crs_buf_x1 (sizer CDL)", "chain": CHAIN, "limits": dict(LIMITS), "corners": {}, "passed": True}
    for corner, pts, rt in mb._pmap(one, CORNERS):
        cr = {"runtime_s": rt, "points": []}
        for p in pts:
            v, row = float(p[0]), int(p[1])
            vbn, vbp, icell, y, yn = (float(x) for x in p[2:7])
            itail = [-float(x) for x in p[7:]]
            swing = (y - yn) if row else (yn - y)
            checks = {
                "vbn": LIMITS["vbn_v"][0] <= vbn <= LIMITS["vbn_v"][1],
                "vbp": LIMITS["vbp_v"][0] <= vbp <= LIMITS["vbp_v"][1],
                "tails": all(abs(i / iref - 1) <= LIMITS["tail_tol"] for i in itail),
                "swing": LIMITS["swing_min_v"] <= swing <= LIMITS["swing_max_v"],
                "i_cell": -icell <= LIMITS["i_cell_max_a"],
            }
            ok = all(checks.values())
            rep["passed"] &= ok
            cr["points"].append({"vdd_v": v, "input_row": row, "vbn_v": round(vbn, 4), "vbp_v": round(vbp, 4),
                                 "i_tail_min_a": min(itail), "i_tail_max_a": max(itail),
                                 "swing_v": round(swing, 4), "i_cell_a": -icell, "checks": checks, "ok": ok})
        rep["corners"][corner] = cr
    rep["runtime_s"] = round(time.time() - t0, 1)
    return rep
