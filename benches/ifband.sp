* dubsy_mixer IF band: differential IF response with the LO frozen, at each LO polarity

* supply and trim code
Vdd vdd 0 {vdd}
Vtrim0 trim0 0 {bit0 * vdd}
Vtrim1 trim1 0 {bit1 * vdd}
Vtrim2 trim2 0 {bit2 * vdd}
Vtrim3 trim3 0 {bit3 * vdd}

* RF inputs held at rfcm through the source resistance
Erfcm rfbias 0 rfcm 0 1
Rsource_p rfbias rfp 25
Rsource_n rfbias rfn 25

* LO frozen around locm, lop high first
Elocm lobias 0 locm 0 1
Vlo_p lop lobias dc {lo}
Vlo_n lon lobias dc {-lo}

* differential current into the IF port
Iif_p 0 ifp dc 0 ac 0.5
Iif_n 0 ifn dc 0 ac 0.5 180

Xmixer vdd 0 rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 rfcm locm dubsy_mixer

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

ac dec 40 1meg 1g
let gif = db(v(ifp) - v(ifn))
wrdata ifband_lop.dat gif

* the other polarity, lon high
op
let swing = v(lop) - v(lobias)
let low = -swing
alter vlo_p dc = $&low
alter vlo_n dc = $&swing
ac dec 40 1meg 1g
let gif = db(v(ifp) - v(ifn))
wrdata ifband_lon.dat gif
.endc
.end
