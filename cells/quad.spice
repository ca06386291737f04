* Commutating quad
.subckt quad VSS lop lon dp dn ifp ifn

* switches, drawn as one symmetric group
xm1 ifp lop dp VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=27.64u pd=3.04u $ wide, so the quad source at the LO peak stays near 0.38 V at ss_cold, where an 8 um switch left 0.26 V
xm2 ifn lon dp VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=27.64u pd=3.04u $ matches xm1
xm3 ifn lop dn VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=27.64u pd=3.04u $ matches xm1
xm4 ifp lon dn VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=27.64u pd=3.04u $ matches xm3
.ends quad
