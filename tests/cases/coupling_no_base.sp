* coupling test case: lo_n appears nowhere in the core
.subckt core rf_p rf_n lo_p e_rf c_lo
Cw0 e_rf rf_p 1.0f
Cw1 c_lo lo_p 1.0f
.ends core
