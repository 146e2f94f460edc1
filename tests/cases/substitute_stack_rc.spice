* the stack with wiring pieces as signoff names them, for substitute_arrays.py and lump_wiring.py
.subckt stack D G B S VSS
X0 D__1 G__1 S__1 VSS__1 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X1 S__2 G__2 D__2 VSS__1 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X2 S__3 B VSS__2 VSS__1 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
Rw0 D__1 D 1
Rw1 D__2 D 1
Rw2 S__1 S 2
Rw3 S__2 S 2
Rw4 S__3 S 0.5
Rw5 G__1 G 10
Rw6 G__2 G 10
Rw7 VSS__1 VSS 0.1
Rw8 VSS__2 VSS 0.2
Cw0 S__1 VSS 1e-15
Cw1 D__2 G 0.5f
.ends stack
