* dubsy_quad with the drain of one finger of M3 moved from ifn to ifp, a schematic that must not match the layout
.subckt dubsy_quad ifp ifn lop lon sp sn vss
MM1_1 ifp lop sp vss sg13_lv_nmos w=2u l=0.13u ng=1
MM1_2 ifp lop sp vss sg13_lv_nmos w=2u l=0.13u ng=1
MM1_3 ifp lop sp vss sg13_lv_nmos w=2u l=0.13u ng=1
MM1_4 ifp lop sp vss sg13_lv_nmos w=2u l=0.13u ng=1
MM2_1 ifn lon sp vss sg13_lv_nmos w=2u l=0.13u ng=1
MM2_2 ifn lon sp vss sg13_lv_nmos w=2u l=0.13u ng=1
MM2_3 ifn lon sp vss sg13_lv_nmos w=2u l=0.13u ng=1
MM2_4 ifn lon sp vss sg13_lv_nmos w=2u l=0.13u ng=1
MM3_1 ifn lop sn vss sg13_lv_nmos w=2u l=0.13u ng=1
MM3_2 ifp lop sn vss sg13_lv_nmos w=2u l=0.13u ng=1
MM3_3 ifn lop sn vss sg13_lv_nmos w=2u l=0.13u ng=1
MM3_4 ifn lop sn vss sg13_lv_nmos w=2u l=0.13u ng=1
MM4_1 ifp lon sn vss sg13_lv_nmos w=2u l=0.13u ng=1
MM4_2 ifp lon sn vss sg13_lv_nmos w=2u l=0.13u ng=1
MM4_3 ifp lon sn vss sg13_lv_nmos w=2u l=0.13u ng=1
MM4_4 ifp lon sn vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends dubsy_quad
