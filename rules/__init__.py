"""sky130A DRC rule values for crtail (see rules/sky130A.csv)."""
from .rules import GRID, R, Rule, load_rules, on_grid, snap, snap_down, snap_up

__all__ = ["GRID", "R", "Rule", "load_rules", "on_grid", "snap", "snap_down", "snap_up"]
