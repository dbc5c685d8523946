* strathmix analog top: passives, core, bias, level shifters and IF clamp
.include ../passives/balun.sp
.include ../passives/lshunt.sp
.include ../passives/tline.sp
.include core.sp
.include bias.sp
.include level_shifter.sp
.include if_clamp.sp

.subckt strathmix rf_in lo_in if_p if_n iref bias_en clamp avdd dvdd gnd

* RF input network: balun, shunt inductors to vb_rf
Xbalun_rf rf_in rf_p rf_n vb_rf gnd balun lp=80p ls=150p k=0.8 kh=0.3 f0=60e9 cp=6f cn=9f
Xlshunt_p rf_p vb_rf lshunt l=300p f0=60e9
Xlshunt_n rf_n vb_rf lshunt l=300p f0=60e9

* LO balun, centre tap on the VBE-mirror line
Xbalun_lo lo_in lo_p lo_n vb_lo gnd balun lp=100p ls=50p k=0.8 kh=0.3 f0=29.5e9 cp=6f cn=9f

* tuning line from the push-push collectors to the RF pair emitters
Xtline c_lo e_rf gnd tline l=60p c=10f f0=60e9

Xcore rf_p rf_n lo_p lo_n vb_lo e_rf c_lo if_p if_n i_lo i_ef avdd gnd core
Xbias iref i_lo i_ef vb_rf bias_on bias_off avdd gnd bias

* enable and clamp commands, 1.2 V to avdd
Xshift_bias bias_en bias_on bias_off dvdd avdd gnd level_shifter
Xshift_clamp clamp clamp_on clamp_off dvdd avdd gnd level_shifter
Xclamp if_p if_n clamp_on clamp_off avdd gnd if_clamp
.ends strathmix
