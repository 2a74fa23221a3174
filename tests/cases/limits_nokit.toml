# A limits file of a kit this project does not serve
kind = "analog"
kit  = "nokit"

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
