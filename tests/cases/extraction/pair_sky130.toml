# two sizes of the common-centroid pair for the extraction test

[cell.pair_series]
primitive = "pair"
device = "pmos_low_vt"
w = 0.8
l = 30.0
fingers_a = 4
fingers_b = 4

[cell.pair_unequal]
primitive = "pair"
device = "nmos"
w = 3.0
l = 1.0
fingers_a = 1
fingers_b = 3
