# Parameter sets of the MIM capacitor, each built by make as its own cell (capacitor_NAME): the kit's cmim
# PCell with via stacks from both plates down to Metal3 pins PLUS (top plate) and MINUS. W and L in um,
# from 3 to 75 on the 5 nm grid (the plate may hold at most 5625 um2, MIM.g).

# the smallest legal set
[[capacitor]]
name = "smallest"
w = 3.0
l = 3.0

# the largest plate (5625 um2)
[[capacitor]]
name = "largest"
w = 75.0
l = 75.0

# the bias cell's start-up capacitor C1
[[capacitor]]
name = "c1"
w = 42.2
l = 42.2

# the bias cell's coupling capacitor C2
[[capacitor]]
name = "c2"
w = 15.7
l = 15.7

# W and L off the 0.5 um pitch
[[capacitor]]
name = "offgrid"
w = 7.335
l = 30.125

# wide and short
[[capacitor]]
name = "wide_short"
w = 30.0
l = 4.0
