* selfcal: the whole converter on transistors calibrates itself, then converts four DC inputs in segment 7
.include ../spice/hawsegsar.spice

* supplies and references, each through its source impedance
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.5
vrefp_source refp_source 0 {1.0 + 0}
rrefp refp_source vrefp 10
crefp vrefp 0 100p
vrefn_source refn_source 0 {0.2 + 0}
rrefn refn_source vrefn 10
crefn vrefn 0 100p
vcmt_source cmt_source 0 {0.7 + 0}
rcmt cmt_source vcmt 50
ccmt vcmt 0 100p
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 25u
rbias bias_supply ibias 2meg

* clock: clock n begins on a falling edge
.param tclk=31.25n
vclk clk_source 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 40n 0 40.1n {vdd})
rreset reset_source rst_n 50

* precise endpoint and test inputs, chosen by the tester: D = 512 + 8k for k = 0..8, then the four inputs
.param lsb={1.6/1024}
bselect input_code 0 v = 8*(v(a_select3) > {vdd/2}) + 4*(v(a_select2) > {vdd/2}) + 2*(v(a_select1) > {vdd/2}) + (v(a_select0) > {vdd/2})
bdiff input_diff 0 v = {lsb}*((v(input_code) < 8.5 ? 512 + 8*v(input_code) : v(input_code) < 9.5 ? 376.35 : v(input_code) < 10.5 ? 377.2 : v(input_code) < 11.5 ? 382.8 : 383.65) - 512)
binp inp_source 0 v = 0.6 + v(input_diff)/2
binn inn_source 0 v = 0.6 - v(input_diff)/2
rinp inp_source vinp 50
rinn inn_source vinn 50

* sequencer and tester in Icarus
abridge_in [clk rst_n decision] [d_clk d_rst_n d_decision] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
asequencer [d_clk d_rst_n d_decision] [d_track d_hold_top d_follow d_reset_top d_centre d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_seg2 d_seg1 d_seg0 d_bit3 d_bit2 d_bit1 d_bit0 d_offset8 d_offset7 d_offset6 d_offset5 d_offset4 d_offset3 d_offset2 d_offset1 d_offset0 d_slope6 d_slope5 d_slope4 d_slope3 d_slope2 d_slope1 d_slope0 d_select3 d_select2 d_select1 d_select0 d_valid d_done] sequencer_cosim
.model sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/selfcal_top.vvp"] delay=50p
abridge_idle_high [d_track d_hold_top d_follow d_reset_top] [a_track a_hold_top a_follow a_reset_top] bridge_inverted
abridge_out [d_centre d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_seg2 d_seg1 d_seg0 d_bit3 d_bit2 d_bit1 d_bit0 d_offset8 d_offset7 d_offset6 d_offset5 d_offset4 d_offset3 d_offset2 d_offset1 d_offset0 d_slope6 d_slope5 d_slope4 d_slope3 d_slope2 d_slope1 d_slope0 d_select3 d_select2 d_select1 d_select0 d_valid d_done] [a_centre a_coarse3 a_coarse2 a_coarse1 a_coarse0 a_seg2 a_seg1 a_seg0 a_bit3 a_bit2 a_bit1 a_bit0 a_offset8 a_offset7 a_offset6 a_offset5 a_offset4 a_offset3 a_offset2 a_offset1 a_offset0 a_slope6 a_slope5 a_slope4 a_slope3 a_slope2 a_slope1 a_slope0 a_select3 a_select2 a_select1 a_select0 a_valid a_done] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1e-15)
* track, hold_top, follow and reset_top come inverted from the wrapper, so they idle high in the operating point
.model bridge_inverted dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1e-15)

* control lines into the blocks
r_track a_track track 100
r_hold_top a_hold_top hold_top 100
r_follow a_follow follow 100
r_reset_top a_reset_top reset_top 100
r_centre a_centre centre 100
r_coarse3 a_coarse3 coarse3 100
r_coarse2 a_coarse2 coarse2 100
r_coarse1 a_coarse1 coarse1 100
r_coarse0 a_coarse0 coarse0 100
r_seg2 a_seg2 seg2 100
r_seg1 a_seg1 seg1 100
r_seg0 a_seg0 seg0 100
r_bit3 a_bit3 bit3 100
r_bit2 a_bit2 bit2 100
r_bit1 a_bit1 bit1 100
r_bit0 a_bit0 bit0 100
r_offset8 a_offset8 offset8 100
r_offset7 a_offset7 offset7 100
r_offset6 a_offset6 offset6 100
r_offset5 a_offset5 offset5 100
r_offset4 a_offset4 offset4 100
r_offset3 a_offset3 offset3 100
r_offset2 a_offset2 offset2 100
r_offset1 a_offset1 offset1 100
r_offset0 a_offset0 offset0 100
r_slope6 a_slope6 slope6 100
r_slope5 a_slope5 slope5 100
r_slope4 a_slope4 slope4 100
r_slope3 a_slope3 slope3 100
r_slope2 a_slope2 slope2 100
r_slope1 a_slope1 slope1 100
r_slope0 a_slope0 slope0 100
cdecision decision 0 5f

xadc vinp vinn vrefp vrefn vcmt ibias clk track hold_top follow reset_top centre coarse3 coarse2 coarse1 coarse0 seg2 seg1 seg0 bit3 bit2 bit1 bit0 offset8 offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0 slope6 slope5 slope4 slope3 slope2 slope1 slope0
+ decision decision_b vdd 0 hawsegsar

.save v(xadc.fine_topp) v(xadc.fine_topn) v(a_follow) v(a_track) v(a_valid) v(clk)
.tran 1n 7.76u
.control
run
wrdata selfcal.dat v(xadc.fine_topp) v(xadc.fine_topn) v(a_follow) v(a_track) v(a_valid) v(clk)
.endc
.end
