res_xhigh_po resistance and cap_mim_m3_1 capacitance at one passive corner
* header.spice holds the models and .temp, points.spice the benches
.include header.spice

* BENCHES
* 1 mV across the resistor keeps the body's voltage coefficient out of the reading, and the
* substrate terminal sits at the low end, where the kit's substrate term is neutral.
.subckt res_bench length=10
vdrive top 0 1m
xres top 0 0 sky130_fd_pr__res_xhigh_po_5p73 l={length}
.ends res_bench

.subckt cap_bench width=10 length=10
vdrive top 0 dc 0 ac 1
xcap top 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}
.ends cap_bench

.include points.spice

* ANALYSES
* resistors at 27 C, -40 C and 125 C, capacitors at 27 C and 1 MHz
.control
set filetype=ascii
op
write op_27.raw
ac lin 1 1meg 1meg
write ac.raw
option temp=-40
op
write op_m40.raw
option temp=125
op
write op_125.raw
.endc
.end
