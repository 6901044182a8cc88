* test input: a continuation line with no statement before it
+ w=2u l=11.55u
.subckt dubsy_loads ifp ifn pbias vdd vss
XRload_p vdd ifp vss rppd w=2u l=11.55u b=0
.ends dubsy_loads
