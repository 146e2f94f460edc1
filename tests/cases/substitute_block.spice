* a block with a stack of two transistors and its bias, for substitute_arrays.py
.subckt block VDD VSS IN OUT
XM1 OUT IN_G MID VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2
XM2 MID BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XR1 VDD OUT VSS sky130_fd_pr__res_xhigh_po_0p69 l=6
XC1 IN IN_G sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMB BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XRB VDD BIAS VSS sky130_fd_pr__res_xhigh_po_0p69 l=6
.ends block
