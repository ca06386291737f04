* Commutating quad
.subckt quad VSS lop lon dp dn ifp ifn

* switches, drawn as one symmetric group
xm1 ifp lop dp VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u $ about 60 ohm on, small against the buffer output, 35 fF of gate
xm2 ifn lon dp VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u $ matches xm1
xm3 ifn lop dn VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u $ matches xm1
xm4 ifp lon dn VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u $ matches xm3
.ends quad
