* RF shunt inductor, centre-tapped, lumped, Q of 10 at 60 GHz
.subckt lshunt a b ct params: l=170p k=0.8 f0=60e9 lscale=1

* The halves are tightly coupled, so common mode sees only l(1-k)/2 on its
* way to the decoupled centre tap and does not resonate near 2LO.
L1 a mid_a {l*lscale}
R1 mid_a ct {2*3.14159265*f0*l*lscale/10}
L2 ct mid_b {l*lscale}
R2 mid_b b {2*3.14159265*f0*l*lscale/10}
K1 L1 L2 {k}
.ends lshunt
