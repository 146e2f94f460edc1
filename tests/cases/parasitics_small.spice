* small_gm, extracted by Magic
.subckt small_gm A B RF_GP RF_GN SA SB VSS
X0 A__label0xt1 RF_GP__label2xt1 SA__label4xt1 VSS__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=1.4 ps=10.56 w=5 l=0.15
X1 SA__label4xt2 RF_GP__label2xt2 A__label0xt2 VSS__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X2 SB__label5xt1 RF_GN__label3xt1 B__label1xt1 VSS__label6xt0 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.56 as=0.7 ps=5.28 w=5 l=0.15
X3 SB__label5xt2 RF_GN__label3xt2 B__label1xt2 VSS__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X4 VSS VSS VSS VSS__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0 ps=0 w=5 l=0.15
Cw0 A__label0xn1 SA__label4xt1 3e-14
Cw1 A__label0xt1 VSS 8e-15
Cw2 A VSS 4e-15
Cw3 A__label0xn1 B__label1xn1 3e-15
Cw4 B__label1xn1 SB__label5xt1 3e-14
Cw5 B__label1xt1 VSS 1.2e-14
Cw6 SA__label4xt2 VSS 4e-14
Cw7 SB__label5xt2 VSS 4e-14
Cw8 RF_GP__label2xn1 VSS 2.5e-14
Cw9 RF_GN__label3xt1 VSS 2.5e-14
Cw10 RF_GP__label2xt1 SA__label4xt1 2e-14
Cw11 RF_GN__label3xt2 SB__label5xt2 2e-14
Cw12 RF_GP RF_GN 5e-16
Cw13 A__label0xt2 A__label0xn1 1e-15
Rw0 A A__label0xn1 2
Rw1 A__label0xn1 A__label0xt1 4
Rw2 A__label0xn1 A__label0xt2 4
Rw3 SA SA__label4xt1 6
Rw4 SA SA__label4xt2 2
Rw5 RF_GP RF_GP__label2xn1 10
Rw6 RF_GP__label2xn1 RF_GP__label2xt1 20
Rw7 RF_GP__label2xn1 RF_GP__label2xt2 20
Rw8 B B__label1xn1 2
Rw9 B__label1xn1 B__label1xt1 4
Rw10 B__label1xn1 B__label1xt2 4
Rw11 SB SB__label5xt1 3
Rw12 SB SB__label5xt2 3
Rw13 RF_GN RF_GN__label3xt1 40
Rw14 RF_GN RF_GN__label3xt2 40
Rw15 VSS VSS__label6xt0 1
Rw16 VSS 0 1e15
.ends small_gm
