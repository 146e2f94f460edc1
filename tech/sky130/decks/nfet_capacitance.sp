nfet_01v8 gate capacitance from the gate and drain currents at 1 MHz
* header.spice holds the models and .temp, points.spice the benches and their saved vectors
.include header.spice

* BENCHES
* gate_bench drives the gate and reads the total gate capacitance with the drain, source and bulk
* held at AC ground. drain_bench drives the drain and reads Cgd from the gate current.
.subckt gate_bench length=0.15 width=40 fingers=8 vgs=1.8 vds=0
vgate gate 0 dc {vgs} ac 1
vdrain drain 0 dc {vds}
xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers}
.ends gate_bench

.subckt drain_bench length=0.15 width=40 fingers=8 vgs=0.9 vds=0.4
vgate gate 0 dc {vgs}
vdrain drain 0 dc {vds} ac 1
xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers}
.ends drain_bench

.include points.spice

.control
set filetype=ascii
op
write op.raw
ac lin 1 1meg 1meg
write ac.raw
.endc
.end
