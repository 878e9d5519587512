coarse_levels: the sampler's sixteen coarse DAC levels, one mismatch sample

* supplies, references and bias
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

* Frames of two clocks: track in the first, then one coarse code with centre switched.
* Frames 0 to 15 hold codes 0 to 15 with the input at the ideal level of the code, so the top
* plates stay near vcmt as at the end of a conversion. Frames 16 and 17 hold code 8 with inputs
* of 0 and 100 mV, which give k.
vtrack track_source 0 pulse({vdd} 0 31.25n 0.1n 0.1n 31.15n 62.5n)
vcentre centre_source 0 pulse(0 {vdd} 31.25n 0.1n 0.1n 31.15n 62.5n)
vcoarse3 coarse3_source 0 pwl(0n 0 531.25n 0 531.35n {vdd} 562.5n {vdd} 562.6n 0 593.75n 0 593.85n {vdd}
+ 625n {vdd} 625.1n 0 656.25n 0 656.35n {vdd} 687.5n {vdd} 687.6n 0 718.75n 0 718.85n {vdd} 750n {vdd}
+ 750.1n 0 781.25n 0 781.35n {vdd} 812.5n {vdd} 812.6n 0 843.75n 0 843.85n {vdd} 875n {vdd} 875.1n 0 906.25n 0
+ 906.35n {vdd} 937.5n {vdd} 937.6n 0 968.75n 0 968.85n {vdd} 1000n {vdd} 1000.1n 0 1031.25n 0 1031.35n {vdd}
+ 1062.5n {vdd} 1062.6n 0 1093.75n 0 1093.85n {vdd})
vcoarse2 coarse2_source 0 pwl(0n 0 281.25n 0 281.35n {vdd} 312.5n {vdd} 312.6n 0 343.75n 0 343.85n {vdd}
+ 375n {vdd} 375.1n 0 406.25n 0 406.35n {vdd} 437.5n {vdd} 437.6n 0 468.75n 0 468.85n {vdd} 500n {vdd}
+ 500.1n 0 781.25n 0 781.35n {vdd} 812.5n {vdd} 812.6n 0 843.75n 0 843.85n {vdd} 875n {vdd} 875.1n 0 906.25n 0
+ 906.35n {vdd} 937.5n {vdd} 937.6n 0 968.75n 0 968.85n {vdd} 1000n {vdd} 1000.1n 0)
vcoarse1 coarse1_source 0 pwl(0n 0 156.25n 0 156.35n {vdd} 187.5n {vdd} 187.6n 0 218.75n 0 218.85n {vdd}
+ 250n {vdd} 250.1n 0 406.25n 0 406.35n {vdd} 437.5n {vdd} 437.6n 0 468.75n 0 468.85n {vdd} 500n {vdd}
+ 500.1n 0 656.25n 0 656.35n {vdd} 687.5n {vdd} 687.6n 0 718.75n 0 718.85n {vdd} 750n {vdd} 750.1n 0 906.25n 0
+ 906.35n {vdd} 937.5n {vdd} 937.6n 0 968.75n 0 968.85n {vdd} 1000n {vdd} 1000.1n 0)
vcoarse0 coarse0_source 0 pwl(0n 0 93.75n 0 93.85n {vdd} 125n {vdd} 125.1n 0 218.75n 0 218.85n {vdd}
+ 250n {vdd} 250.1n 0 343.75n 0 343.85n {vdd} 375n {vdd} 375.1n 0 468.75n 0 468.85n {vdd} 500n {vdd} 500.1n 0
+ 593.75n 0 593.85n {vdd} 625n {vdd} 625.1n 0 718.75n 0 718.85n {vdd} 750n {vdd} 750.1n 0 843.75n 0
+ 843.85n {vdd} 875n {vdd} 875.1n 0 968.75n 0 968.85n {vdd} 1000n {vdd} 1000.1n 0)
vdiff input_diff 0 pwl(0n -0.75 64.5n -0.75 64.6n -0.65 127n -0.65 127.1n -0.55 189.5n -0.55 189.6n -0.45
+ 252n -0.45 252.1n -0.35 314.5n -0.35 314.6n -0.25 377n -0.25 377.1n -0.15 439.5n -0.15 439.6n -0.05
+ 502n -0.05 502.1n 0.05 564.5n 0.05 564.6n 0.15 627n 0.15 627.1n 0.25 689.5n 0.25 689.6n 0.35 752n 0.35
+ 752.1n 0.45 814.5n 0.45 814.6n 0.55 877n 0.55 877.1n 0.65 939.5n 0.65 939.6n 0.75 1002n 0.75 1002.1n 0
+ 1064.5n 0 1064.6n 0.1)
rtrack track_source track 100
rhold track_source hold_top 100
rcentre centre_source centre 100
rcoarse3 coarse3_source coarse3 100
rcoarse2 coarse2_source coarse2 100
rcoarse1 coarse1_source coarse1 100
rcoarse0 coarse0_source coarse0 100

* input, common mode 0.6 V
binp inp_source 0 v = 0.6 + v(input_diff) / 2
binn inn_source 0 v = 0.6 - v(input_diff) / 2
rinp inp_source vinp 50
rinn inn_source vinn 50

xdut vinp vinn vrefp vrefn vcmt track hold_top coarse3 coarse2 coarse1 coarse0 centre topp topn vdd 0 sampler

* amplifier gates on the top plates, comparator idle
vidle idle 0 {0.7 + 0}
xcore topp topn outp outn ibias idle idle 0 idle_decision idle_decision_b vdd 0 core
xwire_topp topp 0 cparasitic c=10f
xwire_topn topn 0 cparasitic c=10f
cloadp outp 0 0.8p
cloadn outn 0 0.8p

.control
save v(topp) v(topn)
tran 0.1n 1125n 0 1n
let top = v(topp) - v(topn)

* top plates 0.2 ns before the end of each frame
let tops = vector(18)
let frame = 0
while frame < 18
  let t_read = (frame + 1) * 62.5n - 0.2n
  meas tran top_read find top at=$&t_read
  let tops[frame] = top_read
  let frame = frame + 1
end

* Level errors against the ideal levels 100 mV * code - 0.75 V, scaled by k and given in LSB.
* The converter is calibrated at code 8, so the worst error and the MSB step are taken against it.
let lsb = 1.5625m
let k = (tops[16] - tops[17]) / 0.1
echo "k = $&k"
let errors = tops[0,15] / k / lsb
let code = 0
while code < 16
  let error = errors[code]
  echo "level_{$&code}_error_lsb = $&error"
  let code = code + 1
end
let relative = errors - errors[8]
let level_error_max_lsb = vecmax(abs(relative))
let msb_step_error_lsb = errors[8] - errors[7]
echo "level_error_max_lsb = $&level_error_max_lsb"
echo "msb_step_error_lsb = $&msb_step_error_lsb"
.endc
.end
