# generated from signoff/mixer.limits.toml by: sed -e 's/^name = "nf"$/name = "gain"/'
# RF power is the power available from a 50 ohm source; gain is the voltage
# conversion gain from that source to the differential IF output.
kind = "analog"
kit = "ihp-sg13g2"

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

# Binding rows
[[spec]]
name = "gain"
figure = "conversion.gain_db"
min = 10
unit = "dB"
about = "conversion gain, RF 2.09 GHz, LO 2.1 GHz, with the corner's trim code"

[[spec]]
name = "iip3"
figure = "twotone.iip3_dbm"
min = -5
unit = "dBm"
about = "input IP3 from tones at 2.08 and 2.09 GHz, 30 MHz product"

[[spec]]
name = "current"
figure = "supply.idd_ma"
max = 3
unit = "mA"
about = "core plus bias supply current, LO running"

[[spec]]
name = "if_corner"
figure = "ifband.f3db_mhz"
min = 33.75
max = 56.25
unit = "MHz"
about = "IF -3 dB corner, 45 MHz +-25 %, LO frozen"

[[spec]]
name = "gm"
figure = "transconductance.gm_error_pct"
min = -5
max = 5
unit = "%"
about = "transconductor gm after trim, against its target"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 30
unit = "mV"
samples = 40
statistic = "3sigma"
about = "differential output DC offset, 40 fixed-seed mismatch samples"

# Stretch rows
[[spec]]
name = "gain"
figure = "noise.nf_dsb_db"
max = 15
unit = "dB"
stretch = true
about = "DSB noise figure, quasi-static model"

[[spec]]
name = "width"
figure = "dubsy_mixer.width_um"
max = 150
unit = "um"
stretch = true

[[spec]]
name = "height"
figure = "dubsy_mixer.height_um"
max = 150
unit = "um"
stretch = true
