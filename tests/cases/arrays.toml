# Parameter sets of the matched arrays, each built by make as its own cell (array_NAME) and signed off
# in signoff/primitives.toml. cell is ncore (M2:M3 = 1:2 with cascodes M4, M5) or pmirror (branches
# 1:1:mr:1 with cascodes). W and L in um; units per branch, even; mr for pmirror only.

# From the review of the sizing study: pSD.b between the units' implants (T4)
[[array]]
name = "pmirror_t4"
cell = "pmirror"
w = 9.32
l = 5.41
cascode_w = 4.74
cascode_l = 8.37
units = 2
mr = 3

# From the same review: P+ 25 um from the ring (LU.a, T5), drawn then with W of 11.39 um, now 9.39 um
[[array]]
name = "pmirror_t5"
cell = "pmirror"
w = 9.39
l = 9.97
cascode_w = 9.74
cascode_l = 4.81
units = 4
mr = 5

[[array]]
name = "pmirror_r3"
cell = "pmirror"
w = 5.18
l = 7.04
cascode_w = 9.14
cascode_l = 5.01
units = 8
mr = 5

[[array]]
name = "pmirror_r4"
cell = "pmirror"
w = 4.52
l = 9.40
cascode_w = 8.45
cascode_l = 8.03
units = 6
mr = 1

[[array]]
name = "pmirror_r5"
cell = "pmirror"
w = 10.0
l = 10.0
cascode_w = 10.0
cascode_l = 10.0
units = 8
mr = 8

[[array]]
name = "pmirror_smallest"
cell = "pmirror"
w = 3.0
l = 3.0
cascode_w = 3.0
cascode_l = 3.0
units = 2
mr = 1

[[array]]
name = "ncore_smallest"
cell = "ncore"
w = 3.0
l = 3.0
cascode_w = 3.0
cascode_l = 3.0
units = 2

# Our own, spread over W 3 to 10 um, L 3 to 10 um, 2 to 8 units and mr 1 to 8, both cells
[[array]]
name = "ncore_committed"
cell = "ncore"
w = 3.0
l = 6.0
cascode_w = 3.0
cascode_l = 6.0
units = 2

[[array]]
name = "ncore_wide"
cell = "ncore"
w = 10.0
l = 10.0
cascode_w = 10.0
cascode_l = 10.0
units = 8

[[array]]
name = "ncore_offgrid"
cell = "ncore"
w = 7.335
l = 4.265
cascode_w = 5.005
cascode_l = 9.995
units = 4

[[array]]
name = "ncore_tall_short"
cell = "ncore"
w = 9.85
l = 3.0
cascode_w = 3.15
cascode_l = 7.5
units = 6

[[array]]
name = "ncore_long"
cell = "ncore"
w = 3.0
l = 10.0
cascode_w = 8.8
cascode_l = 3.3
units = 8

[[array]]
name = "ncore_middle"
cell = "ncore"
w = 6.25
l = 6.75
cascode_w = 6.25
cascode_l = 6.75
units = 4

[[array]]
name = "pmirror_committed"
cell = "pmirror"
w = 3.0
l = 6.0
cascode_w = 3.0
cascode_l = 6.0
units = 2
mr = 5

[[array]]
name = "pmirror_offgrid"
cell = "pmirror"
w = 7.005
l = 3.095
cascode_w = 8.315
cascode_l = 6.665
units = 2
mr = 7

[[array]]
name = "pmirror_tall"
cell = "pmirror"
w = 9.95
l = 3.45
cascode_w = 9.95
cascode_l = 3.45
units = 6
mr = 2

[[array]]
name = "pmirror_short_wide"
cell = "pmirror"
w = 3.05
l = 9.95
cascode_w = 3.6
cascode_l = 4.4
units = 4
mr = 8

[[array]]
name = "pmirror_mixed"
cell = "pmirror"
w = 8.1
l = 8.6
cascode_w = 3.35
cascode_l = 3.05
units = 8
mr = 4

[[array]]
name = "pmirror_odd_mr"
cell = "pmirror"
w = 6.6
l = 5.55
cascode_w = 6.6
cascode_l = 5.55
units = 4
mr = 3

# The widest legal units (10 um), tie rows between all rows
[[array]]
name = "pmirror_largest"
cell = "pmirror"
w = 10.0
l = 10.0
cascode_w = 10.0
cascode_l = 10.0
units = 8
mr = 8

[[array]]
name = "ncore_largest"
cell = "ncore"
w = 10.0
l = 10.0
cascode_w = 10.0
cascode_l = 10.0
units = 8
