* twotone reference: a known cubic, an ideal mixer and a one-pole IF load at 35 MHz

* cubic y = a1 v + a3 v^3, its input intercept at the EMF emf_ip (0 dBm available from 50 ohm)
.param a1 = 1m
.param emf_ip = 0.632456
.param a3 = {-4 / 3 * a1 / (emf_ip * emf_ip)}

* IF load on each leg, pole at 35 MHz (numparam has no pi)
.param twopi = 6.283185307179586
.param r_if = 1k
.param c_if = {1 / (twopi * 35meg * r_if)}

* RF from 25 ohm a leg, each tone at the differential source EMF tone
Vtone1_p rfsp1 0 dc 0 sin(0 {tone / 2} {f_rf})
Vtone2_p rfsp rfsp1 dc 0 sin(0 {tone / 2} {f_rf2})
Vtone1_n rfsn1 0 dc 0 sin(0 {-tone / 2} {f_rf})
Vtone2_n rfsn rfsn1 dc 0 sin(0 {-tone / 2} {f_rf2})
Rsource_p rfsp rfp 25
Rsource_n rfsn rfn 25
Rin_p rfp 0 1e12
Rin_n rfn 0 1e12

* cubic, then an ideal mixer driving the IF pair
Bcubic y 0 v = {a1} * (v(rfp) - v(rfn)) + {a3} * (v(rfp) - v(rfn)) * (v(rfp) - v(rfn)) * (v(rfp) - v(rfn))
Bmix ifn ifp i = v(y) * cos({twopi * f_lo} * time)
Rif_p ifp 0 {r_if}
Cif_p ifp 0 {c_if}
Rif_n ifn 0 {r_if}
Cif_n ifn 0 {c_if}

* differential current into the IF port for the IF response, off in the transient
Iif_p 0 ifp dc 0 ac 0.5
Iif_n 0 ifn dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* IF response at the fundamental, the second tone and the product
ac lin 3 10meg 30meg
let gif = db(v(ifp) - v(ifn))
wrdata twotone_ac.dat gif

* 60 ns of settling keeps the IF start-up out of the 30 MHz bin
tran 5p 160n 60n 5p
linearize v(ifp) v(ifn)
let vif = v(ifp) - v(ifn)
wrdata twotone.dat vif
.endc
.end
