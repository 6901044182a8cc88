# Test input for the netlist and sizes tests: a small K = 3 core, unlike design/sizes.yaml. The levels block comes last.
# Of the bias block, only the mirror's unit and bleed count are given, which the loads read.
doublet:
  ratio: 3
  length_um: 0.13
  unit_width_um: 6
  unit_fingers: 3
  large_width_um: 18
  large_fingers: 9
tails:
  width_um: 60
  fingers: 15
  length_um: 0.3
  current_ma: 0.5
fold:
  width_um: 32
  fingers: 8
  length_um: 0.2
  sense_width_um: 0.5
  sense_length_um: 20
coupling:
  side_um: 20
sinks:
  width_um: 15
  fingers: 6
  length_um: 0.3
  current_ma: 0.12
quad:
  switch_width_um: 8
  fingers: 4
  length_um: 0.13
loads:
  width_um: 2
  length_um: 8
  if_cap_side_um: 20
  cm_cap_side_um: 6
bleed:
  current_ma: 0.06
  drop_v: 0.1
bias:
  mirror:
    unit:
      width_um: 4
      fingers: 2
      length_um: 1
    units:
      bleed: 3
levels:
  rfcm_level_v: 0.16
  rfcm_level_ptat: true
  locm_level_v: 0.16
