reference branch current over corner, supply and resistor temperature coefficient
* header.spice holds the models, .temp and the parameters vdd, temp_c and tc_on
.include header.spice

* RESISTOR TEMPERATURE COEFFICIENT
* ngspice applies the card's head coefficient but not the body's, because the kit writes the
* body as a voltage-dependent expression. With tc_on = 1 the drawn length is scaled so that the
* body takes the card's coefficient at temp_c, and the element stays the kit's resistor.
.param tc1_body = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.param tc2_body = 2.7e-6
.param dt_card = {temp_c-25}
.param body_factor = {1+tc_on*(tc1_body*dt_card+tc2_body*dt_card*dt_card)}
.param l_w10 = {0.0592+body_factor*(9.7-0.0592)}
.param l_w40 = {0.0592+body_factor*(11.6-0.0592)}

* BRANCHES
* w10 is a strongly inverted diode, w40 sits near the tail's current density
vsupply vdd 0 {vdd}
vsense_w10 vdd top_w10 0
xres_w10 top_w10 ref_w10 0 sky130_fd_pr__res_xhigh_po_5p73 l={l_w10}
xdiode_w10 ref_w10 ref_w10 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2
vsense_w40 vdd top_w40 0
xres_w40 top_w40 ref_w40 0 sky130_fd_pr__res_xhigh_po_5p73 l={l_w40}
xdiode_w40 ref_w40 ref_w40 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8

* PARAMETER READBACK
vfactor factor 0 {body_factor}
rfactor factor 0 1meg

.control
op
let i_w10_ua = i(vsense_w10)*1e6
let vgs_w10_v = v(ref_w10)
let r_w10_kohm = (v(vdd)-v(ref_w10))/i(vsense_w10)*1e-3
let i_w40_ua = i(vsense_w40)*1e6
let vgs_w40_v = v(ref_w40)
let r_w40_kohm = (v(vdd)-v(ref_w40))/i(vsense_w40)*1e-3
let body_factor = v(factor)
print i_w10_ua vgs_w10_v r_w10_kohm i_w40_ua vgs_w40_v r_w40_kohm body_factor
.endc
.end
