* known pair: an ideal transconductor of 3.823 mS on the ports of dubsy_mixer
.subckt dubsy_mixer vdd vss rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 rfcm locm
.param gm = 3.823m

* common modes
Rrfcm_top vdd rfcm 10k
Rrfcm_bottom rfcm vss 10k
Rlocm_top vdd locm 10k
Rlocm_bottom locm vss 20k

* input load, sets the port voltage below the EMF
Cin rfp rfn 1p

* The LO only sets the sign, and it carries no AC, so the small signal of each source is
* half of gm times v(rfp) - v(rfn). With lop high the current drawn into ifp rises with rfp.
Bpair_p ifp vss i = {gm / 2} * (v(rfp) - v(rfn)) * sgn(v(lop) - v(lon))
Bpair_n ifn vss i = {-gm / 2} * (v(rfp) - v(rfn)) * sgn(v(lop) - v(lon))

* DC paths
Rload_p vdd ifp 10k
Rload_n vdd ifn 10k
Rtrim0 trim0 vss 1meg
Rtrim1 trim1 vss 1meg
Rtrim2 trim2 vss 1meg
Rtrim3 trim3 vss 1meg
.ends
