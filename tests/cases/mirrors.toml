# Parameter sets of the current mirrors, each built by make as its own cell (mirror_NAME) and signed off
# in signoff/primitives.toml. type is simple, cascode or wide_swing; kind nmos (on VSS) or pmos (on VDD).
# W and L in um (3 to 10 each, on the 5 nm grid); units of the input (M1, M3) and output (M2, M4)
# from 1 to 16 in common-centroid order: in one row at most one count may be odd, in two rows every
# count is even. The wide-swing mirror's bias diode M5 has its own W, L and units. iin_ua is the input
# current of the bench (python3 -m inulay.mirrors), and the wide-swing bias diode takes the same.
#
# The bench holds OUT at VDD/2 = 1.65 V. Its rows in signoff/primitives.toml have limits that follow from
# these parameters alone (inulay.mirrors.limits), with E = 2 V per um of L as the least Early voltage,
# Iout = iin_ua x units_out / units_in, and a cascode gain of at least 10:
#   ratio error, %         simple: 100 x 1.65 V / (E x L); cascode and wide-swing: that over 10
#   least output resistance simple: E x L / Iout; cascode and wide-swing: 10 times that
#   greatest compliance, V  simple: 1.65 V - 1% of E x L (the 1% band of the load line);
#                           cascode: 1.0 V of gate-source and 0.3 V of saturation voltage, 1.3 V;
#                           wide-swing: 1.0 V
# Two more rows hold the output resistance and its 0.707 frequency within 0.6 to 1.6 times the hand
# model, so a factor of 2 either way fails.

# the smallest legal set: one odd count in one row
[[mirror]]
name = "simple_n_smallest"
type = "simple"
kind = "nmos"
w = 3.0
l = 3.0
units_in = 1
units_out = 2
rows = 1
iin_ua = 1.0

# the largest units and counts
[[mirror]]
name = "simple_p_largest"
type = "simple"
kind = "pmos"
w = 10.0
l = 10.0
units_in = 16
units_out = 16
rows = 2
iin_ua = 1.0

# W and L off the 0.5 um pitch, odd input count
[[mirror]]
name = "simple_n_offgrid"
type = "simple"
kind = "nmos"
w = 7.335
l = 4.125
units_in = 3
units_out = 6
rows = 1
iin_ua = 1.0

# PMOS, odd input count
[[mirror]]
name = "simple_p_odd"
type = "simple"
kind = "pmos"
w = 5.0
l = 5.0
units_in = 1
units_out = 4
rows = 1
iin_ua = 1.0

# PMOS 1:3 in two rows
[[mirror]]
name = "simple_p_ratio"
type = "simple"
kind = "pmos"
w = 3.5
l = 6.25
units_in = 2
units_out = 6
rows = 2
iin_ua = 1.0

# the smallest legal set
[[mirror]]
name = "cascode_n_smallest"
type = "cascode"
kind = "nmos"
w = 3.0
l = 3.0
cascode_w = 3.0
cascode_l = 3.0
units_in = 1
units_out = 2
rows = 1
iin_ua = 1.0

# large PMOS units in two rows
[[mirror]]
name = "cascode_p_large"
type = "cascode"
kind = "pmos"
w = 10.0
l = 10.0
cascode_w = 10.0
cascode_l = 5.0
units_in = 4
units_out = 4
rows = 2
iin_ua = 1.0

# W and L off the 0.5 um pitch, odd input count
[[mirror]]
name = "cascode_n_offgrid"
type = "cascode"
kind = "nmos"
w = 6.105
l = 8.335
cascode_w = 4.995
cascode_l = 3.005
units_in = 3
units_out = 2
rows = 1
iin_ua = 1.0

# PMOS, odd input count
[[mirror]]
name = "cascode_p_odd"
type = "cascode"
kind = "pmos"
w = 4.0
l = 4.0
cascode_w = 3.0
cascode_l = 3.0
units_in = 5
units_out = 2
rows = 1
iin_ua = 1.0

# NMOS 1:4 in two rows
[[mirror]]
name = "cascode_n_ratio"
type = "cascode"
kind = "nmos"
w = 10.0
l = 10.0
cascode_w = 10.0
cascode_l = 3.0
units_in = 2
units_out = 8
rows = 2
iin_ua = 1.0

# the smallest legal set, bias diode at 3/10 um
[[mirror]]
name = "wide_n_smallest"
type = "wide_swing"
kind = "nmos"
w = 3.0
l = 3.0
cascode_w = 3.0
cascode_l = 3.0
bias_w = 3.0
bias_l = 10.0
bias_units = 1
units_in = 1
units_out = 2
rows = 1
iin_ua = 1.0

# large PMOS units, bias diode at 0.3 of the cascodes' W/L (a quarter would need W below 3 um)
[[mirror]]
name = "wide_p_large"
type = "wide_swing"
kind = "pmos"
w = 10.0
l = 10.0
cascode_w = 10.0
cascode_l = 10.0
bias_w = 3.0
bias_l = 10.0
bias_units = 1
units_in = 4
units_out = 4
rows = 2
iin_ua = 1.0

# W and L off the 0.5 um pitch, odd input count
[[mirror]]
name = "wide_n_offgrid"
type = "wide_swing"
kind = "nmos"
w = 9.345
l = 3.335
cascode_w = 9.345
cascode_l = 3.335
bias_w = 3.085
bias_l = 4.405
bias_units = 1
units_in = 3
units_out = 2
rows = 1
iin_ua = 1.0

# PMOS, odd input count
[[mirror]]
name = "wide_p_odd"
type = "wide_swing"
kind = "pmos"
w = 10.0
l = 4.0
cascode_w = 10.0
cascode_l = 4.0
bias_w = 3.0
bias_l = 4.8
bias_units = 1
units_in = 3
units_out = 6
rows = 1
iin_ua = 1.0

# NMOS 1:2 in two rows, two bias units
[[mirror]]
name = "wide_n_ratio"
type = "wide_swing"
kind = "nmos"
w = 10.0
l = 5.0
cascode_w = 10.0
cascode_l = 5.0
bias_w = 3.0
bias_l = 6.0
bias_units = 2
units_in = 2
units_out = 4
rows = 2
iin_ua = 1.0
