* The operating point can stall in the HBTs' self-heating (NaN in the
* thermal node), as at slow_cold for some mismatch draws and at fast_hot in
* the wake bench, so every deck that starts enabled starts from the enabled
* bias.
.nodeset v(xdut.vb_lo)=0.86 v(xdut.e_rf)=1.03 v(xdut.c_lo)=1.03 v(xdut.vb_rf)=1.89
+ v(xdut.xanalog.xcore_col_p)=2.29 v(xdut.xanalog.xcore_col_n)=2.29 v(if_p)=1.38 v(if_n)=1.38
+ v(xdut.xanalog.i_lo)=0.86 v(xdut.xanalog.i_ef)=1.18 v(iref)=1.19
