* scratch checks
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
V1 a 0 1
XR1 a 0 0 rppd w=1u l=5u b=0
V2 c 0 dc 0 ac 1
XC1 c 0 cap_cmim w=36u l=36u
Iref vdd n1 100u
Vdd vdd 0 1.2
XM1 n1 n1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
Vd d 0 0.6
Vg g 0 0.55
XM2 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
.control
set num_threads=1
op
print i(v1) v(n1) i(vd)
let r = -1/i(v1)
print r
alter iref dc = 50u
op
print v(n1)
let ib = 70e-6
alter iref dc = $&ib
op
print v(n1)
ac lin 1 1e6 1e6
let cc = -imag(i(v2))/(2*pi*1e6)
print cc
.endc
.end
