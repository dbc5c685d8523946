* KLU, with 10 Gohm from every node to ground and gmin at 100 pS
* KLU lost the operating point of the whole block for some draws, with the
* dummy HBTs' internal base nodes singular and NaN in a thermal node, at
* slow HBTs with low-value resistors, 85 C, and at slow_cold with the
* passives high. The shunt and the larger gmin keep the matrix regular.
* Together they draw about 0.2 uA from the supplies, nothing beside the
* enabled block's milliamperes, so no power-down deck includes this file.
.options klu rshunt=1e10 gmin=1e-10
