# two sizes of the rhigh array for the extraction test

[cell.resarray_short]
primitive = "resarray"
device = "poly_res_high"
strips = 3
l = 5.0

[cell.resarray_ringed]
primitive = "resarray"
device = "poly_res_high"
strips = 4
l = 12.5
dummies = 2
ring = true
