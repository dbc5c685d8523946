* bias bank: iref mirrors, i_lo and i_ef sources, vb_rf divider

.subckt bias iref i_lo i_ef vb_rf en en_b avdd gnd

* iref switch and nmos diode
XMiref_switch iref en ref_n gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMref_n1 ref_n ref_n gnd gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMref_n2 ref_n ref_n gnd gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMref_pulldown ref_n en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nmos to pmos mirror, 50 uA
* Every mirror device is drawn as one-finger units of 5 um, interdigitated
* with the others between dummies, so ng counts its units.
XMmirror_n gate_p ref_n gnd gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMref_p gate_p gate_p avdd avdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMgate_pullup gate_p en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* i_lo source, 50 uA
XMlo drain_lo gate_p avdd avdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMlo_switch i_lo en_b drain_lo avdd sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMlo_pulldown i_lo en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* i_ef source, 115 uA
* The follower tail bases take about 15 uA of i_ef at tt. XMef3 supplies it,
* so that the tail reference unit keeps the 100 uA that it is scaled for.
XMef1 drain_ef gate_p avdd avdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMef2 drain_ef gate_p avdd avdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMef3 drain_ef gate_p avdd avdd sg13_hv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMef_switch i_ef en_b drain_ef avdd sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMef_pulldown i_ef en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vb_rf divider, decoupled beside the RF pair
* The ratio is held near 0.796 because vb_rf must stay at 1.85 V or more at
* 2.375 V with 40 uA of base current, and at 2.1 V or less at 2.625 V with
* none. That leaves about 5 mV each side, so the legs are 4 um wide for
* matching. The switch is ten 10 um fingers (about 60 ohm), and the top leg
* is trimmed to 12.8 um for it. A 200 um switch would spread 3 mV less over
* the corners, but every finger is a device that the block's transients
* evaluate at each step. The switch has its own driver to keep the load on
* en small.
* The bottom leg pulls vb_rf to gnd in power-down by itself.
XMdivider_drive_p divider_gate en avdd avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMdivider_drive_n divider_gate en gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdivider_switch divider_top divider_gate avdd avdd sg13_hv_pmos w=100u l=0.4u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRtop divider_top vb_rf gnd rppd w=4u l=12.8u
XRbottom1 vb_rf divider_1 gnd rppd w=4u l=13.5u
XRbottom2 divider_1 divider_2 gnd rppd w=4u l=13.5u
XRbottom3 divider_2 divider_3 gnd rppd w=4u l=13.5u
XRbottom4 divider_3 gnd gnd rppd w=4u l=13.5u

.ends bias
