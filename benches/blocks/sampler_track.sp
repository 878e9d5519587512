sampler_track: track, sample and coarse DAC steps over one frame

.param vdiff = 0.02
.param trial3 = 8
.param trial4 = 12
.param trial5 = 10
.param trial6 = 9
.param code_in = 8
.param start = 62.5n
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp_source 0 {1.0 + 0}
rrefp vrefp_source vrefp 20
vrefn vrefn_source 0 {0.2 + 0}
rrefn vrefn_source vrefn 20
vcmt vcmt_source 0 {0.7 + 0}
rcmt vcmt_source vcmt 20

* input, common mode 0.6 V
vinp vinp_source 0 {0.6 + vdiff / 2}
rinp vinp_source vinp 50
vinn vinn_source 0 {0.6 - vdiff / 2}
rinn vinn_source vinn 50

* The measured frame begins at start. Before it, the end of a frame that resolved the same code charges
* the top-switch bootstrap.
* Track ends at the end of clock 2. track is sent 0.5 ns ahead of hold_top on purpose.
vtrack track_source 0 pwl(0 {vdd} 4.5n {vdd} 4.6n 0 {start} 0 {start + 0.1n} {vdd}
+ {start + 93.25n} {vdd} {start + 93.35n} 0)
rtrack track_source track 100
vhold hold_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {start} 0 {start + 0.1n} {vdd}
+ {start + 93.75n} {vdd} {start + 93.85n} 0)
rhold hold_source hold_top 100

* SAR trials in clocks 3 to 6, the resolved code from clock 7 with centre
vcode3 code3_source 0 pwl(0 {vdd * bit(code_in, 8)} {start + 93.75n} {vdd * bit(code_in, 8)}
+ {start + 93.85n} {vdd * bit(trial3, 8)} {start + 125n} {vdd * bit(trial3, 8)}
+ {start + 125.1n} {vdd * bit(trial4, 8)} {start + 156.25n} {vdd * bit(trial4, 8)}
+ {start + 156.35n} {vdd * bit(trial5, 8)} {start + 187.5n} {vdd * bit(trial5, 8)}
+ {start + 187.6n} {vdd * bit(trial6, 8)} {start + 218.75n} {vdd * bit(trial6, 8)}
+ {start + 218.85n} {vdd * bit(code_in, 8)})
vcode2 code2_source 0 pwl(0 {vdd * bit(code_in, 4)} {start + 93.75n} {vdd * bit(code_in, 4)}
+ {start + 93.85n} {vdd * bit(trial3, 4)} {start + 125n} {vdd * bit(trial3, 4)}
+ {start + 125.1n} {vdd * bit(trial4, 4)} {start + 156.25n} {vdd * bit(trial4, 4)}
+ {start + 156.35n} {vdd * bit(trial5, 4)} {start + 187.5n} {vdd * bit(trial5, 4)}
+ {start + 187.6n} {vdd * bit(trial6, 4)} {start + 218.75n} {vdd * bit(trial6, 4)}
+ {start + 218.85n} {vdd * bit(code_in, 4)})
vcode1 code1_source 0 pwl(0 {vdd * bit(code_in, 2)} {start + 93.75n} {vdd * bit(code_in, 2)}
+ {start + 93.85n} {vdd * bit(trial3, 2)} {start + 125n} {vdd * bit(trial3, 2)}
+ {start + 125.1n} {vdd * bit(trial4, 2)} {start + 156.25n} {vdd * bit(trial4, 2)}
+ {start + 156.35n} {vdd * bit(trial5, 2)} {start + 187.5n} {vdd * bit(trial5, 2)}
+ {start + 187.6n} {vdd * bit(trial6, 2)} {start + 218.75n} {vdd * bit(trial6, 2)}
+ {start + 218.85n} {vdd * bit(code_in, 2)})
vcode0 code0_source 0 pwl(0 {vdd * bit(code_in, 1)} {start + 93.75n} {vdd * bit(code_in, 1)}
+ {start + 93.85n} {vdd * bit(trial3, 1)} {start + 125n} {vdd * bit(trial3, 1)}
+ {start + 125.1n} {vdd * bit(trial4, 1)} {start + 156.25n} {vdd * bit(trial4, 1)}
+ {start + 156.35n} {vdd * bit(trial5, 1)} {start + 187.5n} {vdd * bit(trial5, 1)}
+ {start + 187.6n} {vdd * bit(trial6, 1)} {start + 218.75n} {vdd * bit(trial6, 1)}
+ {start + 218.85n} {vdd * bit(code_in, 1)})
vcentre centre_source 0 pwl(0 {vdd} {start + 93.75n} {vdd} {start + 93.85n} 0
+ {start + 218.75n} 0 {start + 218.85n} {vdd})
rcode3 code3_source coarse3 100
rcode2 code2_source coarse2 100
rcode1 code1_source coarse1 100
rcode0 code0_source coarse0 100
rcentre centre_source centre 100

