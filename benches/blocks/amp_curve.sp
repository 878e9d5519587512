* residue amplifier transfer curve and overload recovery

* supply and bias
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 1
vgnd vss 0 0
ibias vdd ibias_source 25u
rbias ibias_source ibias 1k

* differential input around vcmt
* Overload of +-0.8 V (the coarse-phase extreme) for 40 ns, then +-50 mV. Both recoveries
* are checked 31 ns after their step, one clock.
vcm cm 0 {0.7 + 0}
vdiff diff 0 dc 0 pwl(0 0 5n 0 5.1n 0.8 40n 0.8 40.1n -0.05 120n -0.05 120.1n -0.8 160n -0.8 160.1n 0.05 240n 0.05)
epos inp_source cm diff 0 0.5
eneg inn_source cm diff 0 -0.5
rinp inp_source inp 100
rinn inn_source inn 100

* comparator half of the core idle, clock low and inputs at a fine-phase common mode
vidle idle 0 {0.7 + 0}
xdut inp inn outp outn ibias idle idle vss decision decision_b vdd vss core

* fine array load
cloadp outp vss 0.8p
cloadn outn vss 0.8p

.control
save v(outp) v(outn) v(inp) v(xdut.xamp.tail) i(vsup)

* static curve
dc vdiff -0.1 0.1 0.5m
let vout = v(outp) - v(outn)
let slope = deriv(vout)
wrdata amp_curve.dat vout
meas dc gain0 find slope at=0
meas dc vout_pos find vout at=0.056
meas dc vout_neg find vout at=-0.056
let secant = (vout_pos - vout_neg) / 0.112
let slope_min = vecmin(slope)
echo "secant = $&secant"
echo "slope_min = $&slope_min"

* headroom at zero input
let outcm = (v(outp) + v(outn)) / 2
let pair_vgs = v(inp) - v(xdut.xamp.tail)
meas dc outcm_v find outcm at=0
meas dc tail_vds_v find v(xdut.xamp.tail) at=0
meas dc pair_vgs_v find pair_vgs at=0

* lowest output at the edge of the fine range
meas dc outp_low find v(outp) at=-0.056
meas dc outn_low find v(outn) at=0.056
let out_min_v = (outp_low + outn_low) / 2 - abs(outp_low - outn_low) / 2
echo "out_min_v = $&out_min_v"

* supply current with bias
let isupply = -i(vsup)
meas dc isupply_a find isupply at=0
let iamp_ua = isupply_a * 1e6
echo "iamp_ua = $&iamp_ua"

* settled values for the steps
meas dc vout_minus50 find vout at=-0.05
meas dc vout_plus50 find vout at=0.05
set final_negative = $&vout_minus50
set final_positive = $&vout_plus50

* overload recovery
tran 20p 240n 0 50p
let vout = v(outp) - v(outn)
meas tran vout_after_positive find vout at=71n
meas tran vout_after_negative find vout at=191n
let error_negative_step = abs(vout_after_positive - $final_negative) * 1000
let error_positive_step = abs(vout_after_negative - $final_positive) * 1000
let settle_err_mv = (error_negative_step + error_positive_step) / 2 + abs(error_negative_step - error_positive_step) / 2
echo "settle_err_mv = $&settle_err_mv"
.endc

.end
