* sequencer clock, reset and output buffers shared by pd and wake

* clk runs from 0, stops low at 20 ns in the cycle that en falls, and runs
* again from 300 ns
vrst rst_src 0 {dvdd}
rrst rst_src rst_n 50
vclk clk_src 0 pwl(0 0 5n 0 5.1n {dvdd} 10n {dvdd} 10.1n 0 15n 0 15.1n {dvdd} 20n {dvdd} 20.1n 0)
vclk_again clk_late clk_src pulse(0 {dvdd} 300n 100p 100p 4.9n 10n)
rclk clk_late clk 50

* sequencer outputs to the macro through the kit's buffers
Xbuf_bias_en bias_en seq_bias_en dvdd 0 sg13g2_buf_2
Xbuf_clamp clamp seq_clamp dvdd 0 sg13g2_buf_2
Xbuf_ready ready_out seq_ready dvdd 0 sg13g2_buf_2
cready ready_out 0 20f