xdut vinp vinn vrefp vrefn vcmt track hold_top coarse3 coarse2 coarse1 coarse0 centre topp topn vdd vss sampler

* the core as load: amplifier biased, comparator idle with its clock low
ibias vdd ibias 25u
rbias vdd ibias 2meg
vidle idle 0 {0.7 + 0}
xload topp topn amp_outp amp_outn ibias idle idle vss idle_decision idle_decision_b vdd vss core
cloadp amp_outp vss 0.8p
cloadn amp_outn vss 0.8p

.control
save v(topp) v(topn) v(vdd) v(vcmt) v(xdut.top_reset_b) v(xdut.short_gate) v(xdut.sample_gate_p) v(xdut.sample_gate_n) v(xdut.convert_b)
let lsb = 1.5625m
* frame start, as in the .param above
let start = 62.5n
set error_carry = 0
set settle_carry = 0
set droop_carry = 0
set order_carry = 100
set overlap_carry = 100
set headroom_carry = 10000
set footroom_carry = 10000
set peak_carry = 10000
set step_carry = 0

* Each input runs the SAR path of a real conversion, so the top plates swing as far as they would.
* Run 1 is near zero input, and its k is used for every input. Runs 4 and 5 are near full scale.
foreach run 1 2 3 4 5
  if $run = 1
    set vin = 0.02
    set trials = ( 8 12 10 9 8 )
  end
  if $run = 2
    set vin = -0.55
    set trials = ( 8 4 2 3 2 )
  end
  if $run = 3
    set vin = 0.73
    set trials = ( 8 12 14 15 15 )
  end
  if $run = 4
    set vin = 0.79
    set trials = ( 8 12 14 15 15 )
  end
  if $run = 5
    set vin = -0.79
    set trials = ( 8 4 2 1 0 )
  end
  alterparam vdiff = $vin
  alterparam trial3 = $trials[1]
  alterparam trial4 = $trials[2]
  alterparam trial5 = $trials[3]
  alterparam trial6 = $trials[4]
  alterparam code_in = $trials[5]
  reset
  tran 0.1n 562.5n

  * top plates at the end of each low half and of each clock
  let vtop = v(topp) - v(topn)
  let half = vector(5)
  let settled = vector(5)
  let clock = 3
  while clock < 8
    let clock_start = start + clock * 31.25n
    let t_half = clock_start + 15.6n
    let t_end = clock_start + 31.15n
    meas tran sample_half find vtop at=$&t_half > /dev/null
    meas tran sample_end find vtop at=$&t_end > /dev/null
    let half[clock - 3] = sample_half
    let settled[clock - 3] = sample_end
    let clock = clock + 1
  end
  let t_last = start + 499n
  meas tran frame_end find vtop at=$&t_last > /dev/null

  * Distance of either top plate from the rails over the frame. The settled figures leave out the first 5 ns
  * of track and of each clock, where the DAC edges overshoot for about a nanosecond; the peak figure keeps them.
  meas tran vdd_level find v(vdd) at=1n > /dev/null
  let highest = vector(2)
  let lowest = vector(2)
  let window = vector(2)
  let window_begin = vector(14)
  let window_end = vector(14)
  let window_begin[0] = start + 5n
  let window_end[0] = start + 93.75n
  let clock = 3
  while clock < 16
    let window_begin[clock - 2] = start + clock * 31.25n + 5n
    let window_end[clock - 2] = start + (clock + 1) * 31.25n - 0.1n
    let clock = clock + 1
  end
  let top_high = 0
  let top_low = 10
  let index = 0
  while index < 14
    let t_from = window_begin[index]
    let t_to = window_end[index]
    meas tran window_p_high max v(topp) from=$&t_from to=$&t_to > /dev/null
    meas tran window_n_high max v(topn) from=$&t_from to=$&t_to > /dev/null
    meas tran window_p_low min v(topp) from=$&t_from to=$&t_to > /dev/null
    meas tran window_n_low min v(topn) from=$&t_from to=$&t_to > /dev/null
    let window[0] = window_p_high
    let window[1] = window_n_high
    let highest[0] = vecmax(window)
    let highest[1] = top_high
    let top_high = vecmax(highest)
    let window[0] = window_p_low
    let window[1] = window_n_low
    let lowest[0] = vecmin(window)
    let lowest[1] = top_low
    let top_low = vecmin(lowest)
    let index = index + 1
  end
  let headroom = (vdd_level - top_high) / 1m
  let footroom = top_low / 1m
  meas tran peak_p_high max v(topp) from=$&start to=$&t_last > /dev/null
  meas tran peak_n_high max v(topn) from=$&start to=$&t_last > /dev/null
  let window[0] = peak_p_high
  let window[1] = peak_n_high
  let peak_headroom = (vdd_level - vecmax(window)) / 1m

  * top-plate common mode settled in clock 3 against vcmt
  let t_step = start + 3 * 31.25n + 31.15n
  let top_mean = (v(topp) + v(topn)) / 2 - v(vcmt)
  meas tran cm_step find top_mean at=$&t_step > /dev/null
  let step = cm_step / 1m

  * Top plates open, then the sampling gates, then references. The sampling gates are bootstrapped, so
  * each one starts to open when it falls 0.1 vdd below its level in track.
  let t_release = start + 80n
  let reset_p_gate = v(xdut.top_reset_b)
  let reset_n_gate = v(xdut.short_gate)
  let tg_p_gate = v(xdut.sample_gate_p)
  let tg_n_gate = v(xdut.sample_gate_n)
  let ref_gate = v(xdut.convert_b)
  meas tran tg_p_track find tg_p_gate at=$&t_release > /dev/null
  meas tran tg_n_track find tg_n_gate at=$&t_release > /dev/null
  let tg_p_hold = tg_p_track - 0.1 * vdd_level
  let tg_n_hold = tg_n_track - 0.1 * vdd_level
  meas tran reset_p_off when reset_p_gate = 0.7 rise=1 td=$&t_release > /dev/null
  meas tran reset_n_off when reset_n_gate = 0.7 fall=1 td=$&t_release > /dev/null
  meas tran tg_p_start when tg_p_gate = $&tg_p_hold fall=1 td=$&t_release > /dev/null
  meas tran tg_n_start when tg_n_gate = $&tg_n_hold fall=1 td=$&t_release > /dev/null
  meas tran tg_p_off when tg_p_gate = 0.4 fall=1 td=$&t_release > /dev/null
  meas tran tg_n_off when tg_n_gate = 0.4 fall=1 td=$&t_release > /dev/null
  meas tran ref_start when ref_gate = 0.8 fall=1 td=$&t_release > /dev/null

  * DAC levels of the trials, centre added in clock 7
  let vin = $vin
  let dac = vector(5)
  let dac[0] = 0.1 * $trials[1] - 0.8
  let dac[1] = 0.1 * $trials[2] - 0.8
  let dac[2] = 0.1 * $trials[3] - 0.8
  let dac[3] = 0.1 * $trials[4] - 0.8
  let dac[4] = 0.1 * $trials[5] - 0.75
  * k comes from the last two clocks of run 1, 80 and 30 mV of residue. The amplifier's gate capacitance
  * is nonlinear, so a k taken over a large step would read its curvature as a sampling error.
  if $run = 1
    let k = (settled[3] - settled[4]) / (dac[3] - dac[4])
    set k_carry = "$&k"
  end
  let k = $k_carry
  let errors = (settled - k * (dac - vin)) / lsb

  * a level matters where a decision is close, within one coarse step of the input
  let near = abs(dac - vin) le 0.1001

  let clock = 3
  while clock < 8
    let error = errors[clock - 3]
    set clock_number = "$&clock"
    echo "error_in{$run}_clock{$clock_number}_lsb = $&error"
    let clock = clock + 1
  end
  echo "headroom_in{$run}_mv = $&headroom"
  echo "footroom_in{$run}_mv = $&footroom"
  echo "headroom_peak_in{$run}_mv = $&peak_headroom"
  echo "cm_step_in{$run}_mv = $&step"

  * worst case over the inputs
  let worst = vector(2)
  let worst[0] = vecmax(abs(errors * near))
  let worst[1] = $error_carry
  let error_max = vecmax(worst)
  set error_carry = "$&error_max"
  let worst[0] = vecmax(abs((half - settled) * near)) / lsb
  let worst[1] = $settle_carry
  let settle_max = vecmax(worst)
  set settle_carry = "$&settle_max"
  let worst[0] = abs(frame_end - settled[4]) / lsb
  let worst[1] = $droop_carry
  let droop_max = vecmax(worst)
  set droop_carry = "$&droop_max"
  let worst[0] = headroom
  let worst[1] = $headroom_carry
  let headroom_min = vecmin(worst)
  set headroom_carry = "$&headroom_min"
  let worst[0] = peak_headroom
  let worst[1] = $peak_carry
  let peak_min = vecmin(worst)
  set peak_carry = "$&peak_min"
  let worst[0] = footroom
  let worst[1] = $footroom_carry
  let footroom_min = vecmin(worst)
  set footroom_carry = "$&footroom_min"
  let worst[0] = abs(step)
  let worst[1] = $step_carry
  let step_max = vecmax(worst)
  set step_carry = "$&step_max"
  let worst[0] = tg_p_start
  let worst[1] = tg_n_start
  let order = vecmin(worst)
  let worst[0] = reset_p_off
  let worst[1] = reset_n_off
  let order = (order - vecmax(worst)) / 1n
  let worst[0] = order
  let worst[1] = $order_carry
  let order_min = vecmin(worst)
  set order_carry = "$&order_min"
  let worst[0] = tg_p_off
  let worst[1] = tg_n_off
  let overlap = (ref_start - vecmax(worst)) / 1n
  let worst[0] = overlap
  let worst[1] = $overlap_carry
  let overlap_min = vecmin(worst)
  set overlap_carry = "$&overlap_min"
end

echo "k = $k_carry"
echo "error_max_lsb = $error_carry"
echo "settle_max_lsb = $settle_carry"
echo "droop_max_lsb = $droop_carry"
echo "order_margin_ns = $order_carry"
echo "break_before_make_ns = $overlap_carry"
echo "headroom_min_mv = $headroom_carry"
echo "headroom_peak_min_mv = $peak_carry"
echo "footroom_min_mv = $footroom_carry"
echo "cm_step_mv = $step_carry"
.endc
.end
