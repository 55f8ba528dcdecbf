# two sizes of the common-centroid pair for the extraction test, and a p+ ring

[cell.pair_series]
primitive = "pair"
device = "pmos"
w = 0.8
l = 15.0
fingers_a = 4
fingers_b = 4

[cell.pair_unequal]
primitive = "pair"
device = "nmos"
w = 3.0
l = 1.0
fingers_a = 1
fingers_b = 3

[cell.pair_ringed]
primitive = "pair"
device = "nmos"
w = 2.0
l = 0.5
fingers_a = 2
fingers_b = 2
ring = true
