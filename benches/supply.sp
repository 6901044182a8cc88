* dubsy_mixer supply current: core and bias with the LO running and no RF, mean over 20 LO periods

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

* LO around locm
Elocm lobias 0 locm 0 1
Vlo_p lop lobias dc 0 sin(0 {lo} {f_lo})
Vlo_n lon lobias dc 0 sin(0 {-lo} {f_lo})

Xmixer vdd 0 rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 rfcm locm dubsy_mixer

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* 20 periods of 2.1 GHz after 25 ns, sampled 1000 times, so the step stays under 10 ps
tran 9.52380952p 34.5238095n 25n 9.52380952p
linearize i(vdd)
let idd = -i(vdd)
wrdata supply.dat idd
.endc
.end
