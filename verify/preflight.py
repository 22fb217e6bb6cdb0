"""Check the machine before a run: tools on PATH, the sky130A kit under $PDK_ROOT and the
OpenROAD platform the block reads ($FLOW_HOME/platforms/sky130hd).

Prints one clear line per problem (what is missing, how to fix it) and exits 2.
"""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

TOOLS = {
    "magic": "Magic VLSI (apt-get install magic, or the EDA image's /usr/local/bin)",
    "netgen": "netgen LVS (apt-get install netgen-lvs)",
    "klayout": "KLayout (the kit's DRC deck runs in the klayout binary)",
    "ngspice": "ngspice 45 (apt-get install ngspice)",
    "iverilog": "Icarus Verilog (apt-get install iverilog): runs the cells' Verilog models",
    "vvp": "Icarus Verilog's runtime (comes with iverilog)",
    "openroad": "OpenROAD (places, routes and extracts the block; reads the LEF in the tests)",
    "sta": "OpenSTA (times the Liberty files, the slice macro and the block)",
    "yosys": "Yosys (maps the study's kit trees)",
}
FLOW_HOME_DEFAULT = "/opt/orfs/flow"
PLATFORM_FILES = ("rcx_patterns.rules", "sky130hd.lyt", "make_tracks.tcl")
KIT_FILES = (
    "libs.tech/magic/sky130A.magicrc",
    "libs.tech/netgen/sky130A_setup.tcl",
    "libs.tech/klayout/drc/sky130A_mr.drc",
    "libs.tech/combined/sky130.lib.spice",
    "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
)


def problems(tools: tuple[str, ...] = tuple(TOOLS)) -> list[str]:
    out = []
    for t in tools:
        if shutil.which(t) is None:
            out.append(f"missing tool: {t} is not on PATH — install {TOOLS[t]} or add it to PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        out.append("PDK_ROOT is not set — export PDK_ROOT=<folder holding sky130A> (e.g. /opt/pdk)")
        return out
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        out.append(f"PDK_ROOT={root} holds no sky130A — point PDK_ROOT at the folder that contains sky130A")
        return out
    for f in KIT_FILES:
        if not (kit / f).exists():
            out.append(f"sky130A kit incomplete: {kit / f} is missing — reinstall the kit or fix PDK_ROOT")
    plat = Path(os.environ.get("FLOW_HOME", FLOW_HOME_DEFAULT)) / "platforms" / "sky130hd"
    if not plat.is_dir():
        out.append(f"OpenROAD platform missing: no {plat} — set FLOW_HOME to the OpenROAD-flow-scripts "
                   f"flow folder holding platforms/sky130hd")
        return out
    for f in PLATFORM_FILES:
        if not (plat / f).exists():
            out.append(f"OpenROAD platform incomplete: {plat / f} is missing — set FLOW_HOME to the "
                       f"OpenROAD-flow-scripts flow folder holding platforms/sky130hd")
    return out


def main() -> int:
    p = problems()
    for line in p:
        print(f"error: {line}", file=sys.stderr)
    return 2 if p else 0


if __name__ == "__main__":
    sys.exit(main())
