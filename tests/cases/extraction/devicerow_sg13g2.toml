# two sizes of the device row for the extraction test, and a stacked row

[cell.devicerow_switch]
primitive = "devicerow"
device = "nmos_thick_oxide"
w = 0.3
l = 1.0
fingers = 1
stack = 2
dummies = true

[cell.devicerow_fingers]
primitive = "devicerow"
device = "pmos"
w = 1.5
l = 0.5
fingers = 4

[cell.devicerow_stack]
primitive = "devicerow"
device = "nmos"
w = 0.6
l = 24.0
fingers = 2
stack = 2
dummies = true
