# two sizes of the bare guard ring for the extraction test

[cell.guardring_ptap]
primitive = "guardring"
kind = "ptap"
net = "VSS"
width = 3.0
height = 2.0

[cell.guardring_ntap]
primitive = "guardring"
kind = "ntap"
net = "VDD"
width = 12.5
height = 7.25
