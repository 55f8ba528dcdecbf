# two sizes of the poly-resistor array for the extraction test

[cell.resarray_short]
primitive = "resarray"
device = "poly_res_high"
strips = 3
l = 5.0

[cell.resarray_wide]
primitive = "resarray"
device = "poly_res_wide"
strips = 4
l = 12.5
dummies = 2

[cell.resarray_ringed]
primitive = "resarray"
device = "poly_res_mid"
strips = 2
l = 3.0
ring = true
