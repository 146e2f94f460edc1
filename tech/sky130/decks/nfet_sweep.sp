nfet_01v8 drain current and capacitance against gate voltage at one corner
* header.spice holds the models and .temp, points.spice the benches and their saved vectors
.include header.spice

* BENCH
* The source is grounded and the bulk sits at -vsb. The devices at vds - step and vds + step give
* the terminal gds at the same gate voltage.
.subckt bench gate length=0.15 vsb=0 vds=0.4 step=5m width=10 fingers=2
vbulk bulk 0 {-vsb}
vdrain drain 0 {vds}
vlow drain_low 0 {vds-step}
vhigh drain_high 0 {vds+step}
xdevice drain gate 0 bulk sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers}
xlow drain_low gate 0 bulk sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers}
xhigh drain_high gate 0 bulk sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers}
.ends bench

vgate gate 0 0
.include points.spice

* The gate sweep is differentiated twice over, so the solution is held far below the default tolerance.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* The sweep ends at 1.95 V, the top of the kit's valid Vgs, so the longest device at the lowest drain
* voltage still reaches the top of the density grid.
.control
set filetype=ascii
dc vgate 0 1.95 2m
write sweep.raw
.endc
.end
