# Core sizes of point f8_chosen of the gain budget study, the input of tests/test_bias.py. The bleed carries half
# of the sinks' current, and its drop is 1.2 V less the IF level that the core model gives at tt with that bleed.
doublet:
  ratio: 5
  length_um: 0.13
  unit_width_um: 18
  unit_fingers: 9
  large_width_um: 90
  large_fingers: 45
tails:
  width_um: 388
  fingers: 97
  length_um: 0.3
  current_ma: 0.88
sinks:
  width_um: 97
  fingers: 24
  length_um: 0.3
  current_ma: 0.22
quad:
  switch_width_um: 16
  fingers: 8
  length_um: 0.13
bleed:
  current_ma: 0.11
  drop_v: 0.2377
levels:
  rfcm_level_v: 0.16
  rfcm_level_ptat: true
  locm_level_v: 0.16
