# Primitive parameter grid
# Each point builds its cell, its subcircuit and an abutment cell of nine copies.

# Kit minimum, one finger
[[mos]]
kind = "nmos"
w = 0.30
l = 0.45
nf = 1
dummies = 0

[[mos]]
kind = "nmos"
w = 0.30
l = 0.45
nf = 2
dummies = 1

[[mos]]
kind = "nmos"
w = 1.00
l = 0.45
nf = 3
dummies = 2

# Characterised point
[[mos]]
kind = "nmos"
w = 2.00
l = 1.00
nf = 4
dummies = 1

[[mos]]
kind = "nmos"
w = 1.00
l = 0.60
nf = 5
dummies = 0

[[mos]]
kind = "nmos"
w = 4.00
l = 0.60
nf = 8
dummies = 2

# Long channel
[[mos]]
kind = "nmos"
w = 0.50
l = 10.00
nf = 1
dummies = 1

[[mos]]
kind = "nmos"
w = 10.00
l = 2.00
nf = 6
dummies = 2

# Widest finger within latch-up reach of the tie
[[mos]]
kind = "nmos"
w = 18.79
l = 0.45
nf = 2
dummies = 1

# Kit minimum, one finger
[[mos]]
kind = "pmos"
w = 0.30
l = 0.40
nf = 1
dummies = 0

[[mos]]
kind = "pmos"
w = 0.30
l = 0.40
nf = 2
dummies = 1

[[mos]]
kind = "pmos"
w = 1.00
l = 0.40
nf = 3
dummies = 2

# Characterised point
[[mos]]
kind = "pmos"
w = 2.00
l = 1.00
nf = 4
dummies = 1

[[mos]]
kind = "pmos"
w = 1.00
l = 0.60
nf = 7
dummies = 0

[[mos]]
kind = "pmos"
w = 5.00
l = 0.60
nf = 8
dummies = 2

# Long channel
[[mos]]
kind = "pmos"
w = 0.50
l = 10.00
nf = 1
dummies = 1

[[mos]]
kind = "pmos"
w = 10.00
l = 0.60
nf = 6
dummies = 2

# Widest finger within latch-up reach of the tie
[[mos]]
kind = "pmos"
w = 18.79
l = 0.40
nf = 2
dummies = 1

# Kit minimum in a substrate ring and in an n-well ring
[[mos]]
kind = "nmos"
w = 0.30
l = 0.45
nf = 1
dummies = 0
ring = "substrate"

[[mos]]
kind = "nmos"
w = 0.30
l = 0.45
nf = 1
dummies = 0
ring = "nwell"

[[mos]]
kind = "pmos"
w = 0.30
l = 0.40
nf = 1
dummies = 0
ring = "substrate"

[[mos]]
kind = "pmos"
w = 0.30
l = 0.40
nf = 1
dummies = 0
ring = "nwell"

# Large devices in both rings, one with a wider ring
[[mos]]
kind = "nmos"
w = 10.00
l = 2.00
nf = 6
dummies = 2
ring = "substrate"

[[mos]]
kind = "nmos"
w = 10.00
l = 2.00
nf = 6
dummies = 2
ring = "nwell"
ring_width = 1.00

[[mos]]
kind = "pmos"
w = 10.00
l = 0.60
nf = 6
dummies = 2
ring = "substrate"
ring_width = 1.00

[[mos]]
kind = "pmos"
w = 10.00
l = 0.60
nf = 6
dummies = 2
ring = "nwell"

# Bare rings around one grid step and around a large box
[[guard_ring]]
kind = "substrate"
around = [0.00, 0.00, 0.48, 0.42]

[[guard_ring]]
kind = "substrate"
around = [0.00, 0.00, 24.00, 12.60]
width = 1.00

[[guard_ring]]
kind = "nwell"
around = [0.00, 0.00, 0.48, 0.42]

[[guard_ring]]
kind = "nwell"
around = [0.00, 0.00, 24.00, 12.60]
width = 1.00

