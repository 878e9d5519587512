core_offsets: residue amplifier and comparator offsets of one core, and the offset trim they need

* supply and bias
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 1
ibias vdd ibias_source 25u
rbias ibias_source ibias 1k

* amplifier input around vcmt
vcm cm 0 {0.7 + 0}
vamp amp_diff 0 0
eampp amp_inp_source cm amp_diff 0 0.5
eampn amp_inn_source cm amp_diff 0 -0.5
rampp amp_inp_source amp_inp 100
rampn amp_inn_source amp_inn 100
cloadp amp_outp 0 0.8p
cloadn amp_outn 0 0.8p

* comparator input: fine top plates, about 0.65 pF a side
vcomp comp_diff 0 0
vcomp_cm comp_cm 0 {0.6 + 0}
bcompp comp_p_source 0 v = v(comp_cm) + v(comp_diff) / 2
bcompn comp_n_source 0 v = v(comp_cm) - v(comp_diff) / 2
rcompp comp_p_source comp_inp 2k
rcompn comp_n_source comp_inn 2k
ccompp comp_inp 0 650f
ccompn comp_inn 0 650f

* clock, low at the operating point so that the comparator starts in reset
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 15n 31.25n)
rclk clk_source clk 100

xdut amp_inp amp_inn amp_outp amp_outn ibias comp_inp comp_inn clk decision decision_b vdd 0 core
cdecision decision 0 10f
cdecision_b decision_b 0 10f

.control
* Fine array gain seen by the comparator (alpha). fine_steps gives 0.85 to 0.87 over the corners
* with 75 fF of comparator input; 0.8 is used so that the comparator's share of the trim is not
* underestimated.
let alpha = 0.8
let fine_lsb = 6.25m

* Amplifier transfer around zero. The secant gain runs from the zero-output input to 50 mV
* above it, the side of the segment-0 start.
save v(amp_outp) v(amp_outn)
dc vamp -0.07 0.07 0.25m
let out = v(amp_outp) - v(amp_outn)
let slope = deriv(out)
meas dc amp_zero when out=0 cross=1
meas dc out_at_zero find out at=0
let zero_plus = amp_zero + 0.05
meas dc gain_zero find slope at=$&amp_zero
meas dc out_plus find out at=$&zero_plus
let gain_secant = out_plus / 0.05
let amp_offset_mv = 1e3 * amp_zero
let amp_out_offset_mv = 1e3 * out_at_zero
let amp_out_offset_lsb = out_at_zero / fine_lsb
set amp_offset_carry = "$&amp_offset_mv"
set amp_out_carry = "$&out_at_zero"
set gain_zero_carry = "$&gain_zero"
set gain_secant_carry = "$&gain_secant"
echo "amp_offset_mv = $&amp_offset_mv"
echo "amp_out_offset_mv = $&amp_out_offset_mv"
echo "amp_out_offset_lsb = $&amp_out_offset_lsb"
echo "amp_gain = $&gain_zero"
echo "amp_gain_secant = $&gain_secant"
destroy all

* Comparator threshold of inp - inn by bisection, one transient of one decision a trial.
* The decision is read 14 ns after the rising clock edge. Every result is kept
* in a variable, because each transient's vectors are destroyed after it is read.
option noinit
save v(decision) v(decision_b)
set comparator_carry = 0
foreach cm 0.6 0.8
  alter vcomp_cm dc = $cm
  alter vcomp dc = 25m
  tran 0.1n 16n 0 50p
  let decision_difference = v(decision) - v(decision_b)
  meas tran decision_top find decision_difference at=16n
  set top_is_high = 0
  if decision_top > 0
    set top_is_high = 1
  end
  destroy all
  alter vcomp dc = -25m
  tran 0.1n 16n 0 50p
  let decision_difference = v(decision) - v(decision_b)
  meas tran decision_bottom find decision_difference at=16n
  set bottom_is_high = 0
  if decision_bottom > 0
    set bottom_is_high = 1
  end
  destroy all
  if $top_is_high = $bottom_is_high
    echo "comparator: the same decision at +25 mV and -25 mV at common mode $cm V, no offset found"
    set comparator_carry = 1
  else
    set low = -25m
    set high = 25m
    repeat 12
      let middle = ($low + $high) / 2
      set middle = "$&middle"
      alter vcomp dc = $middle
      tran 0.1n 16n 0 50p
      let decision_difference = v(decision) - v(decision_b)
      meas tran decision_middle find decision_difference at=16n
      set middle_is_high = 0
      if decision_middle > 0
        set middle_is_high = 1
      end
      if $middle_is_high = $top_is_high
        set high = $middle
      else
        set low = $middle
      end
      destroy all
    end
    let threshold_mv = 1e3 * ($low + $high) / 2
    if $cm = 0.6
      set threshold_low_carry = "$&threshold_mv"
      echo "comparator_offset_low_mv = $&threshold_mv"
    else
      set threshold_high_carry = "$&threshold_mv"
      echo "comparator_offset_high_mv = $&threshold_mv"
    end
    if $top_is_high = 1
      echo "comparator: decision high for inp above inn at common mode $cm V"
    else
      echo "comparator: decision high for inp below inn at common mode $cm V"
    end
  end
end

* trim need at the start of segment 0, fine LSB, worst sign of both offsets
if $comparator_carry = 0
  let gain_zero = $gain_zero_carry
  let gain_secant = $gain_secant_carry
  let segment_zero = abs(gain_zero / 4 - 1)
  let segment_secant = abs(gain_secant / 4 - 1)
  let segment_term = 16 * (segment_zero + segment_secant + abs(segment_zero - segment_secant))
  let amp_term = abs($amp_out_carry) / fine_lsb
  let threshold_low = abs($threshold_low_carry)
  let threshold_high = abs($threshold_high_carry)
  let comparator_worst = 0.5e-3 * (threshold_low + threshold_high + abs(threshold_low - threshold_high))
  let comparator_term = comparator_worst / (alpha * fine_lsb)
  let trim_need_lsb = segment_term + amp_term + comparator_term
  echo "trim_segment_lsb = $&segment_term"
  echo "trim_amp_lsb = $&amp_term"
  echo "trim_comparator_lsb = $&comparator_term"
  echo "trim_need_lsb = $&trim_need_lsb"
end
.endc
.end
