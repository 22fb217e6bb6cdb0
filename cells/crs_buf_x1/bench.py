"""crs_buf_x1 function for the benches: Y = A (differential)."""
INPUTS = [("A", "A_N")]
OUTPUTS = [("Y", "Y_N")]


def function(a: int) -> tuple[int]:
    return (a,)
BENCHES = ("delay", "mc")  # extracted benches run by the sign-off
