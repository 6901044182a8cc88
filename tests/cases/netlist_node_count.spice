* test input: dubsy_loads with a cap_cmim given three nodes
.subckt dubsy_loads ifp ifn pbias vdd vss
XRload_p vdd ifp vss rppd w=2u l=11.55u b=0
XRload_n vdd ifn vss rppd w=2u l=11.55u b=0
XCif ifp ifn vss cap_cmim w=26.8u l=26.8u
.ends dubsy_loads
