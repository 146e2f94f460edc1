nfet_01v8 drain junction capacitance from the drain current at 1 MHz
* header.spice holds the models and .temp, points.spice the benches and their saved vectors
.include header.spice

* BENCH
* The device is off with its gate, source and bulk at ground, and the drain is reverse biased. Benches
* that differ only in ad or pd give the area and the perimeter term apart from the overlap and the
* gate-edge sidewall, which follow W alone.
.subckt junction_bench reverse=0.5 area=0 perimeter=0
vdrain drain 0 dc {reverse} ac 1
xdevice drain 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad={area} pd={perimeter} as=0 ps=0
.ends junction_bench

.include points.spice

.control
set filetype=ascii
ac lin 1 1meg 1meg
write ac.raw
.endc
.end
