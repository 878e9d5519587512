sampler_tone: track and hold of a -1 dBFS tone near Nyquist, with the core as load

* The tone, the k inputs and the coarse code of each frame are written by hawsegsar/sampler_tone.py, because
* each frame's code is the one nearest the tone at its sampling instant.
.include sampler_tone_schedule.inc

.param period=31.25n edge=100p frame={4*period}
.csparam period={period}
.csparam frame={frame}

* supplies and references, each through its source impedance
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

* input: the k levels, then the tone once its gate opens, at 0.6 V common mode through 50 ohm a side
bdiff input_diff 0 v = v(level) + v(tone_gate) * {tone_amplitude}
+ * sin({2 * pi * tone_frequency} * (time - {record_start}) + {tone_phase})
binp inp_source 0 v = 0.6 + v(input_diff) / 2
binn inn_source 0 v = 0.6 - v(input_diff) / 2
rinp inp_source vinp 50
rinn inn_source vinn 50

* Each frame tracks in clocks 0 to 2 and holds in clock 3 with its code and the centre half-unit.
* track and hold_top fall on the same edge, as the sequencer drives them.
vtrack track_source 0 pulse({vdd} 0 {3*period} {edge} {edge} {period - edge} {frame})
rtrack track_source track 100
vhold hold_source 0 pulse({vdd} 0 {3*period} {edge} {edge} {period - edge} {frame})
rhold hold_source hold_top 100
vcentre centre_source 0 pulse(0 {vdd} {3*period} {edge} {edge} {period - edge} {frame})
rcentre centre_source centre 100
rcoarse3 coarse3_source coarse3 100
rcoarse2 coarse2_source coarse2 100
rcoarse1 coarse1_source coarse1 100
rcoarse0 coarse0_source coarse0 100

xsampler vinp vinn vrefp vrefn vcmt track hold_top coarse3 coarse2 coarse1 coarse0 centre topp topn vdd 0 sampler

* the core as load: amplifier biased, comparator idle with its clock low
vidle idle 0 {0.7 + 0}
xcore topp topn outp outn ibias idle idle 0 idle_decision idle_decision_b vdd 0 core
xwire_topp topp 0 cparasitic c=10f
xwire_topn topn 0 cparasitic c=10f
cloadp outp 0 0.8p
cloadn outn 0 0.8p

.control
save v(topp) v(topn) v(track)
let stop = frames * frame
tran 0.1n $&stop 0 5n
rusage all

* Each frame gives the top plates at the end of its hold clock, and how far from its nominal instant track
* crossed half of vdd on its way down.
let top_difference = v(topp) - v(topn)
let threshold = v(track)[0] / 2
let index = 0
while index < frames
  let begin = index * frame
  let nominal = begin + 3 * period + 0.05n
  let read = begin + frame - 0.2n
  meas tran track_fall when v(track)=$&threshold fall=1 td=$&begin
  meas tran top_read find top_difference at=$&read
  let late = track_fall - nominal
  set number = "$&index"
  echo "late_{$number} = $&late"
  echo "top_{$number} = $&top_read"
  let index = index + 1
end
.endc
.end
