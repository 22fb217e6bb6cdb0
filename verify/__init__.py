"""Sign-off tool wrappers (Magic DRC/extraction, netgen LVS, KLayout DRC) for one GDS file.

Every function runs its tool in a given work dir (created if needed), with no wall-clock limit,
returns a dataclass and writes a short JSON report there. A missing tool on PATH, a missing
$PDK_ROOT/sky130A, a failed run or unusable tool output raises ToolError (one-line message).

    from verify import magic_drc, magic_extract, lvs, klayout_drc
    drc = magic_drc(gds, "top", wd / "magic_drc")          # DrcResult(count, errors, ...)
    kdrc = klayout_drc(gds, "top", wd / "klayout_drc")     # DrcResult
    net = magic_extract(gds, "top", wd / "ext", "lvs")     # Path to top_lvs.spice
    res = lvs(net, "top", sch, "top", wd / "lvs")          # LvsResult; res.passed
"""

from ._common import DrcResult, LvsResult, ToolError, pdk_dir, run_tool
from .klayout_drc import klayout_drc, parse_lyrdb
from .magic import magic_drc, magic_extract, subckt_ports
from .netgen import lvs, parse_netgen_report

__all__ = [
    "DrcResult",
    "LvsResult",
    "ToolError",
    "pdk_dir",
    "run_tool",
    "magic_drc",
    "magic_extract",
    "subckt_ports",
    "lvs",
    "parse_netgen_report",
    "klayout_drc",
    "parse_lyrdb",
]
