* dubsy_mixer two-tone intercept: tones at f_rf and f_rf2, the product read on a coherent 100 ns window

* supply and trim code
Vdd vdd 0 {vdd}
Vtrim0 trim0 0 {bit0 * vdd}
Vtrim1 trim1 0 {bit1 * vdd}
Vtrim2 trim2 0 {bit2 * vdd}
Vtrim3 trim3 0 {bit3 * vdd}

* RF from 25 ohm a leg around rfcm, each tone at the differential source EMF tone
Erfcm rfbias 0 rfcm 0 1
Vtone1_p rfsp1 rfbias dc 0 sin(0 {tone / 2} {f_rf})
Vtone2_p rfsp rfsp1 dc 0 sin(0 {tone / 2} {f_rf2})
Vtone1_n rfsn1 rfbias dc 0 sin(0 {-tone / 2} {f_rf})
Vtone2_n rfsn rfsn1 dc 0 sin(0 {-tone / 2} {f_rf2})
Rsource_p rfsp rfp 25
Rsource_n rfsn rfn 25

* LO around locm; the DC values freeze it for the .ac, one switch of each pair on
Elocm lobias 0 locm 0 1
Vlo_p lop lobias dc {lo} sin(0 {lo} {f_lo})
Vlo_n lon lobias dc {-lo} sin(0 {-lo} {f_lo})

* differential current into the IF port for the IF response, off in the transient
Iif_p 0 ifp dc 0 ac 0.5
Iif_n 0 ifn dc 0 ac 0.5 180

Xmixer vdd 0 rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 rfcm locm dubsy_mixer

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
