* quad_array
* written by kunquadsizer netlist from tests/cases/small_arrays.json
.subckt quad_array IFP_INT IFN_INT LOP LON A B VSS
XM1_0 IFP_INT LOP A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM1_1 IFP_INT LOP A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM1_2 IFP_INT LOP A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM1_3 IFP_INT LOP A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2_0 IFN_INT LON A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2_1 IFN_INT LON A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2_2 IFN_INT LON A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2_3 IFN_INT LON A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM3_0 IFN_INT LOP B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM3_1 IFN_INT LOP B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM3_2 IFN_INT LOP B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM3_3 IFN_INT LOP B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM4_0 IFP_INT LON B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM4_1 IFP_INT LON B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM4_2 IFP_INT LON B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM4_3 IFP_INT LON B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends quad_array
