* metal strap inside strathmix_analog from a pin to its pair, lumped, Q of 10 at f0
* Extraction gives the strap's capacitance only, so its inductance is an
* estimate (about 0.6 pH/um of length) given by the analog top.
.subckt strap a b params: l=10p f0=60e9
L1 a mid {l}
R1 mid b {2*3.14159265*f0*l/10}
.ends strap
