* balun: insertion loss and imbalance of the RF and LO baluns between 50 ohm ports

* RF balun at 60 GHz
vrf rf_src 0 dc 0 ac 2
rrf rf_src rf_in 50
Xrf rf_in rf_p rf_n rf_ct 0 balun lp=130p ls=55p k=0.8 kn=0.724 kh=0.8 f0=60e9 cp=4f cn=27.3f
rrf_p rf_p rf_ct 50
rrf_n rf_n rf_ct 50
crf_ct rf_ct 0 10p

* LO balun at 29.5 GHz
vlo lo_src 0 dc 0 ac 2
rlo lo_src lo_in 50
Xlo lo_in lo_p lo_n lo_ct 0 balun lp=240p ls=130p k=0.8 kn=0.719 kh=0.6 f0=29.5e9 cp=10f cn=42.8f
rlo_p lo_p lo_ct 50
rlo_n lo_n lo_ct 50
clo_ct lo_ct 0 10p

.control
ac lin 1 60e9 60.001e9
* output power over the 1 V, 10 mW available from each source
let rf_loss_db = db(mag(v(rf_p) - v(rf_n))) - 10*log10(2)
let rf_imbalance_db = db(mag(v(rf_p)/v(rf_n)))
let rf_phase_error_deg = 180 - abs(180/pi*cph(v(rf_p)/v(rf_n)))
print rf_loss_db rf_imbalance_db rf_phase_error_deg
ac lin 1 29.5e9 29.501e9
let lo_loss_db = db(mag(v(lo_p) - v(lo_n))) - 10*log10(2)
let lo_imbalance_db = db(mag(v(lo_p)/v(lo_n)))
let lo_phase_error_deg = 180 - abs(180/pi*cph(v(lo_p)/v(lo_n)))
print lo_loss_db lo_imbalance_db lo_phase_error_deg
.endc
.end
