gm/Id of transconductor units at their simulated and silicon currents
* header.spice holds the models, .temp and the parameters id_sim and id_silicon
.include header.spice

.csparam id_sim = {id_sim}
.csparam id_silicon = {id_silicon}

* BIAS
* source at the tail's drain level, body at 0 V
vsource s 0 0.3
vgate g s 0.6
vdrain_w60 d_w60 s 0.4
vdrain_w180 d_w180 s 0.4

* UNITS
* w60 gives gm/Id near 13 at tt and 0.8 mA, w180 near 17
xgm_w60 d_w60 g s 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
xgm_w180 d_w180 g s 0 sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=36

.control
dc vgate 0.2 1.2 1m
let vgs = v(g)-v(s)

* terminal gm, source and drain series resistance included
let id_w60 = -i(vdrain_w60)
let gmid_w60 = deriv(id_w60)/id_w60
let id_w180 = -i(vdrain_w180)
let gmid_w180 = deriv(id_w180)/id_w180

meas dc vgs_sim_w60 find vgs when id_w60=id_sim
meas dc gmid_sim_w60 find gmid_w60 when id_w60=id_sim
meas dc gmid_silicon_w60 find gmid_w60 when id_w60=id_silicon
meas dc vgs_sim_w180 find vgs when id_w180=id_sim
meas dc gmid_sim_w180 find gmid_w180 when id_w180=id_sim
meas dc gmid_silicon_w180 find gmid_w180 when id_w180=id_silicon

let gain_change_w60_db = 20*log10(gmid_silicon_w60/gmid_sim_w60)
let gain_change_w180_db = 20*log10(gmid_silicon_w180/gmid_sim_w180)
let id_sim_ma = id_sim*1e3
let id_silicon_ma = id_silicon*1e3
print id_sim_ma id_silicon_ma gain_change_w60_db gain_change_w180_db
.endc
.end
