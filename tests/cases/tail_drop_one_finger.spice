* gm_array with one finger to each device, in the form that Magic extracts with wire resistance
* The SA tail reaches the VSS port through 10 ohm, the SB tail sits on the port.
.subckt gm_array A B RF_GP RF_GN SA SB VTAIL VSS
X0 SA__label2xt0 RF_GP A VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=0.8 ps=5.32 w=5 l=0.15
X1 B RF_GN SB VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=0.8 ps=5.32 w=5 l=0.15
X2 SA__label2xt1 VTAIL VSS__label7xt0 VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=0.8 ps=5.32 w=5 l=0.5
X3 VSS VTAIL SB VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=0.8 ps=5.32 w=5 l=0.5
Rw0 VSS__label7xt0 VSS 10
Rw1 SA SA__label2xt0 2
Rw2 SA__label2xt0 SA__label2xt1 2
Cw0 SA__label2xt0 VSS 1e-15
Cw1 SB VSS 1e-15
.ends gm_array
