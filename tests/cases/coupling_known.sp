* coupling test case: known capacitances, in both node orders, with a
* continuation line and another subcircuit that must be ignored
.subckt other e_rf rf_p
C1 e_rf rf_p 5f
.ends other

.subckt core rf_p rf_n lo_p lo_n vb_lo e_rf c_lo if_p if_n i_lo i_ef avdd gnd
X1 col_p rf_p e_rf gnd npn13g2 nx=1
Cw0 e_rf rf_p 0.4f
Cw1 rf_p e_rf 6e-16
Cw2 e_rf rf_n 7e-16
Cw3 rf_n
+ e_rf 0.1f
Cw4 c_lo lo_p 250a
Cw5 lo_n c_lo 0.5f
Cw6 e_rf lo_p 1e-16
Cw7 c_lo rf_n 0.05f
Cw8 e_rf gnd 9f
Cw9 rf_p rf_n 3f
.ends core
