# The resistor tile with ra at a width the kit does not draw
finger_width_um = 6
device = []
capacitor = []

[[resistor]]
name      = "ra"
role      = "reference"
model     = "res_xhigh_po"
nets      = ["x", "VSS"]
w_um      = 0.7
unit_l_um = 13.345
units     = 3
value     = 126285.6
wanted    = 126000.0

[[resistor]]
name      = "rb"
role      = "divider"
model     = "res_xhigh_po"
nets      = ["VDD", "x"]
w_um      = 0.69
unit_l_um = 13.345
units     = 2
value     = 84190.4
wanted    = 84000.0

[[resistor]]
name      = "rc"
role      = "startup"
model     = "res_xhigh_po"
nets      = ["VDD", "y"]
w_um      = 0.69
unit_l_um = 13.345
units     = 1
value     = 42095.2
wanted    = 42000.0

[[tile]]
name    = "resistors"
kind    = "resistors"
devices = ["ra", "rb", "rc"]
