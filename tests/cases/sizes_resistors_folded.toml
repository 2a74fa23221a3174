# The buffer's six resistors as its sizing run gave them, 184 units in all
finger_width_um = 6
device = []
capacitor = []

[[resistor]]
name      = "rb"
role      = "reference"
model     = "res_xhigh_po"
nets      = ["nr", "VSS"]
w_um      = 0.69
unit_l_um = 13.345
units     = 13
value     = 547237.5
wanted    = 546670.3

[[resistor]]
name      = "rsu"
role      = "startup"
model     = "res_xhigh_po"
nets      = ["VDD", "ns"]
w_um      = 0.69
unit_l_um = 13.345
units     = 71
value     = 2988758.5
wanted    = 3000000.0

[[resistor]]
name      = "rcn"
role      = "cascode_bias"
model     = "res_xhigh_po"
nets      = ["ncr", "VSS"]
w_um      = 0.69
unit_l_um = 13.345
units     = 7
value     = 294666.3
wanted    = 297227.9

[[resistor]]
name      = "rcp"
role      = "cascode_bias"
model     = "res_xhigh_po"
nets      = ["VDD", "pcr"]
w_um      = 0.69
unit_l_um = 13.345
units     = 8
value     = 336761.5
wanted    = 333503.3

[[resistor]]
name      = "rv1"
role      = "switch_reference"
model     = "res_xhigh_po"
nets      = ["VDD", "vref"]
w_um      = 0.69
unit_l_um = 13.345
units     = 45
value     = 1894283.5
wanted    = 1908000.0

[[resistor]]
name      = "rv2"
role      = "switch_reference"
model     = "res_xhigh_po"
nets      = ["vref", "VSS"]
w_um      = 0.69
unit_l_um = 13.345
units     = 40
value     = 1683807.6
wanted    = 1692000.0

[[tile]]
name    = "resistors"
kind    = "resistors"
devices = ["rb", "rcn", "rcp", "rsu", "rv1", "rv2"]
