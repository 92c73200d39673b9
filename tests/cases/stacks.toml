# Parameter sets of the long-L stack, each built by make as its own cell (stack_NAME): units of W/unit_l in
# series from port D to port S with one gate G, placed in order row by row. units from 2 to 128, rows a
# divisor of units and at most units / 2. W and unit_l in um (3 to 10 each, on the 5 nm grid).

# the smallest legal set
[[stack]]
name = "n_smallest"
kind = "nmos"
w = 3.0
unit_l = 3.0
units = 2
rows = 1

# large PMOS units in two rows
[[stack]]
name = "p_large"
kind = "pmos"
w = 10.0
unit_l = 10.0
units = 16
rows = 2

# W and L off the 0.5 um pitch, odd unit count
[[stack]]
name = "n_offgrid"
kind = "nmos"
w = 3.335
unit_l = 9.995
units = 7
rows = 1

# PMOS, odd count in three rows
[[stack]]
name = "p_odd"
kind = "pmos"
w = 5.0
unit_l = 7.5
units = 9
rows = 3

# the narrowest NMOS unit whose four rows need p+ tie rows (LU.b); at 7.5 um they need none
[[stack]]
name = "n_tie_edge"
kind = "nmos"
w = 7.505
unit_l = 3.0
units = 8
rows = 4

# the bias cell's M15: 100 units of 3/10 um
[[stack]]
name = "n_m15"
kind = "nmos"
w = 3.0
unit_l = 10.0
units = 100
rows = 10
