# sizes of the common-centroid pair for the extraction test, with a p+ ring and unequal devices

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

# M1 against M2 of the reference pair, both drawn as series halves
[cell.pair_reference]
primitive = "pair"
device = "nmos"
w = 0.5
l = 20.0
fingers_a = 2
w_b = 0.3
l_b = 40.0
fingers_b = 1
ring = true

[cell.pair_sizes]
primitive = "pair"
device = "pmos"
w = 2.0
l = 1.0
fingers_a = 2
w_b = 1.0
l_b = 3.0
fingers_b = 4
