* test input: dubsy_loads with an ideal resistor in place of one rppd load
.subckt dubsy_loads ifp ifn pbias vdd vss
XRload_p vdd ifp vss rppd w=2u l=11.55u b=0
Rload_n vdd ifn 1.5k
XCif ifp ifn cap_cmim w=26.8u l=26.8u
.ends dubsy_loads
