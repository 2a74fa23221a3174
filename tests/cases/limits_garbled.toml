# A limits file with a row cut off on line 7
kind = "analog"
kit  = "sky130"

[[spec]]
name   = "unity_gain_bandwidth"
min    = 3e6 MHz
