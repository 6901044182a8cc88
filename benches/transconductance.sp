* dubsy_mixer transconductance: LO frozen, IF nodes held, differential current into ifp and ifn at f_rf

* supply and trim code
Vdd vdd 0 {vdd}
Vtrim0 trim0 0 {bit0 * vdd}
Vtrim1 trim1 0 {bit1 * vdd}
Vtrim2 trim2 0 {bit2 * vdd}
Vtrim3 trim3 0 {bit3 * vdd}

* RF from 25 ohm a leg around rfcm, 1 V differential EMF
Erfcm rfbias 0 rfcm 0 1
Vrf_p rfsp rfbias dc 0 ac 0.5
Vrf_n rfsn rfbias dc 0 ac 0.5 180
Rsource_p rfsp rfp 25
Rsource_n rfsn rfn 25

* LO frozen around locm, lop high first
Elocm lobias 0 locm 0 1
Vlo_p lop lobias dc {lo}
Vlo_n lon lobias dc {-lo}

* IF nodes held by the bench, current read into each port
Vhold_p ifp hold_p dc 0
Vhold_n ifn hold_n dc 0
Chold_p hold_p 0 10n
Chold_n hold_n 0 10n

* RF frequency for the control block
.csparam rf_hz = {f_rf}

Xmixer vdd 0 rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 rfcm locm dubsy_mixer

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
set f_rf = $&rf_hz

* lop high; the current into a port is minus the current through its holding source
ac lin 1 $f_rf $f_rf
let gm = (i(vhold_n) - i(vhold_p)) / (v(rfp) - v(rfn))
let gm_re = real(gm)
let gm_im = imag(gm)
wrdata transconductance.dat gm_re gm_im
.endc
.end
