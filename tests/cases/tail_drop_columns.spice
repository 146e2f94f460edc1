* gm_array with two tail fingers to each side, in the form that Magic extracts with wire resistance
* Each column holds one finger of each tail. A finger reaches its column node through 20 ohm of contact
* and diffusion in two pieces, and each column reaches the VSS port through 5 ohm in two pieces.
.subckt gm_array A B RF_GP RF_GN SA SB VTAIL VSS
X0 SA RF_GP A VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=0.8 ps=5.32 w=5 l=0.15
X1 B RF_GN SB VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=0.8 ps=5.32 w=5 l=0.15
X2 SA VTAIL VSS__label7xt0 VSS__label7xn1 sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=0.8 ps=5.32 w=5 l=0.5
X3 VSS__label7xt1 VTAIL SB VSS__label7xn1 sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=0.8 ps=5.32 w=5 l=0.5
X4 SA VTAIL VSS__label7xt2 VSS__label7xn2 sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=0.8 ps=5.32 w=5 l=0.5
X5 VSS__label7xt3 VTAIL SB VSS__label7xn2 sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=0.8 ps=5.32 w=5 l=0.5
Rw0 VSS__label7xt0 VSS__label7xn10 8
Rw1 VSS__label7xn10 VSS__label7xn1 12
Rw2 VSS__label7xt1 VSS__label7xn11 8
Rw3 VSS__label7xn11 VSS__label7xn1 12
Rw4 VSS__label7xt2 VSS__label7xn12 8
Rw5 VSS__label7xn12 VSS__label7xn2 12
Rw6 VSS__label7xt3 VSS__label7xn13 8
Rw7 VSS__label7xn13 VSS__label7xn2 12
Rw8 VSS__label7xt0 VSS__label7xt1 8.4
Rw9 VSS__label7xt2 VSS__label7xt3 8.4
Rw10 VSS__label7xn1 VSS__label7xn5 2
Rw11 VSS__label7xn5 VSS 3
Rw12 VSS__label7xn2 VSS__label7xn6 2
Rw13 VSS__label7xn6 VSS 3
Cw0 SA VSS__label7xn1 1e-15
Cw1 SB VSS__label7xn2 1e-15
.ends gm_array
