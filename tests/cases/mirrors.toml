# Parameter sets of the current mirrors, each built by make as its own cell (mirror_NAME) and signed off
# in signoff/primitives.toml. type is simple, cascode_output, cascode, wide_swing or widlar; kind nmos (on
# VSS) or pmos (on VDD).
# W and L in um (3 to 10 each, on the 5 nm grid); units of the input (M1, M3) and output (M2, M4)
# from 1 to 16 in common-centroid order: in one row at most one count may be odd, in two rows every
# count is even. The wide-swing mirror's bias diode M5 has its own W, L and units. iin_ua is the input
# current of the bench (python3 -m inulay.mirrors), and the wide-swing bias diode takes the same.
#
# The bench holds OUT at half the corner's supply (VDD/2, 1.65 V at 3.3 V). The bounds of its ratio, output
# resistance and compliance rows in signoff/primitives.toml follow from these parameters and the kit's
# models alone, before any mirror is simulated. `python3 -m inulay.cases --fit` runs one ngspice deck per
# case and corner of signoff/primitives.limits.toml with single units (m=1) of the case's W and L, each at
# its own drain current (iin_ua / units_in for M1 to M4, iin_ua / bias_units for M5), and commits what it
# fits to inulay/mirror_fits.csv:
#   Vgs and gm      a diode-connected unit swept 10% either side of its current
#   the law         gds/Id = a (Vds / 1 V)^-b, fitted to a copy whose gate follows the diode and whose
#                   drain is swept from 0.5 V to VDD/2 + 0.15 V; a point 15% off the law refuses the fit
#   the knee        the least Vds from which the copy's current stays within 1% of that law
# The cascode unit sits where the mirror puts its source (at M1's diode voltage in the cascode mirror, on
# a follower from the bias diode M5 in the wide-swing one), so its body effect is in the fit; its gmb is
# left out, which lowers the gain A = gm / gds of M4. With Iu the drain current of a unit and n the output
# units, the fits give for each corner:
#   simple      ratio error 100 (exp(rise) - 1), where rise = ln(Id(VDD/2) / Id(Vgs)) from the law;
#               output resistance 1 / (n Iu exp(rise) gds/Id at VDD/2);
#               compliance where the law has lost 1% below VDD/2, or the knee if that is higher
#   cascode     M2's drain at M1's Vgs, M4 across VDD/2 - Vd2, ro2 and ro4 from the law there;
#               output resistance ro2 (1 + A) + ro4; ratio error 100 (gds2/Id) (VDD/2 - Vgs1 - Vgs3) / (1 + A);
#               compliance Vd2 + the cascode's knee
#   wide-swing  as the cascode, with Vd2 from the follower (held at M2's knee where the bias puts it below,
#               so that a wide-swing mirror with M2 in triode fails) and IN at Vgs1
# Each bound is the worst corner's figure moved by a factor of 2 against the mirror: twice the greatest
# ratio error, half the least output resistance, and the greatest compliance with the output device's
# knee counted twice. The factor is the one that the hand-model rows resolve, and it is well above the
# fit's own spread (the law holds to 15%, and gmb only raises the output resistance). A ratio error bound
# is never below 0.01%, the simulator's reltol, under which the bench's .op resolves no error. The 1:2
# mirror that delivers 1:1.6 (20%) fails every ratio row.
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

# NMOS wide-swing mirrors biased as designed: 10/3 um cascodes against a 3/10 um bias diode keep M2's
# drain 0.08 to 0.2 V above its knee at tt, ss and ff, where the three NMOS sets above sit below it
[[mirror]]
name = "wide_n_biased"
type = "wide_swing"
kind = "nmos"
w = 5.0
l = 5.0
cascode_w = 10.0
cascode_l = 3.0
bias_w = 3.0
bias_l = 10.0
bias_units = 1
units_in = 2
units_out = 4
rows = 2
iin_ua = 2.0

[[mirror]]
name = "wide_n_strong"
type = "wide_swing"
kind = "nmos"
w = 4.0
l = 4.0
cascode_w = 10.0
cascode_l = 3.0
bias_w = 3.0
bias_l = 10.0
bias_units = 1
units_in = 3
units_out = 6
rows = 1
iin_ua = 5.0

