# generated from signoff/mixer.limits.toml by: sed -e '/^# Binding rows$/,$d' -e '/^kit = /a spec = [{ name = "gain", min = 10, unit = "dB" }, "iip3"]'
# RF power is the power available from a 50 ohm source; gain is the voltage
# conversion gain from that source to the differential IF output.
kind = "analog"
kit = "ihp-sg13g2"
spec = [{ name = "gain", min = 10, unit = "dB" }, "iip3"]

# Corners
[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
res = "wcs"
cap = "wcs"
vdd = 1.08
temp = 85

[[corner]]
name = "slow_hot_high"
process = "ss"
res = "wcs"
cap = "wcs"
vdd = 1.32
temp = 85

[[corner]]
name = "fast_cold"
process = "ff"
res = "bcs"
cap = "bcs"
vdd = 1.32
temp = -45

[[corner]]
name = "slow_cold_low_res"
process = "ss"
res = "bcs"
cap = "bcs"
vdd = 1.08
temp = -45

[[corner]]
name = "fast_hot_high_res"
process = "ff"
res = "wcs"
cap = "wcs"
vdd = 1.08
temp = 85

