fine_dac_steps: fine DAC gain, bit steps and fine-phase common mode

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
* A differential step in clock 4 gives alpha, and its return in clock 7 (reset on) gives the load.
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

* reset_top and follow fall together at the fine sample, which leaves the switch order to the cell
vreset_top reset_top_source 0 pwl(0 {vdd} {3*period} {vdd} {3*period+edge} 0 {7*period} 0 {7*period+edge} {vdd}
+ {8*period} {vdd} {8*period+edge} 0)
rreset_top reset_top_source reset_top 100
xfollow follow control low={vdd} high=0 start={8*period} width=1

* Baseline code: seg 4, d 4, offset 256, slope 64 (76 units set, F near 0).
* Each bit is inverted alone in clock 9 + 2k and the baseline comes back in the next clock.
xseg2 seg2 control low={vdd} high=0 start={9*period} width={period-edge}
xseg1 seg1 control low=0 high={vdd} start={11*period} width={period-edge}
xseg0 seg0 control low=0 high={vdd} start={13*period} width={period-edge}
xbit3 bit3 control low=0 high={vdd} start={15*period} width={period-edge}
xbit2 bit2 control low={vdd} high=0 start={17*period} width={period-edge}
xbit1 bit1 control low=0 high={vdd} start={19*period} width={period-edge}
xbit0 bit0 control low=0 high={vdd} start={21*period} width={period-edge}
xoffset8 offset8 control low={vdd} high=0 start={23*period} width={period-edge}
xoffset7 offset7 control low=0 high={vdd} start={25*period} width={period-edge}
xoffset6 offset6 control low=0 high={vdd} start={27*period} width={period-edge}
xoffset5 offset5 control low=0 high={vdd} start={29*period} width={period-edge}
xoffset4 offset4 control low=0 high={vdd} start={31*period} width={period-edge}
xoffset3 offset3 control low=0 high={vdd} start={33*period} width={period-edge}
xoffset2 offset2 control low=0 high={vdd} start={35*period} width={period-edge}
xoffset1 offset1 control low=0 high={vdd} start={37*period} width={period-edge}
xoffset0 offset0 control low=0 high={vdd} start={39*period} width={period-edge}
xslope6 slope6 control low={vdd} high=0 start={41*period} width={period-edge}
xslope5 slope5 control low=0 high={vdd} start={43*period} width={period-edge}
xslope4 slope4 control low=0 high={vdd} start={45*period} width={period-edge}
xslope3 slope3 control low=0 high={vdd} start={47*period} width={period-edge}
xslope2 slope2 control low=0 high={vdd} start={49*period} width={period-edge}
xslope1 slope1 control low=0 high={vdd} start={51*period} width={period-edge}
xslope0 slope0 control low=0 high={vdd} start={53*period} width={period-edge}

* device under test, comparator inputs as load (the 16/0.5 um pair averaged over a clock)
xdut inp inn vrefp vrefn vcmt follow reset_top seg2 seg1 seg0 bit3 bit2 bit1 bit0
+ offset8 offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0
+ slope6 slope5 slope4 slope3 slope2 slope1 slope0 topp topn vdd vss fine_dac
ccomparator_p topp 0 75f
ccomparator_n topn 0 75f

.control
save v(topp) v(topn) v(inp) v(inn) v(inp_source)
tran 50p 1720n 0 200p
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

* amplifier load from the charge of the clock 7 return step
let t_start = 7*period + 9n
let t_end = 8*period - 0.2n
meas tran inp_start find v(inp) at=$&t_start
meas tran inp_end find v(inp) at=$&t_end
let load_current = (v(inp_source) - v(inp))/3k
meas tran load_charge integ load_current from=$&t_start to=$&t_end
let load_pf = 1e12*load_charge/(inp_end - inp_start)
echo "load_pf = $&load_pf"

* array settling after the fine sample
let t_early = 8*period + 15n
let t_late = 8*period + 30n
meas tran settle_early find top_difference at=$&t_early
meas tran settle_late find top_difference at=$&t_late
let settle_fine_mv = 1e3*abs(settle_early - settle_late)/alpha
echo "settle_fine_mv = $&settle_fine_mv"

* Steps are F(bit low) minus F(bit high), referred to the amplifier output,
* so a positive step means that a rising code lowers F.
let settle = 15.5n
let t_base = 8*period + settle
meas tran base_first find top_difference at=$&t_base
meas tran topp_base find v(topp) at=$&t_base
meas tran topn_base find v(topn) at=$&t_base
let topcm_v = (topp_base + topn_base)/2
echo "topcm_v = $&topcm_v"

let slot = 9
foreach name seg2 seg1 seg0 bit3 bit2 bit1 bit0 offset8 offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0 slope6 slope5 slope4 slope3 slope2 slope1 slope0
  let t_left = (slot - 1)*period + settle
  let t_bit = slot*period + settle
  let t_right = (slot + 1)*period + settle
  meas tran base_left find top_difference at=$&t_left
  meas tran toggled find top_difference at=$&t_bit
  meas tran base_right find top_difference at=$&t_right
  let step = (toggled - (base_left + base_right)/2)/alpha
  let step_$name = -step
  let slot = slot + 2
end

* bits that are set in the baseline were cleared instead
let step_seg2 = -step_seg2
let step_bit2 = -step_bit2
let step_offset8 = -step_offset8
let step_slope6 = -step_slope6

let lsb_mv = 1e3*step_bit0
echo "lsb_mv = $&lsb_mv"
foreach name seg2 seg1 seg0 bit3 bit2 bit1 offset8 offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0 slope6 slope5 slope4 slope3 slope2 slope1 slope0
  let ratio = step_$name/step_bit0
  echo "ratio_$name = $&ratio"
end
.endc
.end
