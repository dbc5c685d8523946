* KLU, with 10 Gohm from every node to ground
* KLU found the dummy HBTs' internal base nodes singular at slow HBTs with
* low-value resistors, 85 C, and lost the operating point there. The shunt
* (100 pA at 1 V) keeps the matrix regular and moves no figure.
.options klu rshunt=1e10
