* coupling test case: a capacitor whose value is not a number
.subckt core rf_p rf_n lo_p lo_n vb_lo e_rf c_lo if_p if_n i_lo i_ef avdd gnd
Cw0 e_rf rf_p 1.0f
Cw1 e_rf rf_n one_femto
.ends core
