* known mixer: behavioural sources and linear parts on the ports of dubsy_mixer, for the shipped bench decks
* A test input with figures that follow from a hand calculation (tests/test_known_mixer.py), never a cell.
.subckt dubsy_mixer vdd vss rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 rfcm locm
.param a3 = -3.33333333333
.param kmix = 10m
.param ibias = 0.25m
.param rload = 1200
.param cload = 3.789p

* common modes: 1.2 V across 24 kohm and across 30 kohm, 50 uA and 40 uA from vdd
Rrfcm_top vdd rfcm 12k
Rrfcm_bottom rfcm vss 12k
Rlocm_top vdd locm 20k
Rlocm_bottom locm vss 10k

* a stated cubic on the differential RF voltage, y = v + a3 v^3 in volts; the RF ports draw no current
Bd d vss v = v(rfp) - v(rfn)
By y vss v = v(d, vss) + {a3} * v(d, vss) * v(d, vss) * v(d, vss)

* the cubic times the value of the differential LO voltage, kmix in A/V^2, split over the two IF nodes,
* each leg also drawing ibias through its load
Bmix_p ifp vss i = {ibias} + {kmix / 2} * v(y, vss) * (v(lop) - v(lon))
Bmix_n ifn vss i = {ibias} - {kmix / 2} * v(y, vss) * (v(lop) - v(lon))

* the differential load: each leg rload from vdd with cload to vss, one pole at 1 / (2 pi rload cload)
Rload_p vdd ifp {rload}
Rload_n vdd ifn {rload}
Cload_p ifp vss {cload}
Cload_n ifn vss {cload}

* a stated DC current from vdd
Isink vdd vss dc 1.5m

* the trim pins draw from the bench's bit sources only
Rtrim0 trim0 vss 1meg
Rtrim1 trim1 vss 1meg
Rtrim2 trim2 vss 1meg
Rtrim3 trim3 vss 1meg
.ends dubsy_mixer