# Matched pairs at the kit minimum, two fingers per unit
[[pair]]
kind = "nmos"
w = 0.30
l = 0.45
nf = 2
units = 2
pattern = "interdigitated"

[[pair]]
kind = "nmos"
w = 0.30
l = 0.45
nf = 2
units = 2
pattern = "common_centroid"
ring = "substrate"

[[pair]]
kind = "pmos"
w = 0.30
l = 0.40
nf = 2
units = 2
pattern = "interdigitated"
ring = "nwell"

[[pair]]
kind = "pmos"
w = 0.30
l = 0.40
nf = 2
units = 2
pattern = "common_centroid"

# Input-stage pairs of 8 units of 10/0.6 um, each two fingers of 5 um
[[pair]]
kind = "nmos"
w = 5.00
l = 0.60
nf = 2
units = 8
pattern = "interdigitated"

[[pair]]
kind = "nmos"
w = 5.00
l = 0.60
nf = 2
units = 8
pattern = "common_centroid"
ring = "substrate"

[[pair]]
kind = "pmos"
w = 5.00
l = 0.60
nf = 2
units = 8
pattern = "interdigitated"
ring = "nwell"

[[pair]]
kind = "pmos"
w = 5.00
l = 0.60
nf = 2
units = 8
pattern = "common_centroid"

# One unit a side, which no row can centre, at an odd 5 nm step of length
[[pair]]
kind = "nmos"
w = 0.30
l = 0.455
nf = 2
units = 1
pattern = "interdigitated"

# Bias mirrors, one or two fingers of 2/2 um per unit
[[mirror]]
kind = "nmos"
w = 2.00
l = 2.00
ratio = [1, 1]
pattern = "interdigitated"

[[mirror]]
kind = "nmos"
w = 2.00
l = 2.00
ratio = [1, 4]
pattern = "interdigitated"
nf = 2

[[mirror]]
kind = "nmos"
w = 2.00
l = 2.00
ratio = [1, 2, 4]
pattern = "interdigitated"
ring = "substrate"

[[mirror]]
kind = "pmos"
w = 2.00
l = 2.00
ratio = [1, 1]
pattern = "interdigitated"
ring = "nwell"

[[mirror]]
kind = "pmos"
w = 2.00
l = 2.00
ratio = [1, 4]
pattern = "interdigitated"
nf = 2

[[mirror]]
kind = "pmos"
w = 2.00
l = 2.00
ratio = [1, 2, 4]
pattern = "interdigitated"
nf = 2

# Bias mirror long enough for a 1% ratio at half the supply
[[mirror]]
kind = "nmos"
w = 2.00
l = 8.00
ratio = [1, 4]
pattern = "interdigitated"
nf = 2

# Three fingers a unit, at odd 5 nm steps of width and length
[[mirror]]
kind = "pmos"
w = 1.005
l = 2.005
ratio = [1, 4]
pattern = "interdigitated"
nf = 3

# Mirrors split over two rows
[[mirror]]
kind = "nmos"
w = 2.00
l = 2.00
ratio = [2, 8]
pattern = "common_centroid"

[[mirror]]
kind = "pmos"
w = 2.00
l = 2.00
ratio = [2, 4, 8]
pattern = "common_centroid"
ring = "substrate"
# rppd strips 0.5 um wide, 2.7 to 31 kohm, one of them in a substrate ring
[[resistor]]
w = 0.50
l = 5.00
segments = 1

[[resistor]]
w = 0.50
l = 10.00
segments = 2
ring = "substrate"

[[resistor]]
w = 0.50
l = 10.00
segments = 6

# rppd strips 1 um wide, 2.6 to 31 kohm, the last one characterised
[[resistor]]
w = 1.00
l = 10.00
segments = 1

[[resistor]]
w = 1.00
l = 20.00
segments = 2

[[resistor]]
w = 1.00
l = 20.00
segments = 6
