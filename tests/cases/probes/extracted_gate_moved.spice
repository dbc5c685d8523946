* block, extracted by Magic, with the switch's gate drawn to avdd
.subckt block in out en en_b avdd gnd
X0 xbank_ref_n en_b gnd gnd sg13_hv_nmos l=0.45u w=1u ng=1
X1 in avdd xbank_ref_n gnd sg13_hv_nmos l=0.45u w=5u ng=1
X2 xbank_ref_n avdd in gnd sg13_hv_nmos l=0.45u w=5u ng=1
X3 avdd xbank_ref_n out avdd sg13_hv_pmos l=1u w=10u ng=1
X5 xbank_ref_n xbank_ref_n gnd gnd sg13_hv_nmos l=1u w=5u ng=1
.ends block
