# second doublet sizing for the layout test: K = 5 with odd finger counts, two rows
doublet:
  ratio: 5
  length_um: 0.13
  unit_width_um: 22.5
  unit_fingers: 9
  large_width_um: 112.5
  large_fingers: 45
tails:
  width_um: 200.0
  fingers: 80
  length_um: 0.3
  current_ma: 0.5
fold:
  width_um: 100.0
  fingers: 40
  length_um: 0.2
  sense_width_um: 0.5
  sense_length_um: 30.0
coupling:
  side_um: 40.0
sinks:
  width_um: 60.0
  fingers: 24
  length_um: 0.3
  current_ma: 0.2
