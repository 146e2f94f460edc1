* the stack of tests/cases/substitute_block.spice as an array of fingers
.subckt stack D G B S VSS
XM1_0 D G S VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1_1 D G S VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM2_0 S B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5
.ends stack
