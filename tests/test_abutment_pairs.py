"""Every crtail cell abuts every other one: side by side in every orientation
(N/FN/S/FS, one pair per pair of edge classes: verify.harness.edge_classes), stacked in rows
that share a VGND rail (A below B, each in N and S), and between rows of hd cells above and
below; Magic drc(full) and the kit's KLayout deck on each array, zero errors.

Stacked cells used to fail here (lvtn.1a, nsdm.2: implants that reached a cell's top edge over
part of its width made corner slivers against a different cell); every cell now draws hd-style
nsdm and lvtn bands across both VGND edges (layout.template.edge_bands)."""
from __future__ import annotations

from pathlib import Path

import pytest

import cells
from layout.gds import write_gds
from verify import klayout_drc, magic_drc
from verify.harness import build_side_pairs, build_stacked_pairs, edge_classes

ARRAYS = {"side": build_side_pairs, "stacked": build_stacked_pairs}


@pytest.fixture(scope="module")
def cell_gds(tmp_path_factory) -> dict[str, Path]:
    d = tmp_path_factory.mktemp("cells")
    return {c: write_gds(cells.builder(c), d / f"{c}.gds") for c in cells.names()}


def test_edge_classes_cover_every_cell_and_orientation(cell_gds):
    cls = edge_classes(cell_gds)
    for side in ("R", "L"):
        members = sorted(m for ms in cls[side].values() for m in ms)
        assert members == sorted((c, o) for c in cell_gds for o in ("N", "FN", "S", "FS"))
    # the MCML cells share their ends: far fewer classes than cells x orientations
    assert len(cls["R"]) < 2 * len(cell_gds)


@pytest.mark.parametrize("tool", ["magic", "klayout"])
@pytest.mark.parametrize("kind", sorted(ARRAYS))
def test_every_pair_abuts(cell_gds, tmp_path, kind, tool):
    gds, info = ARRAYS[kind](cell_gds, tmp_path)
    assert info.get("pairs_drawn", info.get("drawn", 0)) > 0
    run = magic_drc if tool == "magic" else klayout_drc
    r = run(gds, gds.stem, tmp_path / tool)
    assert r.count == 0, (info, r.errors, r.report_path)
