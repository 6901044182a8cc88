# generated from targets/mixer.yaml by: sed -e 's/^  vdd: \[1.08 V, 1.2 V, 1.32 V\]$/  vdd: [1.07 V, 1.08 V, 1.2 V, 1.32 V]/'
supply:
  nominal: 1.2 V
  tolerance: 10 %

# core plus bias, at every corner
current:
  budget: 3 mA
  bias: 0.4 mA

# the aim sits above the minimum to leave margin for extraction
gain:
  minimum: 10 dB
  aim: 10.5 dB

iip3:
  minimum: -5 dBm

if_corner:
  nominal: 45 MHz
  tolerance: 25 %
  aim: 43 MHz

# reach is against the reference resistance, window is the gm error after trim
trim:
  bits: 4
  reach: 15 %
  window: 5 %

# amplitude is in each leg
lo:
  frequency: 2.1 GHz
  amplitude: 0.3 V

# differential source, 25 ohm in each leg
rf:
  frequency: 2.09 GHz
  second_tone: 2.08 GHz
  source_resistance: 50 ohm

if_output:
  frequency: 10 MHz

# allowance on each node
wiring:
  switch_source: 30 fF
  if_node: 30 fF

margins:
  gain: 1 dB
  iip3: 0.5 dB
  if_corner: 2 %
  current: 0.15 mA

corners:
  process: [tt, ss, ff]
  res: [typ, bcs, wcs]
  cap: [typ, bcs, wcs]
  vdd: [1.07 V, 1.08 V, 1.2 V, 1.32 V]
  temp: [-45 degC, 27 degC, 85 degC]
