# two sizes of the current mirror for the extraction test

[cell.mirror_short]
primitive = "mirror"
device = "pmos"
w = 1.0
l = 1.0
inputs = 1
outputs = {OUTA = 1, OUTB = 2}

[cell.mirror_series]
primitive = "mirror"
device = "pmos"
w = 2.5
l = 15.0
inputs = 2
outputs = {OUTA = 2, OUTB = 1, OUTC = 3}

[cell.mirror_ringed]
primitive = "mirror"
device = "pmos"
w = 1.5
l = 2.0
inputs = 2
outputs = {OUT = 2}
ring = true
