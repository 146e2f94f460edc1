Quad alone: the block's switching quad fed by ideal RF currents
* header.spice holds the models, .temp and the parameters of the run, written by quad_alone.py
.include header.spice

.param lo_half = {0.5*lo_vpk_diff}
.csparam t_start = {t_start}
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}

* SUPPLY AND LO BIAS
vvdd vdd 0 {vdd}
vvlob vlob 0 {vlob}

* LO, DIFFERENTIAL
vlop lop 0 dc 0 sin(0 {lo_half} {f_lo})
vlon 0 lon dc 0 sin(0 {lo_half} {f_lo})
xc_lop lop lo_gp sky130_fd_pr__cap_mim_m3_1 w={clo_w} l={clo_l}
xc_lon lon lo_gn sky130_fd_pr__cap_mim_m3_1 w={clo_w} l={clo_l}
xr_logp vlob lo_gp 0 sky130_fd_pr__res_xhigh_po_0p69 l={rlo_l}
xr_logn vlob lo_gn 0 sky130_fd_pr__res_xhigh_po_0p69 l={rlo_l}

* QUAD
* the zero-volt sources in the drain leads carry each device's drain current
xm1 d1 lo_gp a 0 sky130_fd_pr__nfet_01v8 w={quad_w} l={quad_l} nf={quad_nf}
xm2 d2 lo_gn a 0 sky130_fd_pr__nfet_01v8 w={quad_w} l={quad_l} nf={quad_nf}
xm3 d3 lo_gp b 0 sky130_fd_pr__nfet_01v8 w={quad_w} l={quad_l} nf={quad_nf}
xm4 d4 lo_gn b 0 sky130_fd_pr__nfet_01v8 w={quad_w} l={quad_l} nf={quad_nf}
vd1 ifp_int d1 0
vd2 ifn_int d2 0
vd3 ifn_int d3 0
vd4 ifp_int d4 0

* RF CURRENTS, ANTIPHASE
va a tail_a 0
vb b tail_b 0
ia tail_a 0 dc {i_dc} sin({i_dc} {i_rf} {f_rf})
ib tail_b 0 dc {i_dc} sin({i_dc} {-i_rf} {f_rf})

* LOAD NETWORK
xrl_p_0 vdd ifp_int 0 sky130_fd_pr__res_xhigh_po_5p73 l={load_l}
xrl_p_1 vdd ifp_int 0 sky130_fd_pr__res_xhigh_po_5p73 l={load_l}
xrl_p_2 vdd ifp_int 0 sky130_fd_pr__res_xhigh_po_5p73 l={load_l}
xrl_p_3 vdd ifp_int 0 sky130_fd_pr__res_xhigh_po_5p73 l={load_l}
xrl_p_4 vdd ifp_int 0 sky130_fd_pr__res_xhigh_po_5p73 l={load_l}
xrl_p_5 vdd ifp_int 0 sky130_fd_pr__res_xhigh_po_5p73 l={load_l}
xrl_n_0 vdd ifn_int 0 sky130_fd_pr__res_xhigh_po_5p73 l={load_l}
xrl_n_1 vdd ifn_int 0 sky130_fd_pr__res_xhigh_po_5p73 l={load_l}
xrl_n_2 vdd ifn_int 0 sky130_fd_pr__res_xhigh_po_5p73 l={load_l}
xrl_n_3 vdd ifn_int 0 sky130_fd_pr__res_xhigh_po_5p73 l={load_l}
xrl_n_4 vdd ifn_int 0 sky130_fd_pr__res_xhigh_po_5p73 l={load_l}
xrl_n_5 vdd ifn_int 0 sky130_fd_pr__res_xhigh_po_5p73 l={load_l}
xc_f ifp_int ifn_int sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}

* DRAINS HELD
* held = 1 ties the drains to ideal sources at their operating level through 1 mohm, with v_if peak
* differential at f_drain on them. A switched resistor stands in for .if, because ngspice stops at
* .if once the kit's models are included.
.param r_hold = {held ? 1e-3 : 1e12}
vholdp hold_p 0 dc {v_drain} sin({v_drain} {0.5*v_if} {f_drain})
vholdn hold_n 0 dc {v_drain} sin({v_drain} {-0.5*v_if} {f_drain})
rholdp ifp_int hold_p {r_hold}
rholdn ifn_int hold_n {r_hold}

.control
set wr_singlescale
set wr_vecnames
tran $&t_step $&t_stop $&t_start $&t_step
wrdata quad_alone.dat v(ifp_int) v(ifn_int) i(vd1) i(vd2) i(vd3) i(vd4) i(va) i(vb) v(a) v(b) v(lo_gp) v(lo_gn)
.endc
.end
