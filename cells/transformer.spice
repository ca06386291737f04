* Transformer, written by scripts/transformer.tcl -c 0.41e-12 -rin 245

* The kit has no inductor device, so this is a behavioural lumped model built
* from ideal L, R and K elements. Every half winding is coupled to the other
* three. Each half runs from its end to the centre tap, so the couplings
* across the centre tap are negative.
.subckt transformer p1 p2 pct s1 s2 sct

* side 1
lp1 p1 np1 6.88857e-09 $ 10.33 nH in differential mode, resonates 0.41 pF with the loaded secondary at 2.44 GHz
rp1 np1 pct 19.8016 $ wL/Q at Q = 8, carries 1 mA
ls1 s1 ns1 6.88857e-09 $ 1:1 with the primary half
rs1 ns1 sct 19.8016 $ wL/Q at Q = 8, carries 0.6 mA
k1 lp1 ls1 0.7 $ coupling of the lumped model

* side 2
lp2 p2 np2 6.88857e-09 $ 10.33 nH in differential mode, resonates 0.41 pF with the loaded secondary at 2.44 GHz
rp2 np2 pct 19.8016 $ wL/Q at Q = 8, carries 1 mA
ls2 s2 ns2 6.88857e-09 $ 1:1 with the primary half
rs2 ns2 sct 19.8016 $ wL/Q at Q = 8, carries 0.6 mA
k2 lp2 ls2 0.7 $ coupling of the lumped model

* couplings across the centre taps
kp lp1 lp2 -0.5 $ primary halves
ks ls1 ls2 -0.5 $ secondary halves
kx1 lp1 ls2 -0.35 $ primary to the far secondary half
kx2 lp2 ls1 -0.35 $ primary to the far secondary half

.ends transformer
