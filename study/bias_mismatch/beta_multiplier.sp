* beta-multiplier at tt: bias current and gm against a 1 mV offset in the wide device
.lib cornerMOSlv.lib mos_tt
.param vos=0 rref=2k
Vdd vdd 0 1.2

* mirror, diode on the wide side
XP1 n1 n2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XP2 n2 n2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* narrow device at 1.5625 times the density of the wide one
XN1 n1 n1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
Vos n1 g2 {vos}
XN2 n2 g2 s2 0 sg13_lv_nmos w=1.25u l=0.13u ng=1
R1 s2 0 {rref}
.nodeset v(n1)=0.5 v(n2)=0.7 v(s2)=0.05

.control
op
let bias_ua = v(s2) / 2000 * 1e6
let gm_us = @n.xn2.nsg13_lv_nmos[gm] * 1e6
print bias_ua gm_us v(s2)
alterparam vos=1m
reset
op
let bias_offset_ua = v(s2) / 2000 * 1e6
let gm_offset_us = @n.xn2.nsg13_lv_nmos[gm] * 1e6
print bias_offset_ua gm_offset_us
.endc
.end
