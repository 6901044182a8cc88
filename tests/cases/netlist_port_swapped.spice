* test input: dubsy_doublet with sp and sn swapped in the port list
.subckt dubsy_doublet rfp rfn sn sp nbias vdd vss
XMsink_p sp nbias vss vss sg13_lv_nmos w=97u l=0.3u ng=24
.ends dubsy_doublet
