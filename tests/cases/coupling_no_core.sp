* coupling test case: the netlist holds no subcircuit core
.subckt core_old rf_p rf_n lo_p lo_n e_rf c_lo
Cw0 e_rf rf_p 1.0f
.ends core_old
