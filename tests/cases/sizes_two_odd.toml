# A ratio tile whose two devices both have odd finger counts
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
nets    = ["fp2", "INP", "ntail", "VSS"]

[[device]]
name    = "mnin"
role    = "input_n"
model   = "nfet_g5v0d10v5"
w_um    = 72
l_um    = 2
fingers = 12
nets    = ["fp1", "INN", "ntail", "VSS"]

[[device]]
name    = "mpip"
role    = "input_p"
model   = "pfet_g5v0d10v5"
w_um    = 144
l_um    = 2
fingers = 24
nets    = ["fn2", "INP", "ptail", "VDD"]

[[device]]
name    = "mpin"
role    = "input_p"
model   = "pfet_g5v0d10v5"
w_um    = 144
l_um    = 2
fingers = 24
nets    = ["fn1", "INN", "ptail", "VDD"]

[[device]]
name    = "mp1"
role    = "source_top"
model   = "pfet_g5v0d10v5"
w_um    = 30
l_um    = 2
fingers = 5
nets    = ["fp1", "nbp", "VDD", "VDD"]

[[device]]
name    = "mp2"
role    = "source_top"
model   = "pfet_g5v0d10v5"
w_um    = 42
l_um    = 2
fingers = 7
nets    = ["fp2", "nbp", "VDD", "VDD"]

[[tile]]
name    = "nmos_pair"
kind    = "pair"
devices = ["mnip", "mnin"]

[[tile]]
name    = "pmos_pair"
kind    = "pair"
devices = ["mpip", "mpin"]

[[tile]]
name    = "pmos_sources"
kind    = "ratio"
devices = ["mp1", "mp2"]
