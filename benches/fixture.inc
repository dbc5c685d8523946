* supplies, reference current, macro and its 50 ohm load

* The analog top is included rather than listed, so that a drawn block
* below it keeps its layout.
.include ../cells/strathmix.sp

vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* iref comes from a PMOS source on avdd, as the chip's bias block has it.
* Its output has a supply of its own (viref) so that the pin current can be
* counted in the supply current, and the reference branch stays the bench's.
iiref iref_gate 0 100u
viref_ref avdd_ref 0 {vdd}
Xiref_ref iref_gate iref_gate avdd_ref avdd_ref sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
viref avdd_iref 0 {vdd}
Xiref_out iref iref_gate avdd_iref avdd_ref sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

Xdut rf_in lo_in if_p if_n iref bias_en clamp avdd dvdd 0 strathmix

* next stage
rload if_p if_n 50
