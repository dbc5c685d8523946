* bias_en held high and clamp low through the kit's buffers

vbias_en bias_en_src 0 {dvdd}
rbias_en bias_en_src bias_en_in 50
Xbuf_bias_en bias_en bias_en_in dvdd 0 sg13g2_buf_2
vclamp clamp_src 0 0
rclamp clamp_src clamp_in 50
Xbuf_clamp clamp clamp_in dvdd 0 sg13g2_buf_2
