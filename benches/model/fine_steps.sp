fine_steps: fine array gain, F0, the step of every bit and the top plates' common mode, each read at the comparator's decision instant

.param period=31.25n edge=100p
.param amp_cm={vdd - 0.375} input_step=100m
.csparam period={period}

* supplies and references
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

* amplifier outputs
* A differential step just after the clock-3 decision gives alpha, read at the clock-5 decision. It returns
* early in clock 6, because the 3k source must have settled when the top plates are released, and one 48 MHz
* clock is only 6 tau.
vinp_source inp_source 0 pwl(0 {amp_cm} {3.5*period+2n} {amp_cm} {3.5*period+2n+edge} {amp_cm+input_step/2}
+ {6*period+2n} {amp_cm+input_step/2} {6*period+2n+edge} {amp_cm})
vinn_source inn_source 0 pwl(0 {amp_cm} {3.5*period+2n} {amp_cm} {3.5*period+2n+edge} {amp_cm-input_step/2}
+ {6*period+2n} {amp_cm-input_step/2} {6*period+2n+edge} {amp_cm})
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

* fine array with its wire loads and the comparator
xfine inp inn vrefp vrefn vcmt follow reset_top seg2 seg1 seg0 bit3 bit2 bit1 bit0
+ offset8 offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0
+ slope6 slope5 slope4 slope3 slope2 slope1 slope0 topp topn vdd 0 fine_dac
xwire_ampp inp 0 cparasitic c=15f
xwire_ampn inn 0 cparasitic c=15f
xwire_finep topp 0 cparasitic c=10f
xwire_finen topn 0 cparasitic c=10f

* comparator, with the core's amplifier idle
* The top plates are released while the comparator still holds the decision of the clock before, and its reset a
* few hundred ps later empties the input pair's channel onto them, which lifts their common mode by 50 to 90 mV.
* The comparator therefore decides in clocks 2 and 7, as in the converter, and stays in reset in every other
* clock, as at the start of every decision. A free-running clock moved the common mode by less than 1.5 mV and
* the steps by less than 0.1 %, at three times the run time.
vclk clk_source 0 pwl(0 0 {2.5*period} 0 {2.5*period+edge} {vdd} {3*period} {vdd} {3*period+edge} 0
+ {7.5*period} 0 {7.5*period+edge} {vdd} {8*period} {vdd} {8*period+edge} 0)
rclk clk_source clk 50
xwire_clk clk 0 cparasitic c=20f
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 25u
rbias bias_supply ibias 2meg
vidle idle 0 {0.7 + 0}
xcore idle idle idle_outp idle_outn ibias topp topn clk decision decision_b vdd 0 core
xwire_decision decision 0 cparasitic c=20f

.control
save v(topp) v(topn) v(inp) v(inn)
let stop = 56*period
tran 50p $&stop 0 2n
let top_difference = v(topp) - v(topn)
let input_difference = v(inp) - v(inn)
let top_common = (v(topp) + v(topn))/2

* Every figure is read at a decision instant, the rising clock edge half a period into a clock, where the
* comparator is still in reset. Its input pair loads the top plates far more once a decision is under way.

* alpha from the step after clock 3, the amplifier output held by the fine sample
let t_before = 3*period + period/2
let t_after = 5*period + period/2
let t_sample = 8*period
meas tran top_before find top_difference at=$&t_before
meas tran top_after find top_difference at=$&t_after
meas tran input_before find input_difference at=$&t_before
meas tran input_after find input_difference at=$&t_after
meas tran input_sampled find input_difference at=$&t_sample

* fine decisions
foreach clock 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55
  let t_decide = $clock*period + period/2
  meas tran top_$clock find top_difference at=$&t_decide
  meas tran common_$clock find top_common at=$&t_decide
end

* first coarse decision, with the top plates just released
meas tran coarse_common find top_common at=$&t_before
.endc
.end
