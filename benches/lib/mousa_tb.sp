* CONVERTER
Xcore vdd 0 vrefp vrefn vinp vinn pd_core listen_core sample cclk fclk
+ msbp0 msbp1 msbp2 msbp3 msbp4 msbp5 msbn0 msbn1 msbn2 msbn3 msbn4 msbn5
+ lsbp0 lsbp1 lsbp2 lsbp3 lsbp4 lsbn0 lsbn1 lsbn2 lsbn3 lsbn4
+ c0 c1 c2 c3 c4 c5 f mousa_core

* CONTROLLER INPUT CELLS
Xic0 c0_in c0 vdd 0 sg13g2_buf_1
Xic1 c1_in c1 vdd 0 sg13g2_buf_1
Xic2 c2_in c2 vdd 0 sg13g2_buf_1
Xic3 c3_in c3 vdd 0 sg13g2_buf_1
Xic4 c4_in c4 vdd 0 sg13g2_buf_1
Xic5 c5_in c5 vdd 0 sg13g2_buf_1
Xif f_in f vdd 0 sg13g2_buf_1

* CONTROLLER
* the RTL runs in d_cosim; bridges stand for its flip-flops' input and output stages
.model tb_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p)
.model tb_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p)
.model tb_ctrl d_cosim(simulation="$ROOT/build/cosim/mousa_ctrl_cosim.so" delay=50p)
Ain [clk_in rst_in pd_in listen_in c5_in c4_in c3_in c2_in c1_in c0_in f_in]
+ [d_clk d_rst d_pd d_listen d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f] tb_adc
Actrl [d_clk d_rst d_pd d_listen d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f]
+ [d_sample d_cclk d_fclk d_msbp5 d_msbp4 d_msbp3 d_msbp2 d_msbp1 d_msbp0
+ d_msbn5 d_msbn4 d_msbn3 d_msbn2 d_msbn1 d_msbn0 d_lsbp4 d_lsbp3 d_lsbp2 d_lsbp1 d_lsbp0
+ d_lsbn4 d_lsbn3 d_lsbn2 d_lsbn1 d_lsbn0 d_pd_core d_listen_core
+ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid] tb_ctrl
Aout [d_sample d_cclk d_fclk d_msbp5 d_msbp4 d_msbp3 d_msbp2 d_msbp1 d_msbp0
+ d_msbn5 d_msbn4 d_msbn3 d_msbn2 d_msbn1 d_msbn0 d_lsbp4 d_lsbp3 d_lsbp2 d_lsbp1 d_lsbp0
+ d_lsbn4 d_lsbn3 d_lsbn2 d_lsbn1 d_lsbn0 d_pd_core d_listen_core
+ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+ [sample cclk fclk msbp5 msbp4 msbp3 msbp2 msbp1 msbp0
+ msbn5 msbn4 msbn3 msbn2 msbn1 msbn0 lsbp4 lsbp3 lsbp2 lsbp1 lsbp0
+ lsbn4 lsbn3 lsbn2 lsbn1 lsbn0 pd_core listen_core
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] tb_dac
