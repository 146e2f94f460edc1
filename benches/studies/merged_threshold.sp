Threshold of a merged device against one of its fingers
* header.spice holds the models, .temp and the parameters
.include header.spice

* the quad's merged M1 and one 5 um finger of it, in the linear region
vdrain d 0 0.1
vgate g 0 0.6
xmerged d g 0 0 sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
xfinger d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1

.control
op
let merged_mv = 1000 * @m.xmerged.msky130_fd_pr__nfet_01v8[vth]
let finger_mv = 1000 * @m.xfinger.msky130_fd_pr__nfet_01v8[vth]
echo "merged_mv = $&merged_mv"
echo "finger_mv = $&finger_mv"
.endc
.end
