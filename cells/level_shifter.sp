* level shifter, dvdd logic to avdd, both polarities

.subckt level_shifter in out out_b dvdd avdd gnd

* input inverter on dvdd
XMin_p in_b in dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_n in_b in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-downs
* Only 1.08 V of gate drive at slow_cold, so these are sized to beat the
* fully-on latch loads by about three to one.
XMset latch_b in gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMreset latch in_b gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* cross-coupled loads
XMload_b latch_b latch avdd avdd sg13_hv_pmos w=1.5u l=0.6u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload latch latch_b avdd avdd sg13_hv_pmos w=1.5u l=0.6u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* output NOR pair
* Each output rises only after the other has fallen, so the bias bank never
* has a pull-down on while the source of the same line still drives it.
XMout_p1 out_mid latch_b avdd avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout_p2 out out_b out_mid avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout_n1 out latch_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_n2 out out_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_b_p1 out_b_mid latch avdd avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout_b_p2 out_b out out_b_mid avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout_b_n1 out_b latch gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_b_n2 out_b out gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends level_shifter
