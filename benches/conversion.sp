Coherent two-tone conversion bench of the Gilbert-cell mixer
* The RF tones start at t = 0, so the IF port network needs more than 8 of its time constants
* (r_if_load times the 5 pF coupling and c_if_load, 275 ns) before the 1 us window of the
* post-processing opens. The run is 3.3 us, the window opens at 2.3 us.

.param rf_half = {0.5 * sqrt(0.1 * 10 ** (rf_tone_dbm / 10))}
.param lo_half = {0.5 * lo_vpk_diff}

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
tran 20p 3.3u 0 20p
wrdata conversion.dat v(rfp) v(rfn) v(ifp) v(ifn) v(ifp_int) v(ifn_int)
.endc
.end
