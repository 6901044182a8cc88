* dubsy_mixer conversion gain: one tone at f_rf, LO at f_lo, IF read on a coherent 100 ns window

* supply and trim code
Vdd vdd 0 {vdd}
Vtrim0 trim0 0 {bit0 * vdd}
Vtrim1 trim1 0 {bit1 * vdd}
Vtrim2 trim2 0 {bit2 * vdd}
Vtrim3 trim3 0 {bit3 * vdd}

* RF from 25 ohm a leg around rfcm, tone is the differential source EMF
Erfcm rfbias 0 rfcm 0 1
Vtone_p rfsp rfbias dc 0 sin(0 {tone / 2} {f_rf})
Vtone_n rfsn rfbias dc 0 sin(0 {-tone / 2} {f_rf})
Rsource_p rfsp rfp 25
Rsource_n rfsn rfn 25

* LO around locm
Elocm lobias 0 locm 0 1
Vlo_p lop lobias dc 0 sin(0 {lo} {f_lo})
Vlo_n lon lobias dc 0 sin(0 {-lo} {f_lo})

Xmixer vdd 0 rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 rfcm locm dubsy_mixer

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* 60 ns of settling, 13 IF time constants at 34 MHz, keeps the start-up out of the 30 MHz bin
tran 5p 160n 60n 5p
linearize v(ifp) v(ifn)
let vif = v(ifp) - v(ifn)
wrdata conversion.dat vif
.endc
.end
