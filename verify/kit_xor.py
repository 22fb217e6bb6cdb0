"""Prove that none of our cells is a copy of a kit (sky130_fd_sc_hd) standard cell.

Method
------
Our cells are double height (5.44 um), width a multiple of 0.46 um, with a
prBoundary (235/4) whose lower-left corner is (0,0).  We compare, on the layers
diff 65/20, poly 66/20, li1 67/20 and met1 68/20 (flattened, clipped to the
boundary, merged, boundaries aligned at their lower-left corner):

(a) the whole cell against every kit cell of the same width *and* height
    (the hd library has no 5.44-tall cells, so normally this yields 0
    comparisons - that is reported, not hidden);
(b) each single-row half against every kit cell of the same width:
      bottom  : y in [0, 2.72] as is                     (orientation N)
      top     : y in [2.72, 5.44] mirrored about y=2.72 and shifted down,
                i.e. y' = 5.44 - y                        (reads as N)
    and each of those additionally mirrored in x, x' = W - x (FN).

(c) sliding window, for cells wider than the kit cells: for each of the four
    half variants of (b) and every kit cell (2.72 tall) *narrower* than the
    half, a window [x0, x0 + kit_width] x [0, 2.72] is cut out of the variant
    at every site offset x0 = k * 0.46 um (x0 + kit_width <= W), moved to x=0
    and compared with the kit cell.  This finds a kit cell embedded in a wider
    cell of ours.  `offset_um` of a window match is x0 in the variant's frame
    (for FN variants x_in_cell_um gives the left edge in the unmirrored cell).
    Prefilter: per-layer area of every window is obtained from cumulative
    areas A(k*0.46) of the variant (exact, one clip per site cut) and compared
    with the cached per-layer area of each kit cell (tolerance WINDOW_AREA_TOL
    dbu^2 to absorb rounding of cut non-Manhattan edges); only candidates that
    pass get the real XOR.  Every window x kit cell pair counts as a comparison.
    Window matches against kit cells that have neither diff nor poly (fill_*,
    tap*: nothing but power rails and tap li1) are recorded as
    `rail_only_window_matches` and NOT flagged: any rail-only stretch of one of
    our cells with standard rails reproduces fill_1 etc., which is not a copy
    of a cell design.

A pair is *equal* (a copy) when the XOR is empty on all four layers and at
least one layer is non-empty in both.  A pair whose four layers are empty on
both sides is "trivially equal (empty)": it is recorded separately and NOT
flagged as a copy.

Kit cell boundary: prBoundary 235/4 bbox if present, else bbox of 236/0
("areaid" boundary layer - present on 433 of 446 hd cells), else - for the
fill/tap cells that have neither - the x-extent of the li1 power rails with
y in [0, 2.72] (the raw cell bbox there includes nwell overhang and would
give a wrong width), else the cell bbox.

`comparisons` counts every (our shape variant, kit cell) pair compared,
including every (window, kit cell) pair of (c).  A
caller must treat comparisons == 0 as a failure; `XorResult.passed` encodes
exactly that: comparisons > 0 and not equal_to.
"""
from __future__ import annotations

import functools
import json
import os
import time
from dataclasses import dataclass, field, asdict
from pathlib import Path

import klayout.db as db
import numpy as np

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
PR_BOUNDARY = (235, 4)
AREAID_BOUNDARY = (236, 0)

ROW_H_UM = 2.72
CELL_H_UM = 5.44
SITE_W_UM = 0.46

KIT_LIB = "sky130_fd_sc_hd"

# dbu^2 (kit dbu, 1 nm): window-area vs kit-area prefilter tolerance per layer
WINDOW_AREA_TOL = 2720


def kit_gds_path() -> Path:
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "sky130A" / "libs.ref" / KIT_LIB / "gds" / f"{KIT_LIB}.gds"


