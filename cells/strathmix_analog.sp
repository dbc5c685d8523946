* strathmix_analog: the drawn hard block, core, bias bank, level shifters and IF clamp
.include core.sp
.include bias.sp
.include level_shifter.sp
.include if_clamp.sp

.subckt strathmix_analog rf_p rf_n vb_rf lo_p lo_n vb_lo e_rf c_lo if_p if_n iref bias_en clamp
+ avdd dvdd gnd

Xcore rf_p rf_n lo_p lo_n vb_lo e_rf c_lo if_p if_n i_lo i_ef avdd gnd core
Xbias iref i_lo i_ef vb_rf bias_on bias_off avdd gnd bias

* LO damping, two rsil halves in series across lo_p and lo_n, one beside each pin
* About 139 ohm across at tt lowers the LO balun's loaded Q, so the swing at
* the push-push bases moves little with the passives' tolerance. rsil rises
* with temperature: 142 to 185 ohm at 85 C, where the slow HBTs need the
* swing, and 96 to 124 ohm at -40 C, where the fast ones peak highest. The
* halves carry one current, so their mismatch cannot unbalance lo_p against
* lo_n, and lo_mid stays off vb_lo so that no LO current returns on the bias
* line.
XRdamp_p lo_p lo_mid gnd rsil w=2u l=18.7u
XRdamp_n lo_mid lo_n gnd rsil w=2u l=18.7u

* vb_rf decoupling, 1.5 pF in two mirror-image halves, one beside each side
* of the RF pair, so that the base current's 2LO returns there and not
* through a long strap from the bias bank
XCvb_rf_west vb_rf gnd cap_cmim w=8u l=64u
XCvb_rf_east vb_rf gnd cap_cmim w=8u l=64u

* enable and clamp commands, 1.2 V to avdd
Xshift_bias bias_en bias_on bias_off dvdd avdd gnd level_shifter
Xshift_clamp clamp clamp_on clamp_off dvdd avdd gnd level_shifter
Xclamp if_p if_n clamp_on clamp_off avdd gnd if_clamp
.ends strathmix_analog
