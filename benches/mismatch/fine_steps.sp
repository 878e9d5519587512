fine_steps: fine array gain and the steps of its seven main bits, one mismatch sample

.param period=31.25n edge=100p
.param amp_cm={vdd - 0.375} input_step=100m

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vrefp_source vrefp_source 0 {1.0 + 0}
vrefn_source vrefn_source 0 {0.2 + 0}
vcmt_source vcmt_source 0 {0.7 + 0}
rrefp vrefp_source vrefp 50
rrefn vrefn_source vrefn 50
rcmt vcmt_source vcmt 50

* amplifier outputs
* A differential step in clock 4 gives alpha, and it returns in clock 7 with the top plates reset.
vinp_source inp_source 0 pwl(0 {amp_cm} {4*period+2n} {amp_cm} {4*period+2n+edge} {amp_cm+input_step/2}
+ {7*period+10n} {amp_cm+input_step/2} {7*period+10n+edge} {amp_cm})
vinn_source inn_source 0 pwl(0 {amp_cm} {4*period+2n} {amp_cm} {4*period+2n+edge} {amp_cm-input_step/2}
+ {7*period+10n} {amp_cm-input_step/2} {7*period+10n+edge} {amp_cm})
rinp inp_source inp 3k
rinn inn_source inn 3k

* controls
.subckt control out params: low=0 high=0 start=1 width=1
vcontrol source 0 pulse({low} {high} {start} {edge} {edge} {width} 1)
rcontrol source out 100
.ends

* top plates reset in clocks 0 to 2 and 7, the fine sample at the end of clock 7
vreset_top reset_top_source 0 pwl(0 {vdd} {3*period} {vdd} {3*period+edge} 0 {7*period} 0 {7*period+edge} {vdd}
+ {8*period} {vdd} {8*period+edge} 0)
rreset_top reset_top_source reset_top 100
xfollow follow control low={vdd} high=0 start={8*period} width=1

* Baseline code: seg 4, d 4, offset 256, slope 64.
* Each main bit is inverted alone in clock 9 + 2k and the baseline comes back in the next clock.
xseg2 seg2 control low={vdd} high=0 start={9*period} width={period-edge}
xseg1 seg1 control low=0 high={vdd} start={11*period} width={period-edge}
xseg0 seg0 control low=0 high={vdd} start={13*period} width={period-edge}
xbit3 bit3 control low=0 high={vdd} start={15*period} width={period-edge}
xbit2 bit2 control low={vdd} high=0 start={17*period} width={period-edge}
xbit1 bit1 control low=0 high={vdd} start={19*period} width={period-edge}
xbit0 bit0 control low=0 high={vdd} start={21*period} width={period-edge}

* trim arrays held at their centre codes
voffset_high offset_high 0 {vdd}
vslope_high slope_high 0 {vdd}

xdut inp inn vrefp vrefn vcmt follow reset_top seg2 seg1 seg0 bit3 bit2 bit1 bit0
+ offset_high 0 0 0 0 0 0 0 0
+ slope_high 0 0 0 0 0 0 topp topn vdd vss fine_dac
* comparator inputs, the 16/0.5 um pair averaged over a clock
ccomparator_p topp 0 75f
ccomparator_n topn 0 75f

.control
save v(topp) v(topn) v(inp) v(inn)
tran 50p 719n 0 500p
let top_difference = v(topp) - v(topn)
let input_difference = v(inp) - v(inn)

* alpha from the clock 4 step
let period = 31.25n
let t_before = 4*period
let t_after = 7*period - 1n
meas tran top_before find top_difference at=$&t_before
meas tran top_after find top_difference at=$&t_after
meas tran in_before find input_difference at=$&t_before
meas tran in_after find input_difference at=$&t_after
let alpha = (top_after - top_before)/(in_after - in_before)
echo "alpha = $&alpha"

* Steps are F(bit low) minus F(bit high) at the amplifier output,
* each against the mean of the baselines on either side.
let settle = 15.5n
let slot = 9
foreach name seg2 seg1 seg0 bit3 bit2 bit1 bit0
  let t_left = (slot - 1)*period + settle
  let t_bit = slot*period + settle
  let t_right = (slot + 1)*period + settle
  meas tran base_left find top_difference at=$&t_left
  meas tran toggled find top_difference at=$&t_bit
  meas tran base_right find top_difference at=$&t_right
  let step_$name = -(toggled - (base_left + base_right)/2)/alpha
  let slot = slot + 2
end

* bits that are set in the baseline were cleared instead
let step_seg2 = -step_seg2
let step_bit2 = -step_bit2

* Fine LSB from all seven bits (71 units), so a gain error of the array is not counted as a
* step error; the slope trim takes that out.
let lsb = (step_seg2 + step_seg1 + step_seg0 + step_bit3 + step_bit2 + step_bit1 + step_bit0)/71
let lsb_mv = 1e3*lsb
echo "lsb_mv = $&lsb_mv"
let error_max = 0
compose weights values 32 16 8 8 4 2 1
let index = 0
foreach name seg2 seg1 seg0 bit3 bit2 bit1 bit0
  let step_mv = 1e3*step_$name
  let error = step_$name/lsb - weights[index]
  echo "step_{$name}_mv = $&step_mv"
  echo "step_{$name}_error_lsb = $&error"
  let error_max = (error_max + abs(error) + abs(error_max - abs(error)))/2
  let index = index + 1
end
echo "step_error_max_lsb = $&error_max"
.endc
.end
