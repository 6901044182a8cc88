* test input: dubsy_loads followed by a second subcircuit in the same file
.subckt dubsy_loads ifp ifn pbias vdd vss
XRload_p vdd ifp vss rppd w=2u l=11.55u b=0
XRload_n vdd ifn vss rppd w=2u l=11.55u b=0
.ends dubsy_loads
.subckt dubsy_spare a b vss
XR1 a b vss rppd w=2u l=4u b=0
.ends dubsy_spare
