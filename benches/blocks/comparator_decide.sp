* comparator: 1 mV decisions at both ends of the common-mode range
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
rclk clk_src clk 100

* input: +1 mV, -1 mV, ... changing at each falling edge
.param step=1m
vdif dif 0 pwl(0 {step} 31.2n {step} 31.3n {-step} 62.45n {-step} 62.55n {step} 93.7n {step} 93.8n {-step} 125n {-step})

* top plates: floating fine array, about 0.65 pF a side
* the high end is the highest fine-phase common mode seen, 0.86 V in selfcal at ff, 1.08 V, 85 C
.param cm_low={0.6 + 0} cm_high={0.86 + 0}
blowp srclp 0 v={cm_low + v(dif)/2}
blown srcln 0 v={cm_low - v(dif)/2}
bhighp srchp 0 v={cm_high + v(dif)/2}
bhighn srchn 0 v={cm_high - v(dif)/2}
rlp srclp inlp 20k
rln srcln inln 20k
rhp srchp inhp 20k
rhn srchn inhn 20k
clp inlp 0 650f
cln inln 0 650f
chp inhp 0 650f
chn inhn 0 650f

* amplifier half of each core biased, inputs at vcmt
vamp_in amp_in 0 {0.7 + 0}
ibias_low vdd ibias_low 25u
ibias_high vdd ibias_high 25u
xlow amp_in amp_in amp_lowp amp_lown ibias_low inlp inln clk declow declowb vdd 0 core
xhigh amp_in amp_in amp_highp amp_highn ibias_high inhp inhn clk dechigh dechighb vdd 0 core
cll declow 0 10f
cllb declowb 0 10f
chl dechigh 0 10f
chlb dechighb 0 10f

.save v(clk) v(declow) v(dechigh)
.tran 20p 130n

* delay from the rising clock edge, for a rising and a falling decision
.meas tran t_low_rise trig v(clk) val={vdd/2} rise=3 targ v(declow) val={vdd/2} rise=2
.meas tran t_low_fall trig v(clk) val={vdd/2} rise=4 targ v(declow) val={vdd/2} fall=2
.meas tran t_high_rise trig v(clk) val={vdd/2} rise=3 targ v(dechigh) val={vdd/2} rise=2
.meas tran t_high_fall trig v(clk) val={vdd/2} rise=4 targ v(dechigh) val={vdd/2} fall=2
.meas tran decide_ns param='max(max(t_low_rise, t_low_fall), max(t_high_rise, t_high_fall))*1e9'
.end