@dataclass
class XorResult:
    gds: str
    top: str
    width_um: float
    height_um: float
    comparisons: int = 0
    equal_to: list[str] = field(default_factory=list)
    # (kit cell, variant) pairs that were equal only because everything was empty
    trivially_equal_empty: list[str] = field(default_factory=list)
    matches: list[dict] = field(default_factory=list)      # copies: kit cell + variant
    details: list[dict] = field(default_factory=list)      # per comparison, per-layer xor area
    kit_cells_same_width: int = 0
    kit_cells_same_width_and_height: int = 0
    kit_cells_narrower: int = 0           # row-height kit cells narrower than our half
    window_comparisons: int = 0           # part of `comparisons`
    window_xor_checks: int = 0            # windows that passed the area prefilter
    rail_only_window_matches: list[dict] = field(default_factory=list)
    warnings: list[str] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)
    runtime_s: float = 0.0

    @property
    def passed(self) -> bool:
        return self.comparisons > 0 and not self.equal_to

    # the same figure as runtime_s, under the plain name
    @property
    def runtime(self) -> float:
        return self.runtime_s

    def to_dict(self) -> dict:
        d = asdict(self)
        d["passed"] = self.passed
        return d


# --------------------------------------------------------------------------
# kit side (parsed once per process)
# --------------------------------------------------------------------------

class _Kit:
    def __init__(self, path: Path):
        t0 = time.perf_counter()
        self.path = path
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.dbu = self.layout.dbu
        self.layer_idx = {n: self.layout.find_layer(*ld) for n, ld in LAYERS.items()}
        self.boxes: dict[str, db.Box] = {}      # boundary box per top cell (kit dbu)
        self.box_source: dict[str, str] = {}
        for cell in self.layout.each_top_cell():
            c = self.layout.cell(cell)
            box, src = self._boundary(c)
            self.boxes[c.name] = box
            self.box_source[c.name] = src
        self._regions: dict[str, dict[str, db.Region]] = {}
        self._areas: dict[str, tuple[int, ...]] = {}
        self._width_groups: dict[int, tuple[list[str], np.ndarray]] = {}
        self.load_time_s = time.perf_counter() - t0

    def _boundary(self, c: db.Cell) -> tuple[db.Box, str]:
        for ld, src in ((PR_BOUNDARY, "prBoundary 235/4"), (AREAID_BOUNDARY, "236/0")):
            li = self.layout.find_layer(*ld)
            if li is not None:
                bb = c.bbox_per_layer(li)
                if not bb.empty():
                    return bb, src
        li = self.layout.find_layer(*LAYERS["li1"])
        if li is not None:
            bb = c.bbox_per_layer(li)
            row_h = round(ROW_H_UM / self.dbu)
            # power rails: li1 spans the full width, from just below y=0 to just above row_h
            if not bb.empty() and bb.bottom <= 0 and bb.top >= row_h and bb.width() > 0:
                return db.Box(bb.left, 0, bb.right, row_h), "li1 rail extent"
        return c.bbox(), "cell bbox"

    def cells_of_size(self, w_um: float, h_um: float | None) -> list[str]:
        w = round(w_um / self.dbu)
        h = None if h_um is None else round(h_um / self.dbu)
        return sorted(n for n, b in self.boxes.items()
                      if b.width() == w and (h is None or b.height() == h))

    def regions(self, name: str) -> dict[str, db.Region]:
        """Layer regions of a kit cell: flattened, clipped to its boundary, moved
        so the boundary lower-left is (0,0), merged.  In kit dbu."""
        if name not in self._regions:
            c = self.layout.cell(name)
            box = self.boxes[name]
            out = {}
            for n, li in self.layer_idx.items():
                r = db.Region() if li is None else db.Region(c.begin_shapes_rec(li))
                r = (r & db.Region(box)).moved(-box.left, -box.bottom)
                r.merge()
                out[n] = r
            self._regions[name] = out
        return self._regions[name]

    def area_vector(self, name: str) -> tuple[int, ...]:
        if name not in self._areas:
            regs = self.regions(name)
            self._areas[name] = tuple(regs[n].area() for n in LAYERS)
        return self._areas[name]

    def is_rail_only(self, name: str) -> bool:
        regs = self.regions(name)
        return regs["diff"].is_empty() and regs["poly"].is_empty()

    def narrower_by_width(self, w_dbu: int) -> dict[int, tuple[list[str], np.ndarray]]:
        """{kit width (dbu): (names, area matrix n x 4)} for row-height kit cells
        narrower than w_dbu (cached per width)."""
        row_h = round(ROW_H_UM / self.dbu)
        groups: dict[int, list[str]] = {}
        for n, b in self.boxes.items():
            if b.height() == row_h and 0 < b.width() < w_dbu:
                groups.setdefault(b.width(), []).append(n)
        out = {}
        for kw, names in sorted(groups.items()):
            names.sort()
            if kw not in self._width_groups or self._width_groups[kw][0] != names:
                self._width_groups[kw] = (names, np.array([self.area_vector(n) for n in names],
                                                          dtype=np.int64))
            out[kw] = self._width_groups[kw]
        return out

    def width_histogram(self, row_height_only: bool = True) -> dict[float, int]:
        row_h = round(ROW_H_UM / self.dbu)
        hist: dict[float, int] = {}
        for b in self.boxes.values():
            if row_height_only and b.height() != row_h:
                continue
            w = round(b.width() * self.dbu, 3)
            hist[w] = hist.get(w, 0) + 1
        return dict(sorted(hist.items()))


