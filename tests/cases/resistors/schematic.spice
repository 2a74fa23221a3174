* resistors: hand-written tile of three strings, in the form `kudzu-sizer tiles` writes
.subckt resistors x VDD y VSS
Xra_1 x ra_1 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=13.345
Xra_2 ra_1 ra_2 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=13.345
Xra_3 ra_2 VSS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=13.345
Xrb_1 VDD rb_1 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=13.345
Xrb_2 rb_1 x VSS sky130_fd_pr__res_xhigh_po W=0.69 L=13.345
Xrc_1 VDD y VSS sky130_fd_pr__res_xhigh_po W=0.69 L=13.345
.ends resistors
