* IF output clamp, hv transmission gate across if_p and if_n

.subckt if_clamp if_p if_n on on_b avdd gnd

* gate drivers
* The pass devices have about 1.5 pF of gate, so each gate gets its own
* two-inverter buffer on avdd, and on and on_b see only about 8 fF.
XMon_mid_p on_mid on avdd avdd sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMon_mid_n on_mid on gnd gnd sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMgate_n_p gate_n on_mid avdd avdd sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMgate_n_n gate_n on_mid gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

XMon_b_mid_p on_b_mid on_b avdd avdd sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMon_b_mid_n on_b_mid on_b gnd gnd sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMgate_p_p gate_p on_b_mid avdd avdd sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMgate_p_n gate_p on_b_mid gnd gnd sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* pass devices
* Sized for at most 50 ohm at slow_cold over 1.15 to 2.35 V of common mode.
* The worst point is near 1.35 V, where the body effect leaves both devices
* weak, and the 240:560 split gives the least width for it. Drain and source
* are swapped between the two so that each side sees one drain and one source.
XMpass_n if_p gate_n if_n gnd sg13_hv_nmos w=240u l=0.45u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
XMpass_p if_n gate_p if_p avdd sg13_hv_pmos w=560u l=0.4u ng=56 as=109.4p ad=106.4p ps=601.9u pd=581.3u

.ends if_clamp
