Behavioural polynomial mixer for the conversion post-processing test
* The IF difference at IFP_INT - IFN_INT is (a1 v_rf + a3 v_rf^3) cos(w_lo t), so the conversion
* gain is a1/2 and the input intercept is sqrt(4/3 a1/|a3|) V peak differential, about +0.28 dBm.

.param f_lo=910e6 f_rf1=914e6 f_rf2=915e6 rf_tone_dbm=-30
.param r_if_load=50e3 c_if_load=0.5e-12 v_if_load=0.9
.param a1=8 a3=-100 c_couple=5e-12 v_if_int=1.3
.options trtol=100
.param rf_half={0.5 * sqrt(0.1 * 10 ** (rf_tone_dbm / 10))}

* RF TWO TONES, DIFFERENTIAL
Vrf1p rfp rf_midp sin(0 {rf_half} {f_rf1})
Vrf2p rf_midp 0 sin(0 {rf_half} {f_rf2})
Vrf1n rf_midn rfn sin(0 {rf_half} {f_rf1})
Vrf2n 0 rf_midn sin(0 {rf_half} {f_rf2})

* POLYNOMIAL MIXER
Bmixp ifp_int 0 V = {v_if_int} + 0.5 * ({a1} * v(rfp,rfn) + {a3} * v(rfp,rfn) * v(rfp,rfn) * v(rfp,rfn)) * cos({2 * pi * f_lo} * time)
Bmixn ifn_int 0 V = {v_if_int} - 0.5 * ({a1} * v(rfp,rfn) + {a3} * v(rfp,rfn) * v(rfp,rfn) * v(rfp,rfn)) * cos({2 * pi * f_lo} * time)

* IF COUPLING AND LOCKED LOAD
Ccoupp ifp_int ifp {c_couple}
Ccoupn ifn_int ifn {c_couple}
Rloadp ifp if_return {r_if_load}
Cloadp ifp if_return {c_if_load}
Rloadn ifn if_return {r_if_load}
Cloadn ifn if_return {c_if_load}
Vreturn if_return 0 {v_if_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 20 ps keeps the loss of the RF tones in the resampling near 0.01 dB, and 50 ps reads 0.07 dB
tran 50p 1.65u 0 50p
wrdata conversion.dat v(rfp) v(rfn) v(ifp) v(ifn) v(ifp_int) v(ifn_int)
.endc
.end
