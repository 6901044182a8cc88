* dubsy gain budget core, point {{ point.name }}, corner {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerRES.lib res_{{ corner.res }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.temp {{ corner.temp }}

* supply and bench references
Vdd vdd 0 {{ corner.vdd }}
Iref vdd nref {{ iref }}
{% if point.rfcm_tail_v is defined %}
* rfcm from a diode replica of the small doublet device standing on the tail level
XMcmp ncm nbp vdd vdd sg13_lv_pmos w={{ cm_pmos_w }}u l={{ point.bleed_l }}u ng=1
XMcm ncm ncm ncmsrc 0 sg13_lv_nmos w={{ cm_nmos_w }}u l={{ point.doublet_l }}u ng=1
{% if point.rfcm_tail_ptat is defined %}
* PTAT level, a stand-in for a bias-cell output that tracks the tail saturation voltage
Vcmsrc ncmsrc 0 {{ (point.rfcm_tail_v * (corner.temp + 273.15) / 300.15) | round(4) }}
{% else %}
Vcmsrc ncmsrc 0 {{ point.rfcm_tail_v }}
{% endif %}
Ercfm rfcm 0 ncm 0 1
{% else %}
Vrfcm rfcm 0 {{ point.rfcm }}
{% endif %}

* RF source, 25 ohm a leg, second tone off until the two-tone run; Vcored steps the static sweep
Vcored cored 0 0
Ecorep xp0 rfcm cored 0 0.5
Ecoren xn0 rfcm cored 0 -0.5
Vtonep1 xp1 xp0 dc 0 ac 0.5 sin(0 {{ tone }} 2.09g)
Vtonep2 xp2 xp1 dc 0 sin(0 0 2.08g)
Rsp xp2 rfp 25
Vtonen1 xn1 xn0 dc 0 ac 0.5 180 sin(0 {{ -tone }} 2.09g)
Vtonen2 xn2 xn1 dc 0 sin(0 0 2.08g)
Rsn xn2 rfn 25

* differential current into the IF port, for the IF response that any core shows
Iop 0 ifp dc 0 ac 0
Ion 0 ifn dc 0 ac 0 180

* LO
{% if point.locm_track_v is defined %}
* locm from a one-finger switch replica at the quad's DC density, standing on a level
XMlcp nlc nbp vdd vdd sg13_lv_pmos w={{ (point.bleed_ref_w * point.sink_ma / 2 / point.switch_ng / 0.05) | round(4) }}u l={{ point.bleed_l }}u ng=1
XMlc nlc nlc nlcsrc 0 sg13_lv_nmos w={{ (point.switch_w / point.switch_ng) | round(4) }}u l={{ point.switch_l }}u ng=1
Vlcsrc nlcsrc 0 {{ point.locm_track_v }}
Elocm lcm 0 nlc 0 1
Vlop lop lcm dc 0 sin(0 {{ point.lo }} 2.1g)
Vlon lon lcm dc 0 sin(0 {{ -point.lo }} 2.1g)
{% else %}
Vlop lop 0 dc {{ locm }} sin({{ locm }} {{ point.lo }} 2.1g)
Vlon lon 0 dc {{ locm }} sin({{ locm }} {{ -point.lo }} 2.1g)
{% endif %}

* tail and bleed mirrors
XMref nref nref 0 0 sg13_lv_nmos w={{ wref }}u l={{ point.tail_l }}u ng={{ point.ref_ng }}
XMta ta nref 0 0 sg13_lv_nmos w={{ point.tail_w }}u l={{ point.tail_l }}u ng={{ point.tail_ng }}
XMtb tb nref 0 0 sg13_lv_nmos w={{ point.tail_w }}u l={{ point.tail_l }}u ng={{ point.tail_ng }}
XMbr nbp nref 0 0 sg13_lv_nmos w={{ wref }}u l={{ point.tail_l }}u ng={{ point.ref_ng }}
XMbd nbp nbp vdd vdd sg13_lv_pmos w={{ point.bleed_ref_w }}u l={{ point.bleed_l }}u ng={{ point.bleed_ref_ng }}
{% if not fold %}
XMbp sp nbp vdd vdd sg13_lv_pmos w={{ bleed_w }}u l={{ point.bleed_l }}u ng={{ point.bleed_ng }}
XMbn sn nbp vdd vdd sg13_lv_pmos w={{ bleed_w }}u l={{ point.bleed_l }}u ng={{ point.bleed_ng }}
{% endif %}

* doublet, drains probed for the trim servo
XMa1 dp rfp ta 0 sg13_lv_nmos w={{ point.doublet_w }}u l={{ point.doublet_l }}u ng={{ point.doublet_ng }}
XMa2 dn rfn ta 0 sg13_lv_nmos w={{ doublet_kw }}u l={{ point.doublet_l }}u ng={{ doublet_kng }}
XMb1 dp rfp tb 0 sg13_lv_nmos w={{ doublet_kw }}u l={{ point.doublet_l }}u ng={{ doublet_kng }}
XMb2 dn rfn tb 0 sg13_lv_nmos w={{ point.doublet_w }}u l={{ point.doublet_l }}u ng={{ point.doublet_ng }}
Vmp dp {{ drain_p }} 0
Vmn dn {{ drain_n }} 0
{% if fold %}

* fold: PMOS sources carry the doublet current, their gates sit at the drain common mode
XMfp fp pcm vdd vdd sg13_lv_pmos w={{ point.fold_w }}u l={{ point.fold_l }}u ng={{ point.fold_ng }}
XMfn fn pcm vdd vdd sg13_lv_pmos w={{ point.fold_w }}u l={{ point.fold_l }}u ng={{ point.fold_ng }}
XRcmp fp pcm 0 rppd w={{ point.cm_res_w }}u l={{ point.cm_res_l }}u b=0
XRcmn fn pcm 0 rppd w={{ point.cm_res_w }}u l={{ point.cm_res_l }}u b=0
XCcp fp cp cap_cmim w={{ point.couple_side }}u l={{ point.couple_side }}u
XCcn fn cn cap_cmim w={{ point.couple_side }}u l={{ point.couple_side }}u
Vcp cp sp 0
Vcn cn sn 0

* quad sinks, mirrored from the tail reference
XMsp sp nref 0 0 sg13_lv_nmos w={{ sink_w }}u l={{ point.tail_l }}u ng={{ point.sink_ng }}
XMsn sn nref 0 0 sg13_lv_nmos w={{ sink_w }}u l={{ point.tail_l }}u ng={{ point.sink_ng }}
{% endif %}

* trim replica, a doublet copy with its drains held at 0.6 V
Vrepd repd 0 0
Erepp repp rfcm repd 0 0.5
Erepn repn rfcm repd 0 -0.5
XRa1 rdp repp rta 0 sg13_lv_nmos w={{ point.doublet_w }}u l={{ point.doublet_l }}u ng={{ point.doublet_ng }}
XRa2 rdn repn rta 0 sg13_lv_nmos w={{ doublet_kw }}u l={{ point.doublet_l }}u ng={{ doublet_kng }}
XRb1 rdp repp rtb 0 sg13_lv_nmos w={{ doublet_kw }}u l={{ point.doublet_l }}u ng={{ doublet_kng }}
XRb2 rdn repn rtb 0 sg13_lv_nmos w={{ point.doublet_w }}u l={{ point.doublet_l }}u ng={{ point.doublet_ng }}
XRta rta nref 0 0 sg13_lv_nmos w={{ point.tail_w }}u l={{ point.tail_l }}u ng={{ point.tail_ng }}
XRtb rtb nref 0 0 sg13_lv_nmos w={{ point.tail_w }}u l={{ point.tail_l }}u ng={{ point.tail_ng }}
Vrdp rdrain rdp 0
Vrdn rdrain rdn 0
Vrdrain rdrain 0 0.6

* quad
XS1 ifp lop sp 0 sg13_lv_nmos w={{ point.switch_w }}u l={{ point.switch_l }}u ng={{ point.switch_ng }}
XS2 ifn lon sp 0 sg13_lv_nmos w={{ point.switch_w }}u l={{ point.switch_l }}u ng={{ point.switch_ng }}
XS3 ifn lop sn 0 sg13_lv_nmos w={{ point.switch_w }}u l={{ point.switch_l }}u ng={{ point.switch_ng }}
XS4 ifp lon sn 0 sg13_lv_nmos w={{ point.switch_w }}u l={{ point.switch_l }}u ng={{ point.switch_ng }}

* loads and IF capacitor
XRp vdd ifp 0 rppd w={{ point.load_w }}u l={{ point.load_l }}u b={{ point.load_b }}
XRn vdd ifn 0 rppd w={{ point.load_w }}u l={{ point.load_l }}u b={{ point.load_b }}
* load replica for reading its resistance at the corner
Vrmeas rmeas 0 0.5
XRmeas rmeas 0 0 rppd w={{ point.load_w }}u l={{ point.load_l }}u b={{ point.load_b }}
XCif ifp ifn cap_cmim w={{ point.cap_side }}u l={{ point.cap_side }}u
{% if point.if_cm_side is defined %}
* small caps to ground take the common-mode LO ripple off the switch drains
XCifp ifp 0 cap_cmim w={{ point.if_cm_side }}u l={{ point.if_cm_side }}u
XCifn ifn 0 cap_cmim w={{ point.if_cm_side }}u l={{ point.if_cm_side }}u
{% endif %}
{% if point.sp_extra_ff is defined %}

* wiring estimate on the switch sources, a probe only
Cspx sp 0 {{ point.sp_extra_ff }}f
Csnx sn 0 {{ point.sp_extra_ff }}f
{% endif %}
{% if point.if_extra_ff is defined %}

* wiring estimate on the IF nodes, a probe only
Cifpx ifp 0 {{ point.if_extra_ff }}f
Cifnx ifn 0 {{ point.if_extra_ff }}f
{% endif %}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* trim servo
* The reference is moved until the replica gm matches its tt value, which is what the
* constant-gm cell and its trim do. A fixed reference would flatter the cold corners.
let ib = {{ iref }}
let n = 0
let gm_final = 0
let gm_core = 0
let g10_db = 0
let g20_db = 0
let g30_db = 0
let gm_rf = 0
let gm_fold = 0
let go10_db = 0
let go30_db = 0
while n < {{ servo_steps }}
  alter iref dc = $&ib
  dc vrepd -0.5m 0.5m 1m
  let gm = abs((i(vrdp)[1] - i(vrdn)[1]) - (i(vrdp)[0] - i(vrdn)[0])) / 1m
  let const.ib = const.ib * ({{ gm_target }} / gm)^1.4
  let const.n = const.n + 1
end
alter iref dc = $&ib
dc vrepd -0.5m 0.5m 1m
let gm_read = abs((i(vrdp)[1] - i(vrdn)[1]) - (i(vrdp)[0] - i(vrdn)[0])) / 1m
let const.gm_final = gm_read
dc vcored -0.5m 0.5m 1m
let gm_read = abs((i(vmp)[1] - i(vmn)[1]) - (i(vmp)[0] - i(vmn)[0])) / 1m
let const.gm_core = gm_read
{% if static %}

* static sweeps of the replica and of the doublet in the core, LO at locm
dc vrepd -0.1 0.1 2m
let irep = i(vrdp) - i(vrdn)
wrdata replica_sweep.dat irep
dc vcored -0.1 0.1 2m
let icore = i(vmp) - i(vmn)
wrdata core_sweep.dat icore
{% endif %}

* IF response with the LO frozen, one switch of each pair on
{% if point.locm_track_v is defined %}
alter vlop dc = {{ point.lo }}
alter vlon dc = {{ -point.lo }}
{% else %}
alter vlop dc = {{ locm + point.lo }}
alter vlon dc = {{ locm - point.lo }}
{% endif %}
ac lin 3 10meg 30meg
let gif = db(v(ifp) - v(ifn))
let const.g10_db = gif[0]
let const.g20_db = gif[1]
let const.g30_db = gif[2]
ac lin 1 2.09g 2.09g
let const.gm_rf = mag(i(vmp) - i(vmn))
{% if fold %}
let const.gm_fold = mag(i(vcp) - i(vcn))
{% endif %}
ac dec 40 1meg 1g
let gif = db(v(ifp) - v(ifn))
wrdata ifband_rf.dat gif
alter @vtonep1[acmag] = 0
alter @vtonen1[acmag] = 0
alter @iop[acmag] = 0.5
alter @ion[acmag] = 0.5
ac lin 3 10meg 30meg
let gif = db(v(ifp) - v(ifn))
let const.go10_db = gif[0]
let const.go30_db = gif[2]
ac dec 40 1meg 1g
let gif = db(v(ifp) - v(ifn))
wrdata ifband_out.dat gif
alter @iop[acmag] = 0
alter @ion[acmag] = 0
{% if point.locm_track_v is defined %}
alter vlop dc = 0
alter vlon dc = 0
{% else %}
alter vlop dc = {{ locm }}
alter vlon dc = {{ locm }}
{% endif %}

op
let iref_final = ib
let vds_ta = v(ta)
let vds_tb = v(tb)
let vds_doublet = v({{ drain_p }}) - v(tb)
let vds_switch = v(ifp) - v(sp)
let vsd_bleed = v(vdd) - v({{ drain_p }})
{% if fold %}
let vds_sink = v(sp)
let vdss_sink = @n.xmsp.nsg13_lv_nmos[vdss]
{% endif %}
let drop_load = v(vdd) - v(ifp)
let rload = -0.5 / i(vrmeas)
let locm = v(lop)
let quad_a = @n.xs1.nsg13_lv_nmos[ids] + @n.xs2.nsg13_lv_nmos[ids]
let tail_a = @n.xmta.nsg13_lv_nmos[ids]
let idd_op = -i(vdd)
let vdss_tail = @n.xmta.nsg13_lv_nmos[vdss]
let vdss_doublet = @n.xmb1.nsg13_lv_nmos[vdss]
print gm_final gm_core gm_rf gm_fold iref_final idd_op tail_a g10_db g20_db g30_db go10_db go30_db vds_ta vds_tb vds_doublet vds_switch vsd_bleed {{ 'vds_sink vdss_sink ' if fold else '' }}drop_load rload locm quad_a vdss_tail vdss_doublet v(rfcm) v(sp) v(ifp) > op.txt

{% for bench in benches %}
* {{ bench.name }}
alter @vtonep1[sin] = [ 0 {{ bench.tone1 }} 2.09g ]
alter @vtonen1[sin] = [ 0 {{ -bench.tone1 }} 2.09g ]
alter @vtonep2[sin] = [ 0 {{ bench.tone2 }} 2.08g ]
alter @vtonen2[sin] = [ 0 {{ -bench.tone2 }} 2.08g ]
tran {{ step }} {{ stop }} {{ settle }} {{ step }}
linearize v(ifp) v(ifn) i(vdd) v(ta) v(tb) v({{ drain_p }}) v(sp)
let vif = v(ifp) - v(ifn)
let idd = -i(vdd)
let vds_tail = v(ta)
let vds_doublet = v({{ drain_p }}) - v(tb)
let vds_switch = v(ifp) - v(sp)
wrdata {{ bench.name }}.dat vif idd vds_tail vds_doublet vds_switch
{% endfor %}
.endc
.end
