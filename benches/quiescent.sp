Quiescent bench of the Gilbert-cell mixer, LO alone
* The isolation at the corners comes from layout asymmetry alone and sits near the numerical floor,
* so the run holds vntol at 1 nV and reltol at 1e-5.

.param lo_half = {0.5 * lo_vpk_diff}
.options vntol=1e-9 reltol=1e-5

* SUPPLY
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* DEVICE UNDER TEST
Xdut vdd vss rfp rfn lop lon ifp ifn ifp_int ifn_int gilbert_mixer

* RF PORTS AT REST
Vrfp rfp 0 0
Vrfn rfn 0 0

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
tran 20p 0.15u 0 20p
rusage all
wrdata quiescent.dat v(lop) v(lon) v(ifp) v(ifn) v(ifp_int) v(ifn_int) i(vvdd)
.endc
.end
