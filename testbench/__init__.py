"""Deck pieces shared by the extracted benches of verify/ and the characterisation of views/.

Below both (they import it; it imports only sizer's tables and spice/), so a cell is
signed off and characterised on exactly the same bias: testbench.bias.
"""
