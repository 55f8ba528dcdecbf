# two sizes of the device row for the extraction test, and a stacked row

[cell.devicerow_switch]
primitive = "devicerow"
device = "nmos"
w = 0.42
l = 5.0
fingers = 1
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
l = 25.0
fingers = 2
stack = 2
dummies = true
