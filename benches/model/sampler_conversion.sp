sampler_conversion: coarse top plates at the fine sample after each input's own trial path

* The frame schedule comes from hawsegsar/sampler_conversion.py: the clock period, the frames and their length
* in clocks, and the sources of the input and of every control. Each frame is one conversion up to its fine
* sample at the end of clock 7, and frame 0 only charges the hold switch's bootstrap.
.include sampler_conversion.inc
.csparam period={period}
.csparam frames={frames}
.csparam frame_clocks={frame_clocks}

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
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 25u
rbias bias_supply ibias 2meg

* input and controls from the schedule
rinp inp_source vinp 50
rinn inn_source vinn 50
r_track track_source track 100
r_hold_top hold_top_source hold_top 100
r_coarse3 coarse3_source coarse3 100
r_coarse2 coarse2_source coarse2 100
r_coarse1 coarse1_source coarse1 100
r_coarse0 coarse0_source coarse0 100
r_centre centre_source centre 100

xsampler vinp vinn vrefp vrefn vcmt track hold_top coarse3 coarse2 coarse1 coarse0 centre topp topn vdd 0 sampler
xwire_topp topp 0 cparasitic c=10f
xwire_topn topn 0 cparasitic c=10f

* the core as load, comparator idle with its clock low
vidle idle 0 {0.7 + 0}
xcore topp topn outp outn ibias idle idle 0 idle_decision idle_decision_b vdd 0 core
cloadp outp 0 0.8p
cloadn outn 0 0.8p

.control
save v(topp) v(topn)
let stop = frames * frame_clocks * period
* A 1 ns maximum step, the same as the whole converter's, keeps the errors within 0.0065 LSB of a 0.5 ns step,
* where 2 ns moved them by up to 0.018 LSB.
tran 0.1n $&stop 0 1n
rusage all

* top plates 0.2 ns before the falling edge that ends clock 7
let top_difference = v(topp) - v(topn)
let frame = 1
while frame < frames
  let read_time = (frame * frame_clocks + 8) * period - 0.2n
  meas tran top find top_difference at=$&read_time > /dev/null
  set frame_number = "$&frame"
  echo "top_{$frame_number} = $&top"
  let frame = frame + 1
end
.endc
.end
