* the SAR logic in d_cosim with its bench reset; the deck defines the d_cosim model sar, the
* param reset_at, what drives settle from settle_l, and the clock clk (benches/lib/clock_*.spice)
vrst rst_a 0 pwl(0 0 {reset_at} 0 {reset_at + 1n} {vdd})
vload load_a 0 0
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
aclk [rst_a load_a load_a load_a load_a load_a load_a] [rst_n cfg_load cfg4 cfg3 cfg2 cfg1 cfg0] to_logic

* in[8:0] = {cfg_code, cfg_load, hit, rst_n, clk}
asar [cfg4 cfg3 cfg2 cfg1 cfg0 cfg_load hit_d rst_n clk] [done settle_d cal_d code4 code3 code2 code1 code0] sar

* outputs with 1 ns edges, for the driver estimates
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
aout [done settle_d cal_d code4 code3 code2 code1 code0] [done_a settle_l cal_l c4_l c3_l c2_l c1_l c0_l] to_analog

* hit into the logic, one switching level and no unknown band
.model hit_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
ahit [hit] [hit_d] hit_bridge
