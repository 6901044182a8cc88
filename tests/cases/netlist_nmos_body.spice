* test input: dubsy_quad with one switch body on its source
.subckt dubsy_quad ifp ifn lop lon sp sn vss
XM1_1 ifp lop sp vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2_1 ifn lon sp sp sg13_lv_nmos w=2u l=0.13u ng=1
XM3_1 ifn lop sn vss sg13_lv_nmos w=2u l=0.13u ng=1
XM4_1 ifp lon sn vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends dubsy_quad
