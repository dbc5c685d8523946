* lumped transformer balun with a centre-tapped secondary, Q of 10 at f0
.subckt balun in out_p out_n ct gnd params: lp=80p ls=110p k=0.8 kn=0.8 kh=0.8 f0=60e9 cp=6f cn=9f lscale=1 cscale=1

* primary, single-ended from in to gnd
Lp in p1 {lp*lscale}
Rp p1 gnd {2*3.14159265*f0*lp*lscale/10}

* secondary halves on either side of the centre tap
Ls1 out_p s1 {ls*lscale}
Rs1 s1 ct {2*3.14159265*f0*ls*lscale/10}
Ls2 ct s2 {ls*lscale}
Rs2 s2 out_n {2*3.14159265*f0*ls*lscale/10}
K1 Lp Ls1 {k}
K2 Lp Ls2 {kn}
K3 Ls1 Ls2 {kh}

* Winding capacitance to the substrate, unequal between the two ends. With
* the weaker coupling of the lower half (kn) it sets the imbalance.
Cwp out_p gnd {cp*cscale}
Cwn out_n gnd {cn*cscale}
.ends balun
