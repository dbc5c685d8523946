* strathmix analog top: the lumped passives around the drawn block
.include ../passives/balun.sp
.include ../passives/lshunt.sp
.include ../passives/tline.sp
.include ../passives/strap.sp
.include strathmix_analog.sp

* tolerance of the lumped passives, 1 for their drawn values
* A bench's row or --at sets these, and ngspice keeps the last .param of a
* name, which is the one that signoff appends after the deck.
.param inductance_scale=1 capacitance_scale=1

.subckt strathmix rf_in lo_in if_p if_n iref bias_en clamp avdd dvdd gnd

* RF input network: balun, centre-tapped shunt inductor to vb_rf
* A 130 pH primary over 55 pH halves matches the pumped bases to 50 ohm, so
* the slow HBTs' larger base capacitance keeps its gain at 64 GHz. The
* coupling and winding capacitance give 0.5 dB and 5 degrees of imbalance at
* 60 GHz into 50 ohm a side.
Xbalun_rf rf_in rf_p rf_n vb_rf gnd balun lp=130p ls=55p k=0.8 kn=0.724 kh=0.8 f0=60e9 cp=4f cn=27.3f
+ lscale={inductance_scale} cscale={capacitance_scale}
Xlshunt rf_p rf_n vb_rf lshunt l=250p k=0.8 f0=60e9 lscale={inductance_scale}

* LO balun, centre tap on the VBE-mirror line
* Tuned into the damper across lo_p and lo_n inside strathmix_analog, which
* lowers the loaded Q, so the swing moves little with the passives'
* tolerance. 130 pH halves with kh=0.6 set the swing between its two ends:
* the weak LO at slow_hot_low_r and the unit peak at fast_hot with a strong
* LO. kn and cn set 0.5 dB and 5 degrees of imbalance at 29.5 GHz.
Xbalun_lo lo_in lo_p lo_n vb_lo gnd balun lp=240p ls=130p k=0.8 kn=0.719 kh=0.6 f0=29.5e9 cp=10f cn=42.8f
+ lscale={inductance_scale} cscale={capacitance_scale}

* tuning line from the push-push collectors to the RF pair emitters
* The line is kept short. 60 pH raised the 2LO swing on e_rf, and with it the
* common-mode base current that mismatch turns into 2LO leakage at rf_in.
Xtline c_lo e_rf gnd tline l=10p c=10f f0=60e9 lscale={inductance_scale} cscale={capacitance_scale}

* straps inside strathmix_analog from the RF and LO pins to the pairs,
* 0.6 pH/um of their drawn length: 38.7 um on Metal3 for rf_p and rf_n,
* 25.9 um on Metal4 for lo_p and lo_n. Extraction gives their capacitance
* only. vb_rf and vb_lo are pinned on their MIMs, and e_rf and c_lo are the
* core's own pins, so those have none.
Xstrap_rf_p rf_p rf_p_pin strap l=23.2p f0=60e9
Xstrap_rf_n rf_n rf_n_pin strap l=23.2p f0=60e9
Xstrap_lo_p lo_p lo_p_pin strap l=15.5p f0=29.5e9
Xstrap_lo_n lo_n lo_n_pin strap l=15.5p f0=29.5e9

Xanalog rf_p_pin rf_n_pin vb_rf lo_p_pin lo_n_pin vb_lo e_rf c_lo if_p if_n iref bias_en clamp avdd
+ dvdd gnd strathmix_analog
.ends strathmix
