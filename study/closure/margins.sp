* dubsy_mixer margins: least vds - vdss of the on switch, a sink, a doublet device, a tail and a bleed cascode with the LO running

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
save v(xmixer.sp) v(ifp) v(locm)
save @n.xmixer.xquad.xm1_1.nsg13_lv_nmos[vds] @n.xmixer.xquad.xm1_1.nsg13_lv_nmos[vdss]
save @n.xmixer.xdoublet.xmsink_p.nsg13_lv_nmos[vds] @n.xmixer.xdoublet.xmsink_p.nsg13_lv_nmos[vdss]
save @n.xmixer.xdoublet.xma1.nsg13_lv_nmos[vds] @n.xmixer.xdoublet.xma1.nsg13_lv_nmos[vdss]
save @n.xmixer.xdoublet.xma2.nsg13_lv_nmos[vds] @n.xmixer.xdoublet.xma2.nsg13_lv_nmos[vdss]
save @n.xmixer.xdoublet.xmtail_a.nsg13_lv_nmos[vds] @n.xmixer.xdoublet.xmtail_a.nsg13_lv_nmos[vdss]
* bleed
* 25 ns of settling, then 20 LO periods
tran 2p 34.524n 25n 2p
let switch = @n.xmixer.xquad.xm1_1.nsg13_lv_nmos[vds] - @n.xmixer.xquad.xm1_1.nsg13_lv_nmos[vdss]
let sink = @n.xmixer.xdoublet.xmsink_p.nsg13_lv_nmos[vds] - @n.xmixer.xdoublet.xmsink_p.nsg13_lv_nmos[vdss]
let unit = @n.xmixer.xdoublet.xma1.nsg13_lv_nmos[vds] - @n.xmixer.xdoublet.xma1.nsg13_lv_nmos[vdss]
let large = @n.xmixer.xdoublet.xma2.nsg13_lv_nmos[vds] - @n.xmixer.xdoublet.xma2.nsg13_lv_nmos[vdss]
let tail = @n.xmixer.xdoublet.xmtail_a.nsg13_lv_nmos[vds] - @n.xmixer.xdoublet.xmtail_a.nsg13_lv_nmos[vdss]
meas tran switch_margin min switch
meas tran sink_margin min sink
meas tran unit_margin min unit
meas tran large_margin min large
meas tran tail_margin min tail
meas tran source_mean avg v(xmixer.sp)
meas tran source_high max v(xmixer.sp)
meas tran source_low min v(xmixer.sp)
meas tran if_mean avg v(ifp)
meas tran locm avg v(locm)
* bleed margins
let doublet_margin = min(unit_margin, large_margin)
print doublet_margin
.endc
.end
