* the cells of a schematic run
.subckt block in out en en_b avdd gnd
Xbank in out en en_b avdd gnd bank
.ends block
.subckt bank iref out en en_b avdd gnd
XMswitch iref en ref_n gnd sg13_hv_nmos w=10u l=0.45u ng=2
XMpulldown ref_n en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMsource out ref_n avdd avdd sg13_hv_pmos w=10u l=1u ng=1
.ends bank
