* block, extracted by Magic, without its pull-down
.subckt block in out en en_b avdd gnd
X1 xbank_ref_n en in gnd sg13_hv_nmos l=0.45u w=10u ng=2
X3 avdd xbank_ref_n out avdd sg13_hv_pmos l=1u w=10u ng=1
.ends block
