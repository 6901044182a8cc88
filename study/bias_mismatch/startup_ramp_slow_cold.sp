* beta-multiplier without start-up at ss, -45 C, 1.08 V: .op from zero against supply ramps from 0 V
.lib cornerMOSlv.lib mos_ss
.param ramp=1u
Vdd vdd 0 pwl(0 0 {ramp} 1.08 {2*ramp} 1.08)

XP1 n1 n2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XP2 n2 n2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XN1 n1 n1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XN2 n2 n1 s2 0 sg13_lv_nmos w=1.25u l=0.13u ng=1
R1 s2 0 2k
.temp -45
.ic v(n1)=0 v(n2)=0 v(s2)=0

.control
op
let op_bias_ua = v(s2) / 2000 * 1e6
print op_bias_ua
foreach ramp 1e-6 1e-4 1e-2
  alterparam ramp = $ramp
  reset
  let tstep = $ramp / 200
  let tend = 2 * $ramp
  let tread = 1.99 * $ramp
  set tstep_value = "$&tstep"
  set tend_value = "$&tend"
  set tread_value = "$&tread"
  tran $tstep_value $tend_value uic
  meas tran end_volts find v(s2) at=$tread_value
  let end_bias_ua = end_volts / 2000 * 1e6
  echo ramp $ramp s
  print end_bias_ua
end
.endc
.end
