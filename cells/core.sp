* strathmix core: bottom-LO mixing stage, IF loads and emitter followers
.subckt core rf_p rf_n lo_p lo_n vb_lo e_rf c_lo if_p if_n i_lo i_ef avdd gnd

* RF pair, 8 units a side: re/8 = 3.6 ohm stays under 1/gm at the 2LO peak
XQ1_1 col_p rf_p e_rf gnd npn13G2 Nx=1
XQ1_2 col_p rf_p e_rf gnd npn13G2 Nx=1
XQ1_3 col_p rf_p e_rf gnd npn13G2 Nx=1
XQ1_4 col_p rf_p e_rf gnd npn13G2 Nx=1
XQ1_5 col_p rf_p e_rf gnd npn13G2 Nx=1
XQ1_6 col_p rf_p e_rf gnd npn13G2 Nx=1
XQ1_7 col_p rf_p e_rf gnd npn13G2 Nx=1
XQ1_8 col_p rf_p e_rf gnd npn13G2 Nx=1
XQ2_1 col_n rf_n e_rf gnd npn13G2 Nx=1
XQ2_2 col_n rf_n e_rf gnd npn13G2 Nx=1
XQ2_3 col_n rf_n e_rf gnd npn13G2 Nx=1
XQ2_4 col_n rf_n e_rf gnd npn13G2 Nx=1
XQ2_5 col_n rf_n e_rf gnd npn13G2 Nx=1
XQ2_6 col_n rf_n e_rf gnd npn13G2 Nx=1
XQ2_7 col_n rf_n e_rf gnd npn13G2 Nx=1
XQ2_8 col_n rf_n e_rf gnd npn13G2 Nx=1

