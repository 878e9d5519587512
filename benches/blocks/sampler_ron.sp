sampler_ron: on-resistance of the p-side sampling path against input level

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp_source 0 {1.0 + 0}
rrefp vrefp_source vrefp 20
vrefn vrefn_source 0 {0.2 + 0}
rrefn vrefn_source vrefn 20
vcmt vcmt_source 0 {0.7 + 0}
rcmt vcmt_source vcmt 20

* Controls: track from the start, as the sequencer leaves them when idle, then hold until release, so that
* the bootstraps charge, then track to the end. The top-plate run keeps track high and drops hold_top alone.
.param hold_from = 2n
.param release = 20n
.param track_in_hold = 0
vtrack track_source 0 pwl(0 {vdd} {hold_from} {vdd} {hold_from + 0.1n} {vdd * track_in_hold}
+ {release} {vdd * track_in_hold} {release + 0.1n} {vdd})
rtrack track_source track 100
vhold hold_source 0 pwl(0 {vdd} {hold_from} {vdd} {hold_from + 0.1n} 0 {release} 0 {release + 0.1n} {vdd})
rhold hold_source hold_top 100
vcode code_source 0 0
rcode3 code_source coarse3 100
rcode2 code_source coarse2 100
rcode1 code_source coarse1 100
rcode0 code_source coarse0 100
rcentre code_source centre 100

* Input: in the gate run a staircase from 0.2 to 1.0 V in 10 mV steps of 5 ns, each reached in 1 ns and
* then flat, from 5 ns after release. The top-plate run holds it at 0.6 V.
.param gate_run = 1
.param step_time = 5n
.param stair_start = {release + 5n}
binp vinp_source 0 v = 0.6 + {gate_run} * (0.2 + 0.01 * (floor(max(time - {stair_start}, 0) / {step_time})
+ + min(1, 5 * (max(time - {stair_start}, 0) / {step_time} - floor(max(time - {stair_start}, 0) / {step_time}))) - 1) - 0.6)
rinp vinp_source vinp 50
vinn vinn_source 0 {0.6 + 0}
rinn vinn_source vinn 50

xdut vinp vinn vrefp vrefn vcmt track hold_top coarse3 coarse2 coarse1 coarse0 centre topp topn vdd vss sampler
* the core as load: amplifier biased, comparator idle with its clock low
ibias vdd ibias 25u
rbias vdd ibias 2meg
vidle idle 0 {0.7 + 0}
xload topp topn amp_outp amp_outn ibias idle idle vss idle_decision idle_decision_b vdd vss core
cloadp amp_outp vss 0.8p
cloadn amp_outn vss 0.8p

* Hold every p-side bottom plate 1 mV below the input pin and sum the currents. The caps block DC,
* so this current flows through the sampling switches alone.
vdrop vinp plate_level 1m
vprobe3 plate_level xdut.bottom_p3 0
vprobe2 plate_level xdut.bottom_p2 0
vprobe1 plate_level xdut.bottom_p1 0
vprobe0 plate_level xdut.bottom_p0 0
vprobec plate_level xdut.bottom_p_centre 0
vprobet plate_level xdut.bottom_p_term 0

* The top plates sit 0.5 mV either side of vcmt, so every top-plate switch carries its share of the difference
vtopp topp vcmt 0.5m
vtopn vcmt topn 0.5m

.control
* the sampling gates: current at the end of each step's flat part, where no plate moves
tran 0.1n 430n
let ron = vector(81)
let stair_error = vector(81)
let index = 0
while index < 81
  let t_read = 25n + (index + 1) * 5n - 0.1n
  meas tran drop_current find i(vdrop) at=$&t_read > /dev/null
  meas tran step_input find v(vinp) at=$&t_read > /dev/null
  let ron[index] = -1m / drop_current
  let stair_error[index] = abs(step_input - 0.2 - 0.01 * index)
  let index = index + 1
end

* an input off its step by more than 5 mV leaves the figures out, so the rows fail
if vecmax(stair_error) > 5m
  echo "the input staircase is off its levels"
  quit 1
end
let ron_max_ohm = vecmax(ron)
let ron_200mv_ohm = ron[0]
let ron_400mv_ohm = ron[20]
let ron_600mv_ohm = ron[40]
let ron_700mv_ohm = ron[50]
let ron_800mv_ohm = ron[60]
let ron_1000mv_ohm = ron[80]
print ron_max_ohm ron_200mv_ohm ron_400mv_ohm ron_600mv_ohm ron_700mv_ohm ron_800mv_ohm ron_1000mv_ohm

* differential resistance between the top plates, worst over a 3-clock track
alterparam gate_run = 0
alterparam track_in_hold = 1
alterparam release = 7n
reset
tran 0.1n 102n
let ron_top = 1m / abs(i(vtopp))
meas tran ron_top_ohm max ron_top from=12n to=101n
.endc
.end
