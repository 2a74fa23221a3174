* resistors: the clean extraction without rc
.subckt resistors x VDD y VSS
X0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=13.345
X3 net_8_2_18_145 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=13.345
X1 x net_7_03_2_8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=13.345
X5 x net_11_71_2_8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=13.345
X2 net_8_2_18_145 net_7_03_2_8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=13.345
X4 VDD net_11_71_2_8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=13.345
X7 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=13.345
C0 x VSS 1.24f
C1 VDD VSS 2.1f
.ends resistors