* push-push pair, 12 units a side, each over its own rhigh emitter resistor
* The resistors make the pulse current follow the LO swing nearly linearly,
* so a weak LO at slow_hot still mixes and a strong one at ff and -40 C stays
* under 1.5 mA a unit. rhigh is used for its falling resistance with
* temperature, which takes back most of the change of VT between the ends.
* About 170 ohm at tt.
XQ3_1 c_lo lo_p e3_1 gnd npn13G2 Nx=1
XRe3_1 e3_1 gnd gnd rhigh w=8.5u l=0.96u
XQ3_2 c_lo lo_p e3_2 gnd npn13G2 Nx=1
XRe3_2 e3_2 gnd gnd rhigh w=8.5u l=0.96u
XQ3_3 c_lo lo_p e3_3 gnd npn13G2 Nx=1
XRe3_3 e3_3 gnd gnd rhigh w=8.5u l=0.96u
XQ3_4 c_lo lo_p e3_4 gnd npn13G2 Nx=1
XRe3_4 e3_4 gnd gnd rhigh w=8.5u l=0.96u
XQ3_5 c_lo lo_p e3_5 gnd npn13G2 Nx=1
XRe3_5 e3_5 gnd gnd rhigh w=8.5u l=0.96u
XQ3_6 c_lo lo_p e3_6 gnd npn13G2 Nx=1
XRe3_6 e3_6 gnd gnd rhigh w=8.5u l=0.96u
XQ3_7 c_lo lo_p e3_7 gnd npn13G2 Nx=1
XRe3_7 e3_7 gnd gnd rhigh w=8.5u l=0.96u
XQ3_8 c_lo lo_p e3_8 gnd npn13G2 Nx=1
XRe3_8 e3_8 gnd gnd rhigh w=8.5u l=0.96u
XQ3_9 c_lo lo_p e3_9 gnd npn13G2 Nx=1
XRe3_9 e3_9 gnd gnd rhigh w=8.5u l=0.96u
XQ3_10 c_lo lo_p e3_10 gnd npn13G2 Nx=1
XRe3_10 e3_10 gnd gnd rhigh w=8.5u l=0.96u
XQ3_11 c_lo lo_p e3_11 gnd npn13G2 Nx=1
XRe3_11 e3_11 gnd gnd rhigh w=8.5u l=0.96u
XQ3_12 c_lo lo_p e3_12 gnd npn13G2 Nx=1
XRe3_12 e3_12 gnd gnd rhigh w=8.5u l=0.96u
XQ4_1 c_lo lo_n e4_1 gnd npn13G2 Nx=1
XRe4_1 e4_1 gnd gnd rhigh w=8.5u l=0.96u
XQ4_2 c_lo lo_n e4_2 gnd npn13G2 Nx=1
XRe4_2 e4_2 gnd gnd rhigh w=8.5u l=0.96u
XQ4_3 c_lo lo_n e4_3 gnd npn13G2 Nx=1
XRe4_3 e4_3 gnd gnd rhigh w=8.5u l=0.96u
XQ4_4 c_lo lo_n e4_4 gnd npn13G2 Nx=1
XRe4_4 e4_4 gnd gnd rhigh w=8.5u l=0.96u
XQ4_5 c_lo lo_n e4_5 gnd npn13G2 Nx=1
XRe4_5 e4_5 gnd gnd rhigh w=8.5u l=0.96u
XQ4_6 c_lo lo_n e4_6 gnd npn13G2 Nx=1
XRe4_6 e4_6 gnd gnd rhigh w=8.5u l=0.96u
XQ4_7 c_lo lo_n e4_7 gnd npn13G2 Nx=1
XRe4_7 e4_7 gnd gnd rhigh w=8.5u l=0.96u
XQ4_8 c_lo lo_n e4_8 gnd npn13G2 Nx=1
XRe4_8 e4_8 gnd gnd rhigh w=8.5u l=0.96u
XQ4_9 c_lo lo_n e4_9 gnd npn13G2 Nx=1
XRe4_9 e4_9 gnd gnd rhigh w=8.5u l=0.96u
XQ4_10 c_lo lo_n e4_10 gnd npn13G2 Nx=1
XRe4_10 e4_10 gnd gnd rhigh w=8.5u l=0.96u
XQ4_11 c_lo lo_n e4_11 gnd npn13G2 Nx=1
XRe4_11 e4_11 gnd gnd rhigh w=8.5u l=0.96u
XQ4_12 c_lo lo_n e4_12 gnd npn13G2 Nx=1
XRe4_12 e4_12 gnd gnd rhigh w=8.5u l=0.96u

* VBE-mirror reference, one unit and resistor at i_lo (50 uA), so 50 uA a
* push-push unit with the LO off
XQref_lo i_lo i_lo e_ref gnd npn13G2 Nx=1
XRe_ref e_ref gnd gnd rhigh w=8.5u l=0.96u

* 600 ohm keeps the 2LO base current on the centre tap out of the reference
XRlo i_lo vb_lo gnd rppd w=1u l=2.2u
* 0.5 pF decoupling on vb_lo, under the 0.6 pF that wake-up allows
XClo vb_lo gnd cap_cmim w=18u l=18u

* IF loads, 150 ohm a side as two 300 ohm rsil halves for common centroid
XRload_pa avdd col_p gnd rsil w=2u l=85.5u
XRload_pb avdd col_p gnd rsil w=2u l=85.5u
XRload_na avdd col_n gnd rsil w=2u l=85.5u
XRload_nb avdd col_n gnd rsil w=2u l=85.5u

