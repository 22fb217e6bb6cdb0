"""2:1 mux function for the benches: Y = S ? A : B (differential pins)."""
INPUTS = [("S", "S_N"), ("A", "A_N"), ("B", "B_N")]
OUTPUTS = [("Y", "Y_N")]


def function(s: int, a: int, b: int) -> tuple[int]:
    return (a if s else b,)
REPLICA = ["MA1", "MS1"]  # replica chain: data device, select device, then the tail
BENCHES = ("delay", "vmin", "mc")  # extracted benches run by the sign-off
