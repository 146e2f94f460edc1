Coherent two-tone conversion bench of the Gilbert-cell mixer
* The RF tones start at t = 0, and the post-processing fits the decay of the IF port network
* (about 250 to 310 ns over the corners) together with the tones in the last 1 us. That window
* opens at 0.65 us, past the two time constants that the fit needs at every corner.
* The step is held fixed: trtol = 100 keeps the truncation error from shortening it, because a
* step that floats raises the floor of the IM bins by 40 dB or more.

.param rf_half = {0.5 * sqrt(0.1 * 10 ** (rf_tone_dbm / 10))}
.param lo_half = {0.5 * lo_vpk_diff}
.options trtol=100

* SUPPLY
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* DEVICE UNDER TEST
Xdut vdd vss rfp rfn lop lon ifp ifn ifp_int ifn_int gilbert_mixer

* RF TWO TONES, DIFFERENTIAL
Vrf1p rfp rf_midp sin(0 {rf_half} {f_rf1})
Vrf2p rf_midp 0 sin(0 {rf_half} {f_rf2})
Vrf1n rf_midn rfn sin(0 {rf_half} {f_rf1})
Vrf2n 0 rf_midn sin(0 {rf_half} {f_rf2})

* LO, DIFFERENTIAL
Vlop lop 0 sin(0 {lo_half} {f_lo})
Vlon 0 lon sin(0 {lo_half} {f_lo})

* IF LOAD
Rloadp ifp if_return {r_if_load}
Cloadp ifp if_return {c_if_load}
Rloadn ifn if_return {r_if_load}
Cloadn ifn if_return {c_if_load}
Vreturn if_return 0 {v_if_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 1.65u 0 50p
rusage all
wrdata conversion.dat v(rfp) v(rfn) v(ifp) v(ifn) v(ifp_int) v(ifn_int)
.endc
.end
