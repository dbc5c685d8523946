* RF shunt inductor, lumped, Q of 10 at 60 GHz
.subckt lshunt a b params: l=120p f0=60e9
L1 a mid {l}
R1 mid b {2*3.14159265*f0*l/10}
.ends lshunt
