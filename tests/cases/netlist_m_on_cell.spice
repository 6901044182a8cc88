* test input: dubsy_mixer with m= on the quad instance
.subckt dubsy_mixer vdd vss rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 rfcm locm
Xbias vdd vss trim0 trim1 trim2 trim3 nbias pbias rfcm locm dubsy_bias
Xdoublet rfp rfn sp sn nbias vdd vss dubsy_doublet
Xquad ifp ifn lop lon sp sn vss dubsy_quad m=2
Xloads ifp ifn pbias vdd vss dubsy_loads
.ends dubsy_mixer
