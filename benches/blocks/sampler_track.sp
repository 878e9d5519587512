sampler_track: track, sample and coarse DAC steps over one frame

.param vdiff = 0.02
.param trial3 = 8
.param trial4 = 12
.param trial5 = 10
.param trial6 = 9
.param code_in = 8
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

* Track ends at the end of clock 2 (93.75 ns). track is sent 0.5 ns ahead of hold_top on purpose.
vtrack track_source 0 pwl(0 {vdd} 93.25n {vdd} 93.35n 0)
rtrack track_source track 100
vhold hold_source 0 pwl(0 {vdd} 93.75n {vdd} 93.85n 0)
rhold hold_source hold_top 100

* SAR trials in clocks 3 to 6, the resolved code from clock 7 with centre
vcode3 code3_source 0 pwl(0 0 93.75n 0
+ 93.85n {vdd * bit(trial3, 8)} 125n {vdd * bit(trial3, 8)}
+ 125.1n {vdd * bit(trial4, 8)} 156.25n {vdd * bit(trial4, 8)}
+ 156.35n {vdd * bit(trial5, 8)} 187.5n {vdd * bit(trial5, 8)}
+ 187.6n {vdd * bit(trial6, 8)} 218.75n {vdd * bit(trial6, 8)}
+ 218.85n {vdd * bit(code_in, 8)})
vcode2 code2_source 0 pwl(0 0 93.75n 0
+ 93.85n {vdd * bit(trial3, 4)} 125n {vdd * bit(trial3, 4)}
+ 125.1n {vdd * bit(trial4, 4)} 156.25n {vdd * bit(trial4, 4)}
+ 156.35n {vdd * bit(trial5, 4)} 187.5n {vdd * bit(trial5, 4)}
+ 187.6n {vdd * bit(trial6, 4)} 218.75n {vdd * bit(trial6, 4)}
+ 218.85n {vdd * bit(code_in, 4)})
vcode1 code1_source 0 pwl(0 0 93.75n 0
+ 93.85n {vdd * bit(trial3, 2)} 125n {vdd * bit(trial3, 2)}
+ 125.1n {vdd * bit(trial4, 2)} 156.25n {vdd * bit(trial4, 2)}
+ 156.35n {vdd * bit(trial5, 2)} 187.5n {vdd * bit(trial5, 2)}
+ 187.6n {vdd * bit(trial6, 2)} 218.75n {vdd * bit(trial6, 2)}
+ 218.85n {vdd * bit(code_in, 2)})
vcode0 code0_source 0 pwl(0 0 93.75n 0
+ 93.85n {vdd * bit(trial3, 1)} 125n {vdd * bit(trial3, 1)}
+ 125.1n {vdd * bit(trial4, 1)} 156.25n {vdd * bit(trial4, 1)}
+ 156.35n {vdd * bit(trial5, 1)} 187.5n {vdd * bit(trial5, 1)}
+ 187.6n {vdd * bit(trial6, 1)} 218.75n {vdd * bit(trial6, 1)}
+ 218.85n {vdd * bit(code_in, 1)})
vcentre centre_source 0 pwl(0 0 218.75n 0 218.85n {vdd})
rcode3 code3_source coarse3 100
rcode2 code2_source coarse2 100
rcode1 code1_source coarse1 100
rcode0 code0_source coarse0 100
rcentre centre_source centre 100

xdut vinp vinn vrefp vrefn vcmt track hold_top coarse3 coarse2 coarse1 coarse0 centre topp topn vdd vss sampler

* residue amplifier gates
cloadp topp 0 30f
cloadn topn 0 30f

.control
save v(topp) v(topn) v(vdd) v(xdut.top_reset) v(xdut.top_reset_b) v(xdut.sample_on) v(xdut.sample_on_b) v(xdut.convert_b)
let lsb = 1.5625m
set error_carry = 0
set settle_carry = 0
set droop_carry = 0
set order_carry = 100
set overlap_carry = 100

* Each input runs its own SAR path, so the top plates stay inside the rails as in a real conversion.
* Run 1 is near zero input, and its k is used for every input.
foreach run 1 2 3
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
  alterparam vdiff = $vin
  alterparam trial3 = $trials[1]
  alterparam trial4 = $trials[2]
  alterparam trial5 = $trials[3]
  alterparam trial6 = $trials[4]
  alterparam code_in = $trials[5]
  reset
  tran 0.1n 500n

  * top plates at the end of each low half and of each clock
  let vtop = v(topp) - v(topn)
  let half = vector(5)
  let settled = vector(5)
  let level = vector(5)
  let clock = 3
  while clock < 8
    let start = clock * 31.25n
    let t_half = start + 15.6n
    let t_end = start + 31.15n
    meas tran sample_half find vtop at=$&t_half > /dev/null
    meas tran sample_end find vtop at=$&t_end > /dev/null
    let half[clock - 3] = sample_half
    let settled[clock - 3] = sample_end
    let clock = clock + 1
  end
  meas tran frame_end find vtop at=499n > /dev/null

  * top plates open, then TGs, then references
  let reset_p_gate = v(xdut.top_reset_b)
  let reset_n_gate = v(xdut.top_reset)
  let tg_p_gate = v(xdut.sample_on_b)
  let tg_n_gate = v(xdut.sample_on)
  let ref_gate = v(xdut.convert_b)
  meas tran vdd_level find v(vdd) at=1n > /dev/null
  let tg_p_hold = 0.1 * vdd_level
  let tg_n_hold = 0.9 * vdd_level
  meas tran reset_p_off when reset_p_gate = 0.7 rise=1 > /dev/null
  meas tran reset_n_off when reset_n_gate = 0.7 fall=1 > /dev/null
  meas tran tg_p_start when tg_p_gate = $&tg_p_hold rise=1 > /dev/null
  meas tran tg_n_start when tg_n_gate = $&tg_n_hold fall=1 > /dev/null
  meas tran tg_p_off when tg_p_gate = 0.8 rise=1 > /dev/null
  meas tran tg_n_off when tg_n_gate = 0.4 fall=1 > /dev/null
  meas tran ref_start when ref_gate = 0.8 fall=1 > /dev/null

  * DAC levels of the trials, centre added in clock 7
  let vin = $vin
  let dac = vector(5)
  let dac[0] = 0.1 * $trials[1] - 0.8
  let dac[1] = 0.1 * $trials[2] - 0.8
  let dac[2] = 0.1 * $trials[3] - 0.8
  let dac[3] = 0.1 * $trials[4] - 0.8
  let dac[4] = 0.1 * $trials[5] - 0.75
  if $run = 1
    let k = (settled[1] - settled[0]) / (dac[1] - dac[0])
    set k_carry = "$&k"
  end
  let k = $k_carry
  let errors = (settled - k * (dac - vin)) / lsb

  let clock = 3
  while clock < 8
    let error = errors[clock - 3]
    set clock_number = "$&clock"
    echo "error_in{$run}_clock{$clock_number}_lsb = $&error"
    let clock = clock + 1
  end

  * worst case over the inputs
  let worst = vector(2)
  let worst[0] = vecmax(abs(errors))
  let worst[1] = $error_carry
  let error_max = vecmax(worst)
  set error_carry = "$&error_max"
  let worst[0] = vecmax(abs(half - settled)) / lsb
  let worst[1] = $settle_carry
  let settle_max = vecmax(worst)
  set settle_carry = "$&settle_max"
  let worst[0] = abs(frame_end - settled[4]) / lsb
  let worst[1] = $droop_carry
  let droop_max = vecmax(worst)
  set droop_carry = "$&droop_max"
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
.endc
.end
