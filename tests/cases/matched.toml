# Parameter sets of the matched arrays of any device set, each built by make as its own cell
# (matched_NAME). counts lists the units of M1, M2 and on (2 to 4 devices, 1 to 16 units each); each
# device has its own drain Dk and gate Gk, the sources share port S. order common_centroid allows at most
# one odd count in one row and only even counts in two; order interdigitated takes two devices of equal
# counts. W and L in um (3 to 10 each, on the 5 nm grid).

# the smallest legal common centroid
[[matched]]
name = "cc_n_smallest"
kind = "nmos"
w = 3.0
l = 3.0
counts = [1, 2]
order = "common_centroid"
rows = 1

# large PMOS units, three devices in two rows
[[matched]]
name = "cc_p_large"
kind = "pmos"
w = 10.0
l = 10.0
counts = [4, 4, 8]
order = "common_centroid"
rows = 2

# W and L off the 0.5 um pitch, one odd count
[[matched]]
name = "cc_n_offgrid"
kind = "nmos"
w = 8.125
l = 6.665
counts = [3, 2, 2]
order = "common_centroid"
rows = 1

# four PMOS devices in two rows
[[matched]]
name = "cc_p_four"
kind = "pmos"
w = 5.0
l = 5.0
counts = [2, 2, 2, 2]
order = "common_centroid"
rows = 2

# 1:4 in one row
[[matched]]
name = "cc_n_ratio"
kind = "nmos"
w = 3.0
l = 10.0
counts = [1, 4]
order = "common_centroid"
rows = 1

# the smallest interdigitated pair (AB)
[[matched]]
name = "id_n_smallest"
kind = "nmos"
w = 3.0
l = 3.0
counts = [1, 1]
order = "interdigitated"
rows = 1

# large PMOS units in two rows
[[matched]]
name = "id_p_large"
kind = "pmos"
w = 10.0
l = 10.0
counts = [8, 8]
order = "interdigitated"
rows = 2

# W and L off the 0.5 um pitch, odd counts
[[matched]]
name = "id_n_offgrid"
kind = "nmos"
w = 4.445
l = 3.335
counts = [3, 3]
order = "interdigitated"
rows = 1

# PMOS, odd counts in two rows
[[matched]]
name = "id_p_rows"
kind = "pmos"
w = 6.0
l = 6.0
counts = [5, 5]
order = "interdigitated"
rows = 2

# NMOS in one long row
[[matched]]
name = "id_n_long"
kind = "nmos"
w = 10.0
l = 5.0
counts = [6, 6]
order = "interdigitated"
rows = 1
