* tuning line between the push-push collectors and the RF pair emitters, one C-L-C section, Q of 10 at 60 GHz
.subckt tline a b gnd params: l=60p c=10f f0=60e9 lscale=1 cscale=1
C1 a gnd {c*cscale}
L1 a mid {l*lscale}
R1 mid b {2*3.14159265*f0*l*lscale/10}
C2 b gnd {c*cscale}
.ends tline
