Monte Carlo of matched pairs with the kit's mismatch switched on
* header.spice holds the mismatch section of the models and .temp, points.spice the pairs
* header.spice also sets the seed option, which fixes every AGAUSS call of the netlist
.include header.spice
.include points.spice

.control
set filetype=ascii
op
write op.raw
ac lin 1 1meg 1meg
write ac.raw
.endc
.end
