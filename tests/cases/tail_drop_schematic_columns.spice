* gm_array with two tail fingers to each side, the schematic of the tail drop tests
.subckt gm_array A B RF_GP RF_GN SA SB VTAIL VSS
XM5_0 A RF_GP SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XM6_0 B RF_GN SB VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XM7_0 SA VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5
XM7_1 SA VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5
XM8_0 SB VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5
XM8_1 SB VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5
.ends gm_array
