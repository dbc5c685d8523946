* block, extracted by Magic
.subckt block in out en en_b avdd gnd
X0 xbank_ref_n en_b gnd gnd sg13_hv_nmos l=0.45u w=1u ng=1
X1 xbank_ref_n en in gnd sg13_hv_nmos l=0.45u w=5u ng=1
X2 in en xbank_ref_n gnd sg13_hv_nmos l=0.45u w=5u ng=1
X3 avdd xbank_ref_n out avdd sg13_hv_pmos l=1u w=10u ng=1
X4 out gnd gnd rsil w=1u l=10u
Cw0 xbank_ref_n gnd 1.2e-15
.ends block
