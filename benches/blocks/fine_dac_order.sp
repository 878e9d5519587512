* fine_dac: switch order at the fine sample with follow arriving early
.param period=31.25n edge=100p early=0.5n
.param amp_cm={vdd - 0.375}

vdd vdd 0 {vdd}
vss vss 0 0
vrefp_source vrefp_source 0 {1.0 + 0}
vrefn_source vrefn_source 0 {0.2 + 0}
vcmt_source vcmt_source 0 {0.7 + 0}
rrefp vrefp_source vrefp 50
rrefn vrefn_source vrefn 50
rcmt vcmt_source vcmt 50
vinp_source inp_source 0 {amp_cm}
vinn_source inn_source 0 {amp_cm}
rinp inp_source inp 3k
rinn inn_source inn 3k

* reset_top falls at the fine sample; follow falls 0.5 ns before it
vreset_top reset_top_source 0 pwl(0 {vdd} {2*period} {vdd} {2*period+edge} 0)
rreset_top reset_top_source reset_top 100
vfollow follow_source 0 pwl(0 {vdd} {2*period-early} {vdd} {2*period-early+edge} 0)
rfollow follow_source follow 100

* code: seg 4, d 4, offset 256, slope 64
vhigh high 0 {vdd}
vlow low 0 0
xdut inp inn vrefp vrefn vcmt follow reset_top
+ high low low low high low low high low low low low low low low low high low low low low low low
+ topp topn vdd vss fine_dac
ctopp topp 0 15f
ctopn topn 0 15f

.save v(xdut.reset_on) v(xdut.follow_on) v(xdut.rails_on)
.tran 10p {3*period}
.meas tran reset_off when v(xdut.reset_on)={vdd/2} fall=1
.meas tran follow_off when v(xdut.follow_on)={vdd/2} fall=1
.meas tran rails_on when v(xdut.rails_on)={vdd/2} rise=1
.meas tran follow_order_ns param='(follow_off - reset_off)*1e9'
.meas tran rails_order_ns param='(rails_on - follow_off)*1e9'
.end