@functools.lru_cache(maxsize=4)
def _load_kit(path: str) -> _Kit:
    return _Kit(Path(path))


def load_kit(path: Path | None = None) -> _Kit:
    return _load_kit(str(path or kit_gds_path()))


def kit_cells_per_width(path: Path | None = None) -> dict[float, int]:
    """{width_um: number of 2.72-tall kit cells} - informational."""
    return load_kit(path).width_histogram()


# --------------------------------------------------------------------------
# comparison
# --------------------------------------------------------------------------

def _classify(ours: dict[str, db.Region], kit: dict[str, db.Region]) -> tuple[str, dict]:
    """-> ('equal' | 'empty' | 'different', per-layer xor area in dbu^2)."""
    per_layer = {}
    all_equal = True
    shared_nonempty = False
    all_empty = True
    for n in LAYERS:
        a, b = ours[n], kit[n]
        x = a ^ b
        area = x.area()
        per_layer[n] = area
        if not x.is_empty():
            all_equal = False
        if not a.is_empty() and not b.is_empty():
            shared_nonempty = True
        if not a.is_empty() or not b.is_empty():
            all_empty = False
    if all_equal and all_empty:
        return "empty", per_layer
    if all_equal and shared_nonempty:
        return "equal", per_layer
    return "different", per_layer


