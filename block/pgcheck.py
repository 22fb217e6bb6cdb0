"""No VPWR shape overlaps a VGND shape and vice versa: run as `openroad -python -exit block/pgcheck.py ODB JSON`.

Shapes of a supply net: its special wires (pdngen's followpins, straps and via metal), and the
pin shapes of every instance terminal on the net (LEF pin geometry placed by the instance's
transform). Two shapes of VPWR and VGND on the same routing layer that overlap with positive area
are a short; so is a cell whose VGND rail pin lies under a VPWR followpin (pdngen's rails over
double-height rows it takes for single rows, which detailed_route does not report). Writes a JSON
with the count and the first overlaps; exit status 0 clean, 1 overlaps, 2 bad input.
"""
import json
import sys

import odb

NETS = ("VPWR", "VGND")


def rect_of(box):
    return (box.xMin(), box.yMin(), box.xMax(), box.yMax())


def via_shapes(sbox):
    """Metal (non-cut) rectangles of a special-wire via, in block coordinates."""
    out = []
    x, y = sbox.getViaXY()
    via = sbox.getTechVia() or sbox.getBlockVia()
    if via is None:
        return out
    for b in via.getBoxes():
        layer = b.getTechLayer()
        if layer is None or layer.getType() != "ROUTING":
            continue
        out.append((layer.getName(), (b.xMin() + x, b.yMin() + y, b.xMax() + x, b.yMax() + y)))
    return out


def place(inst, r):
    """A master rectangle (x0, y0, x1, y1) in block coordinates (the instance's orientation about its
    bounding box, then its location: DEF semantics; LEF ORIGIN 0 0 as every cell here has)."""
    m = inst.getMaster()
    w, h = m.getWidth(), m.getHeight()
    ox, oy = inst.getLocation()
    x0, y0, x1, y1 = r
    o = inst.getOrient()
    if o == "R0":
        q = (x0, y0, x1, y1)
    elif o == "MX":
        q = (x0, h - y1, x1, h - y0)
    elif o == "MY":
        q = (w - x1, y0, w - x0, y1)
    elif o == "R180":
        q = (w - x1, h - y1, w - x0, h - y0)
    else:
        raise ValueError(f"{inst.getName()}: orientation {o} not handled")
    return (q[0] + ox, q[1] + oy, q[2] + ox, q[3] + oy)


def net_shapes(block, name):
    net = block.findNet(name)
    if net is None:
        return [], []
    wires, pins = [], []
    for sw in net.getSWires():
        for sb in sw.getWires():
            if sb.isVia():
                wires += [(l, r, f"{name} via") for l, r in via_shapes(sb)]
            else:
                layer = sb.getTechLayer()
                wires.append((layer.getName(), rect_of(sb), f"{name} wire"))
    for it in net.getITerms():
        inst = it.getInst()
        if list(inst.getMaster().getOrigin()) != [0, 0]:
            raise ValueError(f"{inst.getMaster().getName()}: LEF ORIGIN not 0 0")
        for mpin in it.getMTerm().getMPins():
            for b in mpin.getGeometry():
                layer = b.getTechLayer()
                if layer is None or layer.getType() != "ROUTING":
                    continue
                pins.append((layer.getName(), place(inst, rect_of(b)),
                             f"{name} pin {inst.getName()}/{it.getMTerm().getName()} ({inst.getMaster().getName()})"))
    return wires, pins


def overlap(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def check(block):
    shapes = {n: net_shapes(block, n) for n in NETS}
    p_all = shapes["VPWR"][0] + shapes["VPWR"][1]
    g_all = shapes["VGND"][0] + shapes["VGND"][1]
    found = []
    for la, ra, wa in p_all:
        for lb, rb, wb in g_all:
            if la == lb and overlap(ra, rb):
                found.append({"layer": la, "vpwr": wa, "vgnd": wb,
                              "vpwr_rect_dbu": ra, "vgnd_rect_dbu": rb})
    counts = {n: {"wires": len(shapes[n][0]), "pins": len(shapes[n][1])} for n in NETS}
    return found, counts


def main(argv):
    if len(argv) != 3:
        print("usage: openroad -python -exit pgcheck.py BLOCK.odb OUT.json", file=sys.stderr)
        return 2
    db = odb.dbDatabase.create()
    try:
        odb.read_db(db, argv[1])
    except Exception as e:  # noqa: BLE001 - one line, then exit 2
        print(f"error: cannot read {argv[1]}: {e}", file=sys.stderr)
        return 2
    block = db.getChip().getBlock() if db.getChip() else None
    if block is None:
        print(f"error: {argv[1]} has no block", file=sys.stderr)
        return 2
    found, counts = check(block)
    if not counts["VPWR"]["pins"] or not counts["VGND"]["pins"] or not counts["VPWR"]["wires"]:
        print(f"error: no supply shapes to check in {argv[1]}: {counts}", file=sys.stderr)
        return 2
    with open(argv[2], "w") as f:
        json.dump({"pg_overlaps": len(found), "shapes": counts, "first": found[:20],
                   "dbu_per_um": block.getDbUnitsPerMicron()}, f, indent=1)
    print(f"@@PG overlaps {len(found)} (VPWR {counts['VPWR']}, VGND {counts['VGND']})")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
