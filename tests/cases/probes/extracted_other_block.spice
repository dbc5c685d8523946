* another cell, extracted by Magic
.subckt other a b
X0 a b b b sg13_hv_nmos l=0.45u w=1u ng=1
.ends other
