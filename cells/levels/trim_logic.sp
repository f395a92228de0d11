* Trim controller: the RTL through d_cosim, with its power-on reset and stdcell buffers at its pins
.subckt trim_logic clk trim_start ready cmp range code0 code1 code2 code3 done enable range_hold vdig gnd

* Power-on reset
xpor por_n vdig gnd por

* Input buffers
xbclk clk_b clk vdig gnd sg13g2_buf_1
xbst start_b trim_start vdig gnd sg13g2_buf_1
xbrdy ready_b ready vdig gnd sg13g2_buf_1
xbcmp cmp_b cmp vdig gnd sg13g2_buf_1
xbrng range_b range vdig gnd sg13g2_buf_1

* Controller
aadc [por_n ready_b cmp_b start_b clk_b range_b] [d_por d_ready d_cmp d_start d_clk d_range] trim_logic_adc
acore [d_por d_ready d_cmp d_start d_clk d_range] [d_enable d_done d_code3 d_code2 d_code1 d_code0 d_range_hold] trim_logic_sar
adac [d_enable d_done d_code3 d_code2 d_code1 d_code0 d_range_hold] [enable_r done_r code3_r code2_r code1_r code0_r range_hold_r] trim_logic_dac
.model trim_logic_adc adc_bridge(in_low={0.35*vdig} in_high={0.65*vdig})
.model trim_logic_sar d_cosim simulation="$ROOT/build/cosim/cosim_top.so"
* Bridge edges match a standard-cell output, so the buffers below see real slopes
.model trim_logic_dac dac_bridge(out_low=0 out_high={vdig} t_rise=50p t_fall=50p)

* Output buffers drive the DAC, range and enable switches
xbd done done_r vdig gnd sg13g2_buf_2
xben enable enable_r vdig gnd sg13g2_buf_2
xb0 code0 code0_r vdig gnd sg13g2_buf_2
xb1 code1 code1_r vdig gnd sg13g2_buf_2
xb2 code2 code2_r vdig gnd sg13g2_buf_2
xb3 code3 code3_r vdig gnd sg13g2_buf_2
xbrh range_hold range_hold_r vdig gnd sg13g2_buf_2

.ends
