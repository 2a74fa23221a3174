# A design file without its load resistance
topology        = "class_ab_buffer"
finger_width_um = 6.0

[load]
capacitance_pf  = 20

[margins]
input_gm_us      = 120
gain_db          = 6
ugb_pct          = 15
quiescent_pct    = 10
psrr_db          = 5
loop_sigma_mv    = 2
pm_deg           = 3
phase_margin_deg = [60, 70]

[lengths]
grid_um = [0.5, 0.65, 0.8, 1, 2, 4]

[search]
unit_ua        = [1.5]
tail_units     = [12]
cascode_units  = [8]
stack_units    = [8]
source_l_um    = [2]
cascode_l_um   = [0.65]
cascode_gm_id  = [13]
output_l_um    = [0.8]
output_scale   = [1.0]
floating_scale = [1.0]
class_ab_share = [1.0]
iq_aim_ua      = [45]
