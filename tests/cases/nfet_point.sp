nfet_01v8 drain current at one gate voltage and at 1 mV either side
* header.spice holds the models and .temp, points.spice the bias as parameters
.include header.spice
.include points.spice

vbulk bulk 0 {-vsb}
vgate gate 0 {vgs}
vgate_low gate_low 0 {vgs-step}
vgate_high gate_high 0 {vgs+step}
vdrain drain 0 {vds}
vdrain_low drain_low 0 {vds}
vdrain_high drain_high 0 {vds}
xdevice drain gate 0 bulk sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers}
xlow drain_low gate_low 0 bulk sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers}
xhigh drain_high gate_high 0 bulk sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set filetype=ascii
op
write op.raw
.endc
.end