* emitter followers, 8 units a side: about 10 ohm out against the 25 ohm half load
XQ5_1 avdd col_p if_p gnd npn13G2 Nx=1
XQ5_2 avdd col_p if_p gnd npn13G2 Nx=1
XQ5_3 avdd col_p if_p gnd npn13G2 Nx=1
XQ5_4 avdd col_p if_p gnd npn13G2 Nx=1
XQ5_5 avdd col_p if_p gnd npn13G2 Nx=1
XQ5_6 avdd col_p if_p gnd npn13G2 Nx=1
XQ5_7 avdd col_p if_p gnd npn13G2 Nx=1
XQ5_8 avdd col_p if_p gnd npn13G2 Nx=1
XQ6_1 avdd col_n if_n gnd npn13G2 Nx=1
XQ6_2 avdd col_n if_n gnd npn13G2 Nx=1
XQ6_3 avdd col_n if_n gnd npn13G2 Nx=1
XQ6_4 avdd col_n if_n gnd npn13G2 Nx=1
XQ6_5 avdd col_n if_n gnd npn13G2 Nx=1
XQ6_6 avdd col_n if_n gnd npn13G2 Nx=1
XQ6_7 avdd col_n if_n gnd npn13G2 Nx=1
XQ6_8 avdd col_n if_n gnd npn13G2 Nx=1

* follower tails, 6 units a side near 0.8 mA, each over 400 ohm rsil (0.32 V)
* The degeneration keeps the tail VCE near 1.5 V at fast_hot with the LO off.
XQ7_1 if_p i_ef tail_7_1 gnd npn13G2 Nx=1
XRt7_1 tail_7_1 gnd gnd rsil w=1u l=57u
XQ7_2 if_p i_ef tail_7_2 gnd npn13G2 Nx=1
XRt7_2 tail_7_2 gnd gnd rsil w=1u l=57u
XQ7_3 if_p i_ef tail_7_3 gnd npn13G2 Nx=1
XRt7_3 tail_7_3 gnd gnd rsil w=1u l=57u
XQ7_4 if_p i_ef tail_7_4 gnd npn13G2 Nx=1
XRt7_4 tail_7_4 gnd gnd rsil w=1u l=57u
XQ7_5 if_p i_ef tail_7_5 gnd npn13G2 Nx=1
XRt7_5 tail_7_5 gnd gnd rsil w=1u l=57u
XQ7_6 if_p i_ef tail_7_6 gnd npn13G2 Nx=1
XRt7_6 tail_7_6 gnd gnd rsil w=1u l=57u
XQ8_1 if_n i_ef tail_8_1 gnd npn13G2 Nx=1
XRt8_1 tail_8_1 gnd gnd rsil w=1u l=57u
XQ8_2 if_n i_ef tail_8_2 gnd npn13G2 Nx=1
XRt8_2 tail_8_2 gnd gnd rsil w=1u l=57u
XQ8_3 if_n i_ef tail_8_3 gnd npn13G2 Nx=1
XRt8_3 tail_8_3 gnd gnd rsil w=1u l=57u
XQ8_4 if_n i_ef tail_8_4 gnd npn13G2 Nx=1
XRt8_4 tail_8_4 gnd gnd rsil w=1u l=57u
XQ8_5 if_n i_ef tail_8_5 gnd npn13G2 Nx=1
XRt8_5 tail_8_5 gnd gnd rsil w=1u l=57u
XQ8_6 if_n i_ef tail_8_6 gnd npn13G2 Nx=1
XRt8_6 tail_8_6 gnd gnd rsil w=1u l=57u

* tail reference, one unit at i_ef (100 uA) over ten tail resistors in series
XQref_ef i_ef i_ef ref_0 gnd npn13G2 Nx=1
XRref_0 ref_0 ref_1 gnd rsil w=1u l=57u
XRref_1 ref_1 ref_2 gnd rsil w=1u l=57u
XRref_2 ref_2 ref_3 gnd rsil w=1u l=57u
XRref_3 ref_3 ref_4 gnd rsil w=1u l=57u
XRref_4 ref_4 ref_5 gnd rsil w=1u l=57u
XRref_5 ref_5 ref_6 gnd rsil w=1u l=57u
XRref_6 ref_6 ref_7 gnd rsil w=1u l=57u
XRref_7 ref_7 ref_8 gnd rsil w=1u l=57u
XRref_8 ref_8 ref_9 gnd rsil w=1u l=57u
XRref_9 ref_9 gnd gnd rsil w=1u l=57u

.ends core
