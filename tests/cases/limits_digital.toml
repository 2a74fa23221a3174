# A limits file of a kind this sizer does not serve
kind = "digital"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name   = "unity_gain_bandwidth"
figure = "loop.ugb_hz"
min    = 3e6
unit   = "Hz"
about  = "0 dB crossing of the loop gain"
