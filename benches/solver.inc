* KLU, with 10 Gohm from every node to ground and gmin at 100 pS
* KLU lost the operating point of the whole block for some draws, with the
* dummy HBTs' internal base nodes singular and NaN in a thermal node, at
* slow HBTs with low-value resistors, 85 C, and at slow_cold with the
* passives high. The shunt and the larger gmin (100 pA at 1 V) keep the
* matrix regular and move no figure.
.options klu rshunt=1e10 gmin=1e-10
