# A design file with a doubled equals sign
topology        = "class_ab_buffer"
finger_width_um = = 6.0

[load]
capacitance_pf  = 20
resistance_kohm = 10

[margins]
input_gm_us      = 120
gain_db          = 6
ugb_pct          = 15
quiescent_pct    = 10
phase_margin_deg = [60, 70]

[lengths]
grid_um = [0.5, 1, 2, 4]
