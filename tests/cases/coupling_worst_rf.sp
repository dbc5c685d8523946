* coupling test case: the RF pair's difference is the largest, p above n
.subckt core rf_p rf_n lo_p lo_n vb_lo e_rf c_lo if_p if_n i_lo i_ef avdd gnd
Cw0 e_rf rf_p 1.4f
Cw1 e_rf rf_n 1.0f
Cw2 c_lo lo_p 2.0f
Cw3 c_lo lo_n 2.1f
.ends core
