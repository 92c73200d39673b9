# Parameter sets of the differential pair, each built by make as its own cell (pair_NAME). M1 and M2 have
# units each, from 1 to 16, in common-centroid order with dummies; both counts are equal, so a pair needs
# an even count in one row and in two. W and L in um (3 to 10 each, on the 5 nm grid).

# the smallest legal set (ABBA)
[[pair]]
name = "n_smallest"
kind = "nmos"
w = 3.0
l = 3.0
units = 2
rows = 1

# the largest units and counts
[[pair]]
name = "p_largest"
kind = "pmos"
w = 10.0
l = 10.0
units = 16
rows = 2

# W and L off the 0.5 um pitch
[[pair]]
name = "n_offgrid"
kind = "nmos"
w = 7.005
l = 5.555
units = 6
rows = 2

# PMOS off the pitch
[[pair]]
name = "p_middle"
kind = "pmos"
w = 4.25
l = 9.75
units = 2
rows = 1

# NMOS in two rows
[[pair]]
name = "n_two_rows"
kind = "nmos"
w = 10.0
l = 3.0
units = 4
rows = 2