def _window_search(res: XorResult, kit: _Kit, half_variants, W: int, row_h: int) -> None:
    site = round(SITE_W_UM / kit.dbu)
    groups = kit.narrower_by_width(W)
    res.kit_cells_narrower = sum(len(v[0]) for v in groups.values())
    if not groups:
        res.notes.append(f"no kit cell narrower than {res.width_um} um: 0 window comparisons")
        return
    odd = [kw for kw in groups if kw % site]
    if odd:
        res.warnings.append(f"kit widths not a multiple of the site skipped in window search: {odd}")
    ncuts = W // site
    cuts = [k * site for k in range(ncuts + 1)]
    dbu2 = kit.dbu * kit.dbu
    layer_names = list(LAYERS)
    n_rail_only = 0
    for vname, regs, _ in half_variants:
        # cumulative per-layer area A[k] of the variant left of x = k*site
        cum = np.zeros((ncuts + 1, len(layer_names)), dtype=np.int64)
        for j, n in enumerate(layer_names):
            r = regs[n]
            if r.is_empty():
                continue
            for k in range(1, ncuts + 1):
                cum[k, j] = (r & db.Region(db.Box(0, 0, cuts[k], row_h))).area()
        for kw, (names, kareas) in groups.items():
            if kw % site:
                continue
            nsite = kw // site
            noff = ncuts - nsite + 1
            if noff <= 0:
                continue
            warea = cum[nsite:nsite + noff] - cum[0:noff]               # noff x 4
            res.comparisons += noff * len(names)
            res.window_comparisons += noff * len(names)
            ok = np.all(np.abs(warea[:, None, :] - kareas[None, :, :]) <= WINDOW_AREA_TOL, axis=2)
            for oi, ki in zip(*np.nonzero(ok)):
                x0 = int(oi) * site
                kn = names[int(ki)]
                win = {}
                for n in layer_names:
                    c = (regs[n] & db.Region(db.Box(x0, 0, x0 + kw, row_h))).moved(-x0, 0)
                    c.merge()
                    win[n] = c
                res.window_xor_checks += 1
                verdict, per_layer = _classify(win, kit.regions(kn))
                x_in_cell = x0 if not vname.endswith("FN") else W - x0 - kw
                rec = {"variant": vname, "kit_cell": kn, "offset_um": round(x0 * kit.dbu, 4),
                       "x_in_cell_um": round(x_in_cell * kit.dbu, 4)}
                if verdict == "equal" and kit.is_rail_only(kn):
                    verdict = "rail_only"
                    n_rail_only += 1
                    if len(res.rail_only_window_matches) < 50:
                        res.rail_only_window_matches.append(rec)
                else:
                    res.details.append({**rec, "verdict": verdict, "window": True,
                                        "xor_area_um2": {n: round(a * dbu2, 6)
                                                         for n, a in per_layer.items()}})
                if verdict == "equal":
                    res.matches.append(rec)
                    if kn not in res.equal_to:
                        res.equal_to.append(kn)
                elif verdict == "empty":
                    res.trivially_equal_empty.append(f"{kn} ({vname} @ {rec['offset_um']})")
    res.notes.append(f"window search: {res.window_comparisons} window comparisons against "
                     f"{res.kit_cells_narrower} narrower kit cells, {res.window_xor_checks} passed the "
                     "area prefilter and were XORed")
    if n_rail_only:
        res.notes.append(f"{n_rail_only} window(s) equal to rail-only kit cells (fill/tap, no diff/poly): "
                         "recorded in rail_only_window_matches (first 50), not flagged")


