# A device whose width is not its fingers times the finger width
finger_width_um = 6
resistor = []
capacitor = []

[[device]]
name    = "mnip"
role    = "input_n"
model   = "nfet_g5v0d10v5"
w_um    = 72
l_um    = 2
fingers = 12

[[device]]
name    = "mnin"
role    = "input_n"
model   = "nfet_g5v0d10v5"
w_um    = 72
l_um    = 2
fingers = 12

[[device]]
name    = "mpip"
role    = "input_p"
model   = "pfet_g5v0d10v5"
w_um    = 144
l_um    = 2
fingers = 24

[[device]]
name    = "mpin"
role    = "input_p"
model   = "pfet_g5v0d10v5"
w_um    = 144
l_um    = 2
fingers = 24

[[device]]
name    = "mp1"
role    = "source_top"
model   = "pfet_g5v0d10v5"
w_um    = 25
l_um    = 4
fingers = 4

[[device]]
name    = "mp2"
role    = "source_top"
model   = "pfet_g5v0d10v5"
w_um    = 24
l_um    = 4
fingers = 4

[[tile]]
name    = "nmos_pair"
kind    = "pair"
devices = ["mnip", "mnin"]

[[tile]]
name    = "pmos_pair"
kind    = "pair"
devices = ["mpip", "mpin"]

[[tile]]
name    = "pmos_mirror"
kind    = "mirror"
devices = ["mp1", "mp2"]
