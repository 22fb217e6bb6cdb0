"""The slice as a reader wants to see it: the floorplan (every placed cell, coloured by kind, each
row named by its tree node) with the routed met3/met4 wiring and the pins drawn over it.

A full-layout render of a 400 um macro is a wall of labels and boundary layers; this picture
shows what the tiler decided (where each tree, buffer, c2d and bias cell sits, how the nets run).
Drawn with matplotlib (Agg) from the floorplan and the GDS's top-cell wiring, no display needed.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from layout.layers import LAYERS
from layout.template import CELL_H
from tiler.layout import TAP, Floorplan
from tiler.netlist import BIAS, BUF, C2D, MUX
from tiler.views import boxes_of, read_gds

KIND_COLOUR = {MUX: "#4c78a8", BUF: "#f58518", C2D: "#54a24b", BIAS: "#e45756", TAP: "#bab0ac"}
FILL_COLOUR = "#eeeeee"     # crs_fill_1/2 (and anything not named above)
WIRE_COLOUR = {"met3": "#7f3c8d", "met4": "#11a579"}


def top_shapes(ly: db.Layout, cell: db.Cell, layer: str) -> list[tuple[float, float, float, float]]:
    """Rectangles (um) of the top cell's own shapes on `layer` (the wiring, straps and pins; no leaf cell)."""
    li = ly.find_layer(*LAYERS[layer])
    if li is None:
        return []
    return [(b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu)
            for b in boxes_of(db.Region(cell.shapes(li)))]


def pin_labels(ly: db.Layout, cell: db.Cell) -> list[tuple[str, float, float]]:
    """(text, x, y) of the top cell's met3/met4 pin labels."""
    out = []
    for lname in ("met3.label", "met4.label", "met3.pin", "met4.pin"):
        li = ly.find_layer(*LAYERS[lname])
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                t = s.text
                out.append((t.string, t.x * ly.dbu, t.y * ly.dbu))
    return sorted(set(out))


def row_name(node) -> str:
    return "control" if node is None else f"L{node[0]}.{node[1]}"


def macro_png(gds: Path, top: str, fp: Floorplan, out: Path, title: str = "") -> Path:
    """Write the floorplan-and-wiring picture of slice `top` to `out` (PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Rectangle

    ly, cell = read_gds(gds, top)
    w, h = fp.width, fp.height
    fig, ax = plt.subplots(figsize=(16, 16 * h / w + 1.6), dpi=110)
    for row in fp.rows:
        for p in row:
            ax.add_patch(Rectangle((p.x, p.y), p.width, CELL_H,
                                   facecolor=KIND_COLOUR.get(p.cell, FILL_COLOUR), edgecolor="white", lw=0.3))
    for layer, colour in WIRE_COLOUR.items():
        for x0, y0, x1, y1 in top_shapes(ly, cell, layer):
            ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor=colour, edgecolor="none", alpha=0.55))
    for r, node in enumerate(fp.node_rows):
        ax.text(-1.0, (r + 0.5) * CELL_H, row_name(node), ha="right", va="center", fontsize=6)
    seen = set()
    for text, x, y in pin_labels(ly, cell):
        if text in seen or text in ("VPWR", "VGND"):
            continue
        seen.add(text)
        above = y > h / 2
        ax.annotate(text, (x, y), xytext=(x, h + 3 if above else -3), fontsize=6, ha="center",
                    va="bottom" if above else "top", rotation=90,
                    arrowprops=dict(arrowstyle="-", lw=0.4, color="#555555"))
    ax.set_xlim(-12, w + 2)
    ax.set_ylim(-14, h + 14)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_yticks([])
    ax.set_ylabel("rows: tree node (level.index)", fontsize=7)
    legend = [Patch(color=c, label=k) for k, c in KIND_COLOUR.items()] + [Patch(color=FILL_COLOUR, label="crs_fill_1/2")]
    legend += [Patch(color=c, alpha=0.55, label=f"{k} wiring") for k, c in WIRE_COLOUR.items()]
    ax.legend(handles=legend, loc="upper center", bbox_to_anchor=(0.5, -0.18), ncol=len(legend), fontsize=7,
              frameon=False)
    ax.set_title(title or top, fontsize=9)
    out = Path(out)
    tmp = out.with_name(out.name + ".part")
    fig.savefig(tmp, format="png", bbox_inches="tight")
    plt.close(fig)
    tmp.replace(out)
    return out