def check_not_kit_copy(gds: Path, top: str, report_json: Path | None = None,
                       kit_gds: Path | None = None) -> XorResult:
    t0 = time.perf_counter()
    kit = load_kit(kit_gds)

    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell named {top!r}")
    pb = ly.find_layer(*PR_BOUNDARY)
    bbox = db.Box() if pb is None else cell.bbox_per_layer(pb)
    if bbox.empty():
        raise ValueError(f"{gds}:{top}: no prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}")

    res = XorResult(gds=str(gds), top=top,
                    width_um=round(bbox.width() * ly.dbu, 4),
                    height_um=round(bbox.height() * ly.dbu, 4))

    # our regions, converted to kit dbu, boundary lower-left at (0,0)
    mag = ly.dbu / kit.dbu
    to_kit = db.ICplxTrans(mag, 0, False, db.Vector())
    box = to_kit * bbox.moved(-bbox.left, -bbox.bottom)
    if bbox.left != 0 or bbox.bottom != 0:
        res.warnings.append(f"prBoundary lower-left is {bbox.p1 * ly.dbu}, expected (0,0); aligned anyway")
    W, H = box.width(), box.height()
    row_h = round(ROW_H_UM / kit.dbu)
    if H != round(CELL_H_UM / kit.dbu):
        res.warnings.append(f"height {res.height_um} um is not {CELL_H_UM} um")
    if W % round(SITE_W_UM / kit.dbu) != 0:
        res.warnings.append(f"width {res.width_um} um is not a multiple of {SITE_W_UM} um")

    ours: dict[str, db.Region] = {}
    for n, ld in LAYERS.items():
        li = ly.find_layer(*ld)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        r = r.moved(-bbox.left, -bbox.bottom).transformed(to_kit)
        ours[n] = r

    def clip(box_: db.Box, trans: db.Trans | None = None) -> dict[str, db.Region]:
        out = {}
        for n, r in ours.items():
            c = r & db.Region(box_)
            if trans is not None:
                c = c.transformed(trans)
            c.merge()
            out[n] = c
        return out

    variants: list[tuple[str, dict[str, db.Region], list[str]]] = []

    # (a) whole cell vs kit cells of the same width and height
    whole_kit = kit.cells_of_size(res.width_um, res.height_um)
    res.kit_cells_same_width_and_height = len(whole_kit)
    if not whole_kit:
        res.notes.append(f"kit has no {res.width_um}x{res.height_um} um cell: whole-cell comparison skipped "
                         "(0 comparisons from (a))")
    variants.append(("whole", clip(db.Box(0, 0, W, H)), whole_kit))

    # (b) single-row halves vs kit cells of the same width (row height)
    half_kit = kit.cells_of_size(res.width_um, ROW_H_UM)
    res.kit_cells_same_width = len(half_kit)
    if H >= 2 * row_h:
        fn = db.Trans(db.Trans.M90, db.Vector(W, 0))            # x -> W - x
        bottom = clip(db.Box(0, 0, W, row_h))
        top_ = clip(db.Box(0, row_h, W, 2 * row_h),
                    db.Trans(db.Trans.M0, db.Vector(0, 2 * row_h)))  # y -> 5.44 - y
        variants += [
            ("bottom:N", bottom, half_kit),
            ("bottom:FN", {n: r.transformed(fn) for n, r in bottom.items()}, half_kit),
            ("top:MX->N", top_, half_kit),
            ("top:MX->FN", {n: r.transformed(fn) for n, r in top_.items()}, half_kit),
        ]
    else:
        res.warnings.append("cell is not double height: half-cell comparison skipped")
    if not half_kit:
        res.notes.append(f"kit has no {ROW_H_UM} um tall cell of width {res.width_um} um: "
                         "0 comparisons from (b)")

    dbu2 = kit.dbu * kit.dbu
    for vname, regs, kit_names in variants:
        for kn in kit_names:
            verdict, per_layer = _classify(regs, kit.regions(kn))
            res.comparisons += 1
            res.details.append({"variant": vname, "kit_cell": kn, "verdict": verdict,
                                "xor_area_um2": {n: round(a * dbu2, 6) for n, a in per_layer.items()}})
            if verdict == "equal":
                res.matches.append({"variant": vname, "kit_cell": kn})
                if kn not in res.equal_to:
                    res.equal_to.append(kn)
            elif verdict == "empty":
                res.trivially_equal_empty.append(f"{kn} ({vname})")
    # (c) sliding windows over the half variants vs narrower kit cells
    if H >= 2 * row_h:
        _window_search(res, kit, variants[1:], W, row_h)

    if res.trivially_equal_empty:
        res.notes.append("trivially equal (empty): all four layers empty on both sides for "
                         f"{len(res.trivially_equal_empty)} comparison(s); not flagged as copies")
    if res.comparisons == 0:
        res.notes.append("comparisons == 0: nothing was compared - callers must treat this as a failure")

    res.runtime_s = round(time.perf_counter() - t0, 4)
    if report_json is not None:
        report_json = Path(report_json)
        report_json.parent.mkdir(parents=True, exist_ok=True)
        report_json.write_text(json.dumps(res.to_dict(), indent=2) + "\n")
    return res


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="Check that a cell is not a copy of a sky130_fd_sc_hd cell")
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("--json", type=Path, default=None)
    a = ap.parse_args(argv)
    r = check_not_kit_copy(a.gds, a.top, a.json)
    print(f"{a.top}: comparisons={r.comparisons} equal_to={r.equal_to} "
          f"passed={r.passed} runtime={r.runtime_s}s")
    for n in r.notes + r.warnings:
        print("  " + n)
    return 0 if r.passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
