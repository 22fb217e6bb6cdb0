"""The library's own bias in a bench: the Magic-extracted crs_bias, one ideal I_REF, loaded as in a block.

A crtail block biases every MCML cell from crs_bias: an external reference current
I_REF (sizer/cells.csv, crs_bias iss_a) into its VBN pin; VBN and VBP run on met2
tracks to GATES_PER_BIAS gates (the number crs_bias is stated for). A bench that
biases the cell under test any other way proves nothing about the library, so every
extracted bench that decides pass/fail or writes a view takes its bias from here:

  - Xbias: the extracted crs_bias, on a supply source of its own (VBIAS), fed by
    Iref from that same supply node, so i(VBIAS) is the bias cell's power including I_REF;
  - the rest of the block on VBN/VBP: (GATES_PER_BIAS - dut_gates) crs_buf_x1 gates as
    ONE extracted crs_buf_x1 whose VBN/VBP pins hang on copies of the tracks (E sources)
    and whose pin currents are multiplied back onto the tracks (F sources, gain = gates),
    i.e. the exact DC and dynamic load of that many idle gates at the cost of one;
    the load gate has its own supply (VLOAD) and fixed inputs (A high);
  - VPWR / VGND: ideal sources; the cell under test gets its own supply source
    (dut_line's vpwr) so its current is measured alone.

No other ideal element touches VBN or VBP.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from sizer import table
from spice import kit_lib, subckt_ports

BIAS_CELL = "crs_bias"
LOAD_CELL = "crs_buf_x1"
GATES_PER_BIAS = 32          # crs_bias is stated for 32 crs_buf_x1-sized tails (its datasheet)
INPUT_LOW_DROP_V = 0.2       # MCML low input level: VDD - this (the library's nominal swing)
ALIASES = {"VSUBS": "VGND", "VNB": "VGND", "VPB": "VPWR"}  # ports Magic may add
GLOBAL_NETS = ("VBN", "VBP", "VGND")
TEMP_C = 25               # every bench and the Liberty (tt_025C / ss_025C) at 25 C, not ngspice's 27 C
LOOP_R_OHM = 1e3           # series resistance of the load copy's pins (see lines())


@dataclass(frozen=True)
class LibraryBias:
    """Extracted netlists of the bias cell and of the load gate (verify.library makes them)."""

    bias_netlist: Path
    load_netlist: Path
    gates: int = GATES_PER_BIAS

    @property
    def i_ref_a(self) -> float:
        return table.cell(BIAS_CELL).iss_a

    def includes(self) -> list[str]:
        return [f".include {Path(self.bias_netlist).resolve()}", f".include {Path(self.load_netlist).resolve()}"]

    def lines(self, vdd: float, *, dut_gates: int = 1, i_ref_a: float | None = None) -> list[str]:
        """Supplies, the bias cell, I_REF and the block's load; include `includes()` once in the deck.

        dut_gates: how many of the GATES_PER_BIAS tails the benched cells stand for (the load is the rest).
        Vectors for a deck: i(VBIAS) (bias cell + I_REF), i(VLOAD) (the load gate, one copy), v(VBN), v(VBP)."""
        iref = self.i_ref_a if i_ref_a is None else i_ref_a
        nload = self.gates - dut_gates
        if nload < 0:
            raise ValueError(f"{dut_gates} gates under test exceed the {self.gates} that one {BIAS_CELL} serves")
        L = [f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0",
             f"VBIAS VPWR_BIAS 0 {vdd}",
             f"Iref VPWR_BIAS VBN {iref:g}",
             instance_line(self.bias_netlist, BIAS_CELL, "Xbias", vpwr="VPWR_BIAS")]
        if nload:
            L += block_load_lines(self.load_netlist, vdd, nload)
        return L

    def alter_vdd(self, vdd: float) -> list[str]:
        """ngspice .control lines that move every supply of lines() to vdd (supply sweeps)."""
        L = [f"alter VPWR dc = {vdd:.6g}", f"alter VBIAS dc = {vdd:.6g}"]
        if self.gates > 1:
            L += [f"alter VLOAD dc = {vdd:.6g}", f"alter VLA dc = {vdd:.6g}",
                  f"alter VLAN dc = {max(0.0, vdd - INPUT_LOW_DROP_V):.6g}"]
        return L


def block_load_lines(load_netlist: Path, vdd: float, gates: float, load_cell: str = LOAD_CELL) -> list[str]:
    """`gates` idle crs_buf_x1 gates on VBN/VBP as ONE extracted copy: its bias pins hang on copies
    of the tracks (E sources) and F sources draw `gates` times its pin currents from the tracks.

    The copy's pins sit behind LOOP_R_OHM: it breaks the ideal E->F loop, on which ngspice's
    step control fails at fast edges (a WDDL transient aborted with "timestep too small" on
    vlbp#branch); the pins draw at most nA (gate leakage, C dV/dt), so the drop is microvolts.
    Vectors: i(VLOAD) (the copy's supply, one gate)."""
    return [f"VLOAD VPWR_LOAD 0 {vdd}", f"VLA LOAD_A 0 {vdd}", f"VLAN LOAD_AN 0 {vdd - INPUT_LOW_DROP_V:.6g}",
            "ELBN LBN_E 0 VBN 0 1", f"RLBN LBN_E LBN_R {LOOP_R_OHM:g}", "VLBN LBN_R LBN 0",
            f"FLBN VBN 0 VLBN {gates:.6g}",
            "ELBP LBP_E 0 VBP 0 1", f"RLBP LBP_E LBP_R {LOOP_R_OHM:g}", "VLBP LBP_R LBP 0",
            f"FLBP VBP 0 VLBP {gates:.6g}",
            instance_line(load_netlist, load_cell, "Xload", vpwr="VPWR_LOAD",
                          rename={"A": "LOAD_A", "A_N": "LOAD_AN", "Y": "LOAD_Y", "Y_N": "LOAD_YN",
                                  "VBN": "LBN", "VBP": "LBP"})]


def instance_line(netlist: Path, cell: str, inst: str, *, vpwr: str = "VPWR", prefix: str = "",
                  rename: dict[str, str] | None = None) -> str:
    """An X line for `cell` of `netlist`, connected by port name (CDL and Magic orders both work).

    VPWR goes to `vpwr`, VBN/VBP/VGND to the global nets, every other port to prefix + name
    (or rename[name])."""
    rename = rename or {}
    nodes = []
    for p in subckt_ports(netlist, cell):
        q = ALIASES.get(p, p)
        if q in rename:
            nodes.append(rename[q])
        elif q == "VPWR":
            nodes.append(vpwr)
        elif q in GLOBAL_NETS:
            nodes.append(q)
        else:
            nodes.append(prefix + q)
    return f"{inst} {' '.join(nodes)} {cell}"


def deck_head(title: str, corner: str, netlists: list[Path], bias: LibraryBias) -> list[str]:
    """Title, the kit's corner, the bias/load includes and the DUT netlists (each once)."""
    inc = [str(Path(n).resolve()) for n in netlists]
    own = {str(Path(bias.bias_netlist).resolve()), str(Path(bias.load_netlist).resolve())}
    L = [f"* {title}", f".lib {kit_lib()} {corner}", f".temp {TEMP_C:g}"] + bias.includes()
    L += [f".include {n}" for n in dict.fromkeys(inc) if n not in own]
    return L
