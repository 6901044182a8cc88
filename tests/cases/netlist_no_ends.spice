* test input: dubsy_loads without its .ends
.subckt dubsy_loads ifp ifn pbias vdd vss
XRload_p vdd ifp vss rppd w=2u l=11.55u b=0
XRload_n vdd ifn vss rppd w=2u l=11.55u b=0
