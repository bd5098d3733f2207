* trim logic in icarus, fuses unblown and the fuse override off
vfuse_src fuse_src 0 0
vuse_fuse_src use_fuse_src 0 0
abridge_in [clk_src rstn_src start_src cmp fuse_src fuse_src fuse_src fuse_src fuse_src fuse_src use_fuse_src]
+ [d_clk d_rstn d_start d_cmp d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_use_fuse] sar_in
.model sar_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
asar [d_clk d_rstn d_start d_cmp d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_use_fuse]
+ [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_done d_o5 d_o4 d_o3 d_o2 d_o1 d_o0] trim
.model trim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/corr_trim.vvp"]
abridge_out [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_done] [a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 a_half done] sar_out
.model sar_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* trim code drivers
xdrive_t5 t5 a_t5 vdig 0 sg13g2_buf_1
xdrive_t4 t4 a_t4 vdig 0 sg13g2_buf_1
xdrive_t3 t3 a_t3 vdig 0 sg13g2_buf_1
xdrive_t2 t2 a_t2 vdig 0 sg13g2_buf_1
xdrive_t1 t1 a_t1 vdig 0 sg13g2_buf_1
xdrive_t0 t0 a_t0 vdig 0 sg13g2_buf_1
xdrive_half half a_half vdig 0 sg13g2_buf_1
