* test input: dubsy_loads with a kit resistor that the block does not use
.subckt dubsy_loads ifp ifn pbias vdd vss
XRload_p vdd ifp vss rhigh w=2u l=11.55u b=0
XRload_n vdd ifn vss rppd w=2u l=11.55u b=0
.ends dubsy_loads
