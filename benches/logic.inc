* sequencer outputs to the macro through the kit's buffers
Xbuf_bias_en bias_en seq_bias_en dvdd 0 sg13g2_buf_2
Xbuf_clamp clamp seq_clamp dvdd 0 sg13g2_buf_2
Xbuf_ready ready_out seq_ready dvdd 0 sg13g2_buf_2
cready ready_out 0 20f
