amp_settling: residue amplifier into the fine array, a small step and a far-to-near trial of each sign

.param period=31.25n edge=100p
.param small_step=10m far=300m near=3m hold=80n released=0
.csparam period={period}
.csparam hold={hold}
.csparam released={released}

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

* amplifier input around vcmt, each step on a clock's falling edge
* The small step starts at 20 ns. Each far trial lasts one clock and the near trial of the other sign follows,
* as when the MSB trial of an input next to a coarse transition is followed by that transition's trial.
vdiff input_diff 0 pwl(0 0 20n 0 {20n+edge} {small_step}
+ {20n+hold} {small_step} {20n+hold+edge} {far}
+ {20n+hold+period} {far} {20n+hold+period+edge} {-near}
+ {20n+2*hold+period} {-near} {20n+2*hold+period+edge} {-far}
+ {20n+2*hold+2*period} {-far} {20n+2*hold+2*period+edge} {near})
binp inp_source 0 v = 0.7 + v(input_diff)/2
binn inn_source 0 v = 0.7 - v(input_diff)/2
rinp inp_source inp 100
rinn inn_source inn 100

* core with its comparator idle, clock low and inputs at a fine-phase common mode
vidle idle 0 {0.7 + 0}
xcore inp inn outp outn ibias idle idle 0 idle_decision idle_decision_b vdd 0 core

* Fine array with follow on and the clock-7 code (d 4, offset 256, slope 64). Its top plates stay reset as in
* the transfer clock, or with released=1 they are let go at 10 ns and float as in the coarse decisions.
vreset_top reset_top_source 0 pwl(0 {vdd} 10n {vdd} {10n+edge} {vdd*(1 - released)})
rreset_top reset_top_source reset_top 100
.subckt level out params: high=0
vlevel source 0 {high}
rlevel source out 100
.ends
xfollow follow level high={vdd}
xbit2 bit2 level high={vdd}
xoffset8 offset8 level high={vdd}
xslope6 slope6 level high={vdd}
xlow low level high=0
xfine outp outn vrefp vrefn vcmt follow reset_top low low low low bit2 low low
+ offset8 low low low low low low low low
+ slope6 low low low low low low topp topn vdd 0 fine_dac
xwire_ampp outp 0 cparasitic c=15f
xwire_ampn outn 0 cparasitic c=15f
xwire_finep topp 0 cparasitic c=10f
xwire_finen topn 0 cparasitic c=10f
ccomparator_p topp 0 75f
ccomparator_n topn 0 75f

.control
save v(outp) v(outn) v(topp) v(topn)
let stop = 20n + 3*hold + 2*period
tran 20p $&stop 0 0.5n

* The comparator reads the top plates once they are released, and the stored sample follows the output.
* Swings are taken at the output in either case.
let output_difference = v(outp) - v(outn)
if released > 0.5
  let reading = v(topp) - v(topn)
else
  let reading = v(outp) - v(outn)
end

* Each step is read from its clock's falling edge: at the decision (half a period), at the end of the clock
* (the fine sample's instant in clock 7) and settled, just before the next step.
let t_small = 20n
let t_near_negative = 20n + hold + period
let t_near_positive = 20n + 2*hold + 2*period
let t_decide = period/2
let t_clock = period
let t_settled = hold - 0.2n
foreach name small near_negative near_positive
  let t_start = t_$name
  let t_at = t_start + t_decide
  let t_end = t_start + t_clock
  let t_final = t_start + t_settled
  meas tran {$name}_before find reading at=$&t_start
  meas tran {$name}_decision find reading at=$&t_at
  meas tran {$name}_clock find reading at=$&t_end
  meas tran {$name}_settled find reading at=$&t_final
  meas tran {$name}_output_before find output_difference at=$&t_start
  meas tran {$name}_output_settled find output_difference at=$&t_final
end

.endc
.end
