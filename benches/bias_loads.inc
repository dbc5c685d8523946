* iref source and next stages of the bias bank, for the drawn blocks' benches

* iref comes from a PMOS source on avdd, as the chip's bias block has it.
iiref iref_gate 0 100u
Xiref_ref iref_gate iref_gate avdd avdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xiref_out iref iref_gate avdd avdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* i_lo into the core's VBE-mirror reference unit over its rhigh
vi_lo i_lo i_lo_load 0
XQref_lo i_lo_load i_lo_load e_ref 0 npn13G2 Nx=1
XRe_ref e_ref 0 0 rhigh w=8.5u l=0.96u

* i_ef into the tail reference unit over its ten rsil in series
vi_ef i_ef i_ef_load 0
XQref_ef i_ef_load i_ef_load ref_0 0 npn13G2 Nx=1
XRref_0 ref_0 ref_1 0 rsil w=1u l=57u
XRref_1 ref_1 ref_2 0 rsil w=1u l=57u
XRref_2 ref_2 ref_3 0 rsil w=1u l=57u
XRref_3 ref_3 ref_4 0 rsil w=1u l=57u
XRref_4 ref_4 ref_5 0 rsil w=1u l=57u
XRref_5 ref_5 ref_6 0 rsil w=1u l=57u
XRref_6 ref_6 ref_7 0 rsil w=1u l=57u
XRref_7 ref_7 ref_8 0 rsil w=1u l=57u
XRref_8 ref_8 ref_9 0 rsil w=1u l=57u
XRref_9 ref_9 0 0 rsil w=1u l=57u

* vb_rf's decoupling beside the RF pair
XCvb_rf vb_rf 0 cap_cmim w=32u l=32u