# The lab's mirror with cascode output: M1:M2 a simple mirror, one cascode M3 on M2, its gate on BIAS. The
# bench drives BIAS from a replica of the cascode mirror's input (a unit of M1 under a unit of M3 at M1's
# unit current), so the fits and bounds are those of the cascode mirror of the same sizes.

# the smallest legal set
[[mirror]]
name = "cascode_output_n_smallest"
type = "cascode_output"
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
name = "cascode_output_p_large"
type = "cascode_output"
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
name = "cascode_output_n_offgrid"
type = "cascode_output"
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
name = "cascode_output_p_odd"
type = "cascode_output"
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
name = "cascode_output_n_ratio"
type = "cascode_output"
kind = "nmos"
w = 10.0
l = 10.0
cascode_w = 10.0
cascode_l = 3.0
units_in = 2
units_out = 8
rows = 2
iin_ua = 1.0

# The Widlar mirror: M1:M2 with R1, a kit rhigh of resistor_w by resistor_l um in each of its segments
# (straight, in series), from M2's source to the rail. R1's W runs from the kit's 0.5 um to 2 um, its
# segment L from the kit's 0.96 um to 50 um, its segments from 1 to 16. R1 sets the output current, so the
# ratio row gives way to a row of the output current. `python3 -m inulay.cases --fit` finds the operating
# point from one unit of M2 on the unit diode's gate, its drain at VDD/2 and its source swept away from
# the rail, beside R1 swept over the same voltage: Iout is where n units of M2 and R1 carry one current,
# Vs the voltage there and R = 1/gR R1's conductance there. It then fits a unit of M2 at Iout/n with its
# source at Vs, as above. With A2 = n gm2 R:
#   output current   the fitted Iout, held within 5% beyond its least and greatest over the corners
#   output resistance R + ro2 (1 + A2), gmb2 left out, at half the least over the corners
#   compliance       Vs + the drain voltage at which the law has lost (1 + A2) x 1%, or the knee if that is
#                    higher, with the knee counted twice
# The smallest set's R1 (3.4 kohm in the fits) hardly degenerates M2, so there R1 halved raises the current
# by less than the row's 5%; every other set fails its current row with R1 doubled or halved
# (tests/test_mirror_bounds.py, which keeps the smallest set as a listed miss).

# the smallest legal set
[[mirror]]
name = "widlar_n_smallest"
type = "widlar"
kind = "nmos"
w = 3.0
l = 3.0
units_in = 1
units_out = 2
rows = 1
iin_ua = 1.0
resistor_w = 0.5
resistor_l = 0.96
segments = 1

# the largest units, counts and resistor
[[mirror]]
name = "widlar_p_large"
type = "widlar"
kind = "pmos"
w = 10.0
l = 10.0
units_in = 16
units_out = 16
rows = 2
iin_ua = 1.0
resistor_w = 2.0
resistor_l = 50.0
segments = 16

# W and L off the 0.5 um pitch, odd input count
[[mirror]]
name = "widlar_n_offgrid"
type = "widlar"
kind = "nmos"
w = 7.335
l = 4.125
units_in = 3
units_out = 6
rows = 1
iin_ua = 1.0
resistor_w = 0.715
resistor_l = 12.345
segments = 3

# PMOS, odd input count, odd segment count
[[mirror]]
name = "widlar_p_odd"
type = "widlar"
kind = "pmos"
w = 5.0
l = 5.0
units_in = 1
units_out = 4
rows = 1
iin_ua = 0.5
resistor_w = 0.5
resistor_l = 20.0
segments = 5

# NMOS 2:16 in two rows, in weak inversion (M1 at 50 nA and M2 near 12 nA per 10/3 um unit): the point
# at which tests/test_mirrors.py holds the output current to the weak-inversion hand value
[[mirror]]
name = "widlar_n_ratio"
type = "widlar"
kind = "nmos"
w = 10.0
l = 3.0
units_in = 2
units_out = 16
rows = 2
iin_ua = 0.1
resistor_w = 0.5
resistor_l = 17.0
segments = 4
