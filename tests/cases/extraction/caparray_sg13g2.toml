# two sizes of the cap_cmim array for the extraction test

[cell.caparray_tall]
primitive = "caparray"
device = "mim"
unit_w = 3.0
unit_l = 4.0
units = 4

[cell.caparray_bare]
primitive = "caparray"
device = "mim"
unit_w = 2.5
unit_l = 2.0
units = 6
dummy_ring = false
