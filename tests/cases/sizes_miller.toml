# A sizing database with the buffer's two Miller plates in their own tile
finger_width_um = 6
device   = []
resistor = []

[[capacitor]]
name  = "ccp"
role  = "miller_p"
model = "cap_mim_m3_1"
nets  = ["fp2", "OUT"]
w_um  = 13.66
l_um  = 13.66
value = 3.7319e-13

[[capacitor]]
name  = "ccn"
role  = "miller_n"
model = "cap_mim_m3_1"
nets  = ["fn2", "OUT"]
w_um  = 34.76
l_um  = 34.76
value = 2.4165e-12

[[tile]]
name    = "miller"
kind    = "miller"
devices = ["ccp", "ccn"]
