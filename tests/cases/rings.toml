# Parameter sets of the guard rings, each built by make as its own cell (guard_ring_NAME) and signed off
# in signoff/primitives.toml. kind p draws a p+ ring on VSS around an NMOS, kind n an n+ ring in an n-well
# on VDD around a PMOS. The guarded device M1 has its drain, gate and source on ports D, G and S.
# W and L in um (3 to 10 each, on the 5 nm grid); units from 1 to 8, in one row.

# the smallest legal set
[[ring]]
name = "p_smallest"
kind = "p"
w = 3.0
l = 3.0
units = 1

# the largest legal set
[[ring]]
name = "p_largest"
kind = "p"
w = 10.0
l = 10.0
units = 8

# W and L off the 0.5 um pitch, odd unit count
[[ring]]
name = "p_offgrid"
kind = "p"
w = 7.335
l = 4.125
units = 3

# wide and short units
[[ring]]
name = "p_wide_short"
kind = "p"
w = 10.0
l = 3.0
units = 2

# narrow and long units, odd unit count
[[ring]]
name = "p_narrow_long"
kind = "p"
w = 3.0
l = 10.0
units = 7

# a middle set off the pitch
[[ring]]
name = "p_middle"
kind = "p"
w = 9.55
l = 6.45
units = 5

# the smallest legal set
[[ring]]
name = "n_smallest"
kind = "n"
w = 3.0
l = 3.0
units = 1

# the largest legal set
[[ring]]
name = "n_largest"
kind = "n"
w = 10.0
l = 10.0
units = 8

# W and L off the 0.5 um pitch, odd unit count
[[ring]]
name = "n_offgrid"
kind = "n"
w = 7.335
l = 4.125
units = 3

# wide and short units
[[ring]]
name = "n_wide_short"
kind = "n"
w = 10.0
l = 3.0
units = 2

# narrow and long units, odd unit count
[[ring]]
name = "n_narrow_long"
kind = "n"
w = 3.0
l = 10.0
units = 7

# a middle set off the pitch
[[ring]]
name = "n_middle"
kind = "n"
w = 9.55
l = 6.45
units = 5
