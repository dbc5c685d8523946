# bias_en and clamp face strathmix_analog, which lies south of the sequencer
set_io_pin_constraint -pin_names {bias_en clamp} -region bottom:*
