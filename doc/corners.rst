Corners, crossings and mismatch
===============================

CI runs every bench at the three corners of the specification (tt; ss, 1.08 V, -40 °C with rppd and MIM at
their wcs models; ff, 1.32 V, 85 °C with bcs). Those corners put the slow devices with the high-resistance
passives and the fast devices with the low ones. Here we also run the combinations that the ranges allow but
the three corners do not cover, and the mismatch runs. Every figure below comes from the schematics of the
sampler and the fine array and from the extracted core (Magic, capacitance only), with the kit's models in
ngspice.

Crossings
---------

The crossings are run by ``make crossings``, outside CI, from the configuration ``benches/crossings.toml``:

.. code-block:: sh

   signoff sim benches/crossings.toml sampler_ron sampler_track amp_curve amp_step fine_dac_steps \
       fine_dac_order comparator_decide --corner ss_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 4
   signoff sim benches/crossings.toml selfcal --corner ff_hot_low,ss_cold_bcs -j 2

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - rppd and MIM
     - Covers
   * - ss_cold
     - ss
     - 1.08 V
     - -40 °C
     - wcs
     - slow and cold (the CI corner of the same name)
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 °C
     - bcs
     - fast and hot at low supply
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 °C
     - bcs
     - slow transistors with low-value passives
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 °C
     - wcs
     - fast transistors with high-value passives

.. list-table:: Block figures at the crossings
   :header-rows: 1

   * - Figure (bench)
     - Budget or row
     - ss_cold
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - Sampling gate R_on, worst (``sampler_ron``)
     - ≤ 120 Ω
     - 26.5 Ω
     - 22.6 Ω
     - 28.8 Ω
     - 14.5 Ω
   * - Hold path between the top plates (``sampler_ron``)
     - ≤ 150 Ω
     - 82.7 Ω
     - 72.4 Ω
     - 86.6 Ω
     - 50.1 Ω
   * - Sampler k, core as load (``sampler_track``)
     -
     - 0.835
     - 0.830
     - 0.828
     - 0.837
   * - Sampling error, largest (``sampler_track``)
     - ≤ 0.25 LSB
     - 0.045 LSB
     - 0.038 LSB
     - 0.030 LSB
     - 0.045 LSB
   * - Top plates' least headroom below vdd (``sampler_track``)
     - ≥ 20 mV
     - 41.0 mV
     - 55.3 mV
     - 43.9 mV
     - 290.6 mV
   * - Common-mode step at release (``sampler_track``)
     - ≤ 15 mV
     - 4.5 mV
     - 9.3 mV
     - 4.2 mV
     - 7.4 mV
   * - Top plates open before the sampling gates (``sampler_track``)
     - ≥ 0 ns
     - 1.32 ns
     - 0.79 ns
     - 1.30 ns
     - 0.49 ns
   * - Amplifier gain at zero input (``amp_curve``)
     - 3.1 to 5.5
     - 4.94
     - 3.35
     - 4.26
     - 4.04
   * - Amplifier tail V_DS (``amp_curve``)
     - ≥ 0.15 V
     - 0.239 V
     - 0.362 V
     - 0.242 V
     - 0.369 V
   * - Amplifier lowest output (``amp_curve``)
     - ≥ 0.5 V
     - 0.572 V
     - 0.631 V
     - 0.657 V
     - 0.773 V
   * - Amplifier output common mode (``amp_curve``)
     - ≥ 0.66 V
     - 0.708 V
     - 0.724 V
     - 0.774 V
     - 0.885 V
   * - Amplifier time constant (``amp_step``)
     - ≤ 2.4 ns
     - 2.30 ns
     - 1.97 ns
     - 1.99 ns
     - 2.37 ns
   * - Fine LSB at the amplifier output (``fine_dac_steps``)
     - 5.94 to 6.56 mV
     - 6.219 mV
     - 6.299 mV
     - 6.299 mV
     - 6.219 mV
   * - Fine array load on the amplifier (``fine_dac_steps``)
     - ≤ 0.8 pF
     - 0.793 pF
     - 0.748 pF
     - 0.692 pF
     - **0.883 pF**
   * - Follow switches open after reset (``fine_dac_order``)
     - ≥ 0 ns
     - 0.71 ns
     - 0.47 ns
     - 0.69 ns
     - 0.35 ns
   * - Reference rails close after follow (``fine_dac_order``)
     - ≥ 0 ns
     - 0.16 ns
     - 0.09 ns
     - 0.15 ns
     - 0.07 ns
   * - Comparator decision for 1 mV (``comparator_decide``)
     - ≤ 8 ns
     - 3.45 ns
     - 2.57 ns
     - 3.45 ns
     - 2.15 ns

``selfcal`` at the second and third crossings calibrates the offsets of segments 0, 1, 2, 4, 6 and 7 and the
slopes of segments 0 and 7, and converts the four segment-7 inputs (``signoff sim benches/crossings.toml
selfcal`` on 2026-12-22, revision 445b061):

.. list-table:: Whole converter at the crossings
   :header-rows: 1

   * - Crossing
     - Largest error
     - Trim at a rail
     - Fine top plates' common mode
   * - ff_hot_low
     - 0 LSB
     - none
     - **0.858 to 0.859 V**
   * - ss_cold_bcs
     - 0 LSB
     - none
     - 0.786 to 0.787 V

The sampler's rows above are from ``signoff sim benches/crossings.toml sampler_ron sampler_track`` at the
four crossings on 2026-12-22, on the sampler of revision 445b061 (bootstrapped sampling switches, 128 µm²
coarse unit); the other rows are from the earlier ``make crossings`` run, and their ss_cold figures equal
those of the CI run of 98d0705. Two figures miss a budget at a crossing, and each is listed in ``signoff/pending``:

- At ff_hot_low the fine top plates sit at 0.858 V in the fine phase, above the plan's 0.6 to 0.8 V. The
  amplifier's output common mode is low there (0.72 V), and the dummy capacitors that DR1 sends to vdd lift the
  plates by about 3/8 of the difference. The comparator still decides, and ``selfcal`` converts every input
  to its ideal code.
- The fine array loads the amplifier with 0.883 pF at ff_hot_wcs, because the MIM capacitors are at their high
  model. The amplifier's time constant stays at 2.37 ns, inside its 2.4 ns budget, so only the load budget is
  missed.

The sampler's hold path was rebuilt after the first crossing runs, which showed the top plates above the supply
at ff_hot_low (design review DR11). With the 64 µm² unit the common-mode step at release was 18.9 mV at
ff_hot_low and 15.6 mV at ff_hot_wcs, against the 15 mV of ``top_release_step``; the ff_hot_low case is kept
as the row ``top_release_step_ff_low_supply``, which the 128 µm² unit now meets with 9.3 mV.

Mismatch
--------

Mismatch runs use signoff's fixed seeds, one sample a run, and are rows of ``signoff/hawsegsar.toml``, so CI
runs them. ``core_offsets`` measures one core (the extracted layout) a run: the amplifier's offset and gain
from a DC sweep, and the comparator's offset by a 12-step bisection at 0.6 and 0.8 V of common mode. The
offset trim needed at the segment-0 start is 32·abs(G/4 - 1) plus the amplifier's output offset plus the
comparator's offset over α (0.8 taken, against 0.85 to 0.87 measured), in fine LSB with both offsets of the
worse sign. ``coarse_levels`` converts the sixteen coarse levels of one sampler with the core as load, and
``fine_steps`` the seven main bits of one fine array. Each figure below names its row.

.. list-table:: Mismatch, from the CI run of ``signoff run signoff/hawsegsar.toml``
   :header-rows: 1

   * - Figure (row)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Comparator offset sigma at 0.6 V, 30 samples (``comparator_offset_low_cm``)
     - ≤ 3 mV
     - 2.38 mV
     - 2.38 mV
     - 2.39 mV
   * - Comparator offset sigma at 0.8 V, 30 samples (``comparator_offset_high_cm``)
     - ≤ 3 mV
     - 2.55 mV
     - 2.55 mV
     - 2.52 mV
   * - Amplifier input offset, mean and sigma, 30 samples
     -
     - 0.30, 1.61 mV
     - 0.30, 1.64 mV
     - 0.30, 1.59 mV
   * - Amplifier output offset, mean ± 3 sigma (``amp_output_offset``)
     - ±4 LSB
     - -3.39 to 3.00 LSB
     - **-4.14** to 3.67 LSB
     - -2.83 to 2.49 LSB
   * - Offset trim needed, mean and worst of 30 (``offset_trim_need``)
     - ≤ 24 LSB
     - 2.3, 4.3 LSB
     - 9.0, 11.6 LSB
     - 5.5, 6.7 LSB
   * - Coarse MSB step error, sigma of 30 (``coarse_msb_step``)
     - ≤ 0.22 LSB
     - 0.159 LSB
     -
     -
   * - Largest coarse level error, mean + 3 sigma of 30 (``coarse_level_error``)
     - ≤ 0.7 LSB
     - 0.42 LSB
     -
     -
   * - Largest fine step error, worst of 10 (``fine_step_matching``)
     - ≤ 0.5 LSB
     - 0.045 LSB
     -
     -
   * - Segment-7 conversions with mismatch, two samples (``selfcal_mismatch``)
     - ±1.5 LSB
     -
     - 1 LSB, 1 LSB
     -

The MIM rows run at tt alone. Ten samples of each at all three corners gave nearly the same figures (the MSB
step's sigma was 0.270, 0.272 and 0.269 LSB), because the capacitors' mismatch does not follow the MOS corner.
Those ten samples gave 0.27 LSB of sigma for the MSB step on the 64 µm² unit, and the thirty of the row gave
0.208 LSB, then 0.224 LSB once the sampling switches changed and reordered the draws. The plan's 0.22 LSB is
the expected value for the 64 µm² unit, so the row was decided by chance. The 128 µm² unit gives 0.159 LSB
and a largest level error of 0.42 LSB (CI run of 98d0705).

The amplifier's output offset misses the plan's 4 LSB share at ss_cold, where the gain is highest (4.95).
Its input offset sigma is 1.64 mV for the 28/0.5 µm pair with its rppd loads. The trim range as a whole holds
with 11.6 of the 24 LSB that its row allows. The item stays in ``signoff/pending`` until the pair is resized.

The comparator first missed its 3 mV by far. The 8/0.3 µm pair with a minimum-size latch gave 4.6 to 4.8 mV
at 0.6 V and 6.9 to 9.3 mV at 0.8 V on the schematic (own ngspice runs of the same deck, seeds 1 to 30). The
latch, not the pair, set it, because a short tail pulse let the pair integrate with a gain of about one. The
pair is now 16/0.5 µm, the latch 8/0.5 µm (NMOS) and 4/0.4 µm (PMOS), and the tail 1/0.5 µm, which gives
1.96 to 2.13 mV on the schematic and the figures above on the extracted core. On the extracted core the
decision time for 1 mV at ss_cold rose from 2.69 to 3.45 ns, inside its 8 ns.

INL and DNL over 100 capacitor draws
------------------------------------

``make linearity-draws`` runs ``signoff sim signoff/hawsegsar.toml model_linearity --corner tt,ff_hot
--samples 100`` and reads the run folders with ``scripts/linearity_draws.py``, which also draws the histograms
below. The figures are the model's, each sample's parameters from block runs of the schematic sampler and fine
array and the extracted core with that sample's mismatch; samples 1 to 10 are CI's draws. INL is the largest
magnitude after calibration and DNL the most negative, each resolved to 1/32 LSB. The directed cases force the
amplifier's output offset and the comparator's offset to 3 sigma of one sign, then of the other, on each
sample's draws.

The run of revision 445b061 (128 µm² coarse unit) took 88 minutes with five runs at a time beside other work
(``-j 5``, 2026-12-22), and the run of 74e90cf (64 µm² unit) 56 minutes on the 8-core machine.

.. list-table:: Model, 100 capacitor draws a corner (make linearity-draws)
   :header-rows: 1

   * - Figure
     - tt, 128 µm²
     - ff_hot, 128 µm²
     - tt, 64 µm²
     - ff_hot, 64 µm²
   * - INL: mean, sigma
     - 0.410, 0.073 LSB
     - 0.458, 0.087 LSB
     - 0.458, 0.100 LSB
     - 0.508, 0.110 LSB
   * - INL: worst (sample, transition)
     - +0.659 LSB (76, T[537])
     - +0.739 LSB (49, T[849])
     - +0.748 LSB (70, T[527])
     - +0.855 LSB (29, T[883])
   * - DNL: mean, sigma
     - -0.331, 0.061 LSB
     - -0.377, 0.059 LSB
     - -0.352, 0.073 LSB
     - -0.391, 0.061 LSB
   * - DNL: worst (sample, code)
     - -0.563 LSB (89, code 767)
     - -0.594 LSB (34, code 511)
     - -0.594 LSB (95, code 951)
     - -0.563 LSB (41, code 479)
   * - Samples inside ±1.0 LSB INL and -0.9 LSB DNL (the limits)
     - 100
     - 100
     - 100
     - 100
   * - Samples inside ±0.8 LSB INL and -0.72 LSB DNL (a fifth to spare)
     - 100
     - 100
     - 100
     - 97 (three by their INL)
   * - Where each sample's worst INL falls: inside a segment / segment boundary / coarse level / MSB step
     - 89 / 10 / 1 / 0
     - 81 / 17 / 2 / 0
     - 91 / 8 / 1 / 0
     - 83 / 16 / 1 / 0
   * - Where each sample's worst DNL falls: inside a segment / segment boundary / coarse level / MSB step
     - 54 / 33 / 5 / 8
     - 55 / 38 / 3 / 4
     - 47 / 43 / 4 / 6
     - 58 / 33 / 5 / 4
   * - INL in parts, rms over every transition: coarse level / segment / inside the segment
     - 0.106 / 0.060 / 0.078 LSB
     - 0.109 / 0.069 / 0.092 LSB
     - 0.123 / 0.065 / 0.083 LSB
     - 0.136 / 0.073 / 0.094 LSB
   * - The same parts at each sample's worst INL, mean magnitude
     - 0.163 / 0.083 / 0.166 LSB
     - 0.160 / 0.102 / 0.201 LSB
     - 0.190 / 0.088 / 0.186 LSB
     - 0.207 / 0.105 / 0.201 LSB
   * - Directed cases, worst over the 100 samples: INL, DNL
     - 0.612, -0.516 LSB
     - 0.650, -0.594 LSB
     - 0.751, -0.594 LSB
     - 0.819, -0.750 LSB

A worst figure "inside a segment" falls on a transition that is not a multiple of 8; one at a segment boundary
on a multiple of 8, at a coarse level on a multiple of 64 and at the MSB step on 512 (for DNL, on either edge
of the code). That says where a worst figure falls, not what sets it. The parts say that: each transition's
INL is split into the mean over its coarse code's 64 transitions (coarse level), the mean over its segment's
8 transitions less that (segment), and the rest (inside the segment). The mean INL of any one transition over
the 100 draws stays within 0.13 LSB, so the parts are random, and the worst INL of a draw is their sum at one
transition. On the 64 µm² unit the coarse-level part was the largest in rms, and at the three ff_hot draws
that kept less than a fifth to spare it was 0.41 to 0.48 LSB, about half of each figure. The directed case
at -0.750 LSB is code 509 of sample 46 with both offsets at +3 sigma, which converts as coarse 8 below the
start of its segment 0, where the segment's trims extrapolate, next to the MSB step.

The 128 µm² unit divides the coarse-level part by √2 (0.136 to 0.109 LSB rms at ff_hot), and every draw at
both corners now keeps a fifth of both limits, the directed cases too. The largest remaining part at a
draw's worst INL is the one inside the segment, which comes from the fine phase (the fine array's steps, the
trims and their 1/8 LSB steps) and has not been split further. The design notes give the fix and what it
cost.

.. figure:: figures/linearity_draws.png

   Worst INL magnitude and most negative DNL of each draw, 100 draws at tt and at ff_hot, 128 µm² coarse unit.
   Model, ``make linearity-draws`` of revision 445b061, drawn by ``scripts/linearity_draws.py``.

Long sweep on transistors
-------------------------

``selfcal`` calibrates slope 7 alone and converts inputs in segment 7 only. The long sweep calibrates every
offset and every slope and then converts one input in every segment of coarse codes 2, 8 and 13, so every
segment's trim is used near both ends of the input range and at mid-scale. It runs outside CI by ``make
long-sweep`` from its own configuration, ``benches/long_sweep.toml``, which holds the tt corner and the same
cells as ``signoff/hawsegsar.toml`` (sampler and fine array from their schematics, the core extracted by Magic
for capacitance). The target builds the sequencer for d_cosim and the deck, and then runs:

.. code-block:: sh

   signoff sim benches/long_sweep.toml long_sweep --corner tt --out build/long_sweep

The deck ``benches/long_sweep.sp`` is written by ``benches/long_sweep.py``, which also reads the run
afterwards. The sequencer runs in d_cosim with ``benches/cosim/sweep_tester.sv``, which writes the slope mask
8'hff and then answers the endpoint requests as the ``selfcal`` tester does. Its select has six bits. Values 0
to 8 choose the endpoints D = 512 + 8k, and 9 to 32 choose the 24 inputs of the sweep. The input in segment s
of coarse code c is D = 64c + 9s + 0.5, which walks from 0.5 LSB above the start of segment 0 to 0.5 LSB below
the end of segment 7, and every input sits half an LSB from a code edge. A conversion is judged against the
ideal code floor(D) with the ±1.5 LSB of the ``selfcal`` rows.

The input moves on while the next frame tracks, as in ``selfcal``. Between the coarse groups it jumps by 321
LSB (191.5 to 512.5 and 575.5 to 832.5) and has the three tracking clocks (94 ns) to settle.

The run below is the signoff sim of ``long_sweep`` at tt on the schematics with the extracted core, made on
2026-12-21 with the 64 µm² coarse unit, before the unit was doubled (design notes), and has not been rerun
since. The calibration ended with no trim at a rail (rail flag 0) and gave these codes:

.. list-table:: Calibration codes, long_sweep at tt
   :header-rows: 1

   * - Segment
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Offset code
     - 30
     - 21
     - 12
     - 3
     - -6
     - -14
     - -23
     - -32
   * - Slope code
     - -10
     - -10
     - -10
     - -9
     - -9
     - -9
     - -10
     - -10

All 24 inputs converted to their ideal code, and no conversion missed. Every one resolved at its nominal
coarse code and segment with fine code d = s + 4, so none of them needed the fine array's redundancy.

.. list-table:: Conversions after the full calibration, long_sweep at tt (input D and output code)
   :header-rows: 1

   * - Segment
     - Fine code
     - Coarse 2
     - Coarse 8
     - Coarse 13
     - Error
   * - 0
     - 4
     - 128.5, 128
     - 512.5, 512
     - 832.5, 832
     - 0 LSB
   * - 1
     - 5
     - 137.5, 137
     - 521.5, 521
     - 841.5, 841
     - 0 LSB
   * - 2
     - 6
     - 146.5, 146
     - 530.5, 530
     - 850.5, 850
     - 0 LSB
   * - 3
     - 7
     - 155.5, 155
     - 539.5, 539
     - 859.5, 859
     - 0 LSB
   * - 4
     - 8
     - 164.5, 164
     - 548.5, 548
     - 868.5, 868
     - 0 LSB
   * - 5
     - 9
     - 173.5, 173
     - 557.5, 557
     - 877.5, 877
     - 0 LSB
   * - 6
     - 10
     - 182.5, 182
     - 566.5, 566
     - 886.5, 886
     - 0 LSB
   * - 7
     - 11
     - 191.5, 191
     - 575.5, 575
     - 895.5, 895
     - 0 LSB

The fine top plates sat at 0.788 to 0.789 V at the fine-phase decisions, as in ``selfcal`` at tt. The run
simulates 23 µs (10.4 µs of calibration, then the 24 conversions) and took 60.2 minutes of wall time on one
core, at nice 5.

Transistors and model on the same inputs
----------------------------------------

``make model-agreement`` (bench ``model_agreement`` of ``benches/model_agreement.toml``, outside CI) runs the
full calibration (every offset and slope) on the whole converter with the extracted core, at tt and at
ss_cold, and then converts 16 DC inputs, one in each coarse code c and in its segment c mod 8, at 1.5 LSB into
the segment for c < 8 and 6.5 LSB for c ≥ 8 (``tests/cases/agreement_inputs.json``). Every input lies half an
LSB from a code edge. After the transistor run the same command bench runs the block runs of the same corner
on the same netlists, and the model calibrates itself and converts the same 16 levels, with its noise off
because the transistor transient has none. The run below was made on 2026-12-22 on the sources of
revision 445b061 (the 128 µm² coarse unit), and took 28 and 29 minutes of wall time at tt and ss_cold, the
model's part 2 minutes of each.

.. list-table:: Transistors (extracted core) and model, 16 DC inputs after each one's own full calibration
   :header-rows: 1

   * - Input (LSB)
     - Ideal code
     - tt: transistors, model
     - ss_cold: transistors, model
   * - 1.5
     - 1
     - 1, 1
     - 1, 1
   * - 73.5
     - 73
     - 73, 73
     - 73, 73
   * - 145.5
     - 145
     - 145, 145
     - 145, 145
   * - 217.5
     - 217
     - 217, 217
     - 217, 217
   * - 289.5
     - 289
     - 289, 289
     - 289, 289
   * - 361.5
     - 361
     - 361, 361
     - 361, 361
   * - 433.5
     - 433
     - 433, 433
     - 433, 433
   * - 505.5
     - 505
     - 505, 505
     - 505, 505
   * - 518.5
     - 518
     - 518, 518
     - 518, 518
   * - 590.5
     - 590
     - 590, 590
     - 590, 590
   * - 662.5
     - 662
     - 662, 662
     - 662, 662
   * - 734.5
     - 734
     - 734, 734
     - 734, 734
   * - 806.5
     - 806
     - 806, 806
     - 806, 806
   * - 878.5
     - 878
     - 878, 878
     - 878, 878
   * - 950.5
     - 950
     - 950, 950
     - 950, 950
   * - 1022.5
     - 1022
     - 1022, 1022
     - 1022, 1022

Every code is the ideal one at both corners, on transistors and on the model, so no input differs by more
than 1 LSB and none shows a model fault. The two calibrations agree within two codes (1/4 LSB) on every trim
(codes in steps of 1/8 LSB, each offset from its mid-range code):

.. list-table:: Offset and slope codes of each segment, transistors and model
   :header-rows: 1

   * - Segment
     - tt offset: transistors, model
     - tt slope
     - ss_cold offset
     - ss_cold slope
   * - 0
     - 31, 32
     - -10, -10
     - -8, -10
     - 0, 0
   * - 1
     - 21, 22
     - -9, -9
     - -8, -10
     - 1, 1
   * - 2
     - 12, 13
     - -9, -9
     - -8, -9
     - 2, 2
   * - 3
     - 3, 4
     - -9, -9
     - -6, -7
     - 2, 2
   * - 4
     - -6, -5
     - -9, -9
     - -6, -5
     - 2, 2
   * - 5
     - -14, -14
     - -9, -10
     - -4, -3
     - 2, 1
   * - 6
     - -24, -23
     - -9, -10
     - -3, -2
     - 1, 1
   * - 7
     - -33, -33
     - -10, -10
     - -2, -1
     - 0, 1

Near-Nyquist tone on transistors against the model
--------------------------------------------------

``make near-nyquist`` (bench ``near_nyquist`` of ``benches/near_nyquist.toml``, outside CI) runs the block
runs and the model's calibration at tt, loads those trim codes into the transistor converter with the
extracted core, and converts a -1 dBFS tone at 15/32 of the sample rate (937.5 kHz at 2 MS/s). The 16
conversions after an opening one land on every multiple of 11.25 degrees of the tone, so they include the zero
crossings, where the input slews at 4.2 V/µs. The deck reads each sampling instant where track falls, and the
model converts the same input values and slopes with the same trims and its noise off. The run below was made
on 2026-12-21 with the 64 µm² coarse unit and took 27 minutes of wall time on a loaded machine. It has not
been rerun on the 128 µm² unit.

.. list-table::
   :header-rows: 1

   * - Conversions
     - Input slope
     - Model against transistors
     - Transistors against the ideal code
   * - 16 after the opening one
     - -4.12 to +4.20 V/µs
     - 0 LSB in 14, 1 LSB in 2 (at -590 mV and -277 mV)
     - 0 LSB in 15, -1 LSB in 1
   * - The opening conversion, the first frame after reset
     - +0.79 V/µs
     - 2 LSB (model 64, transistors 62)
     - -1 LSB (ideal 63)

The moving input of design review R1 therefore costs no more than 1 LSB against the model at any phase of a
near-Nyquist tone. The opening frame runs with the sampler's bootstrap capacitor still charging after reset,
which the model does not carry. That frame is the only one of the 17 where the transistors are more than
1 LSB from the model.

Convergence of the whole-converter transient
--------------------------------------------

Before choosing the tolerances of the whole-converter decks we ran ``selfcal`` (the partial calibration of
segments 4, 6 and 7 and the four segment-7 conversions, 5.1 µs) with four option sets at tt and ss_cold and
compared each with a run at reltol=1e-4. The runs are ngspice on the deck that ``signoff sim`` writes, four at
a time on the 8-core machine, made on 2026-12-21. A comparator input is the fine top plates' difference 0.2 ns
before each of the 110 decisions, interpolated, and the common mode is that of the fine-phase decisions.

.. list-table:: selfcal at tt against reltol=1e-4
   :header-rows: 1

   * - Options (beside method=gear)
     - Accepted / rejected points
     - Seconds
     - Codes
     - Largest common-mode difference
     - Largest comparator-input difference
   * - reltol=1e-4 (reference)
     - 51069 / 15576
     - 954
     - 376, 377, 382, 383
     -
     -
   * - reltol=1e-3, the header's
     - 25968 / 7669
     - 481
     - the same
     - 0.07 mV
     - 0.02 mV
   * - reltol=1e-3, abstol=1e-10, vntol=1e-5, chgtol=1e-13
     - 15889 / 3265
     - 310
     - the same
     - 0.37 mV
     - 0.08 mV
   * - the same with method=trap
     - 12951 / 1729
     - 257
     - the same
     - 0.22 mV
     - 0.17 mV

At ss_cold the reference took 1305 s (53517 accepted points). The looser tolerances with gear gave 350 s,
0.22 mV and 0.07 mV, and with trap 304 s, 0.12 mV and 0.80 mV. Every code matched. The gear set then failed a
mismatch sample at ff_hot with "Timestep too small" at 4.0 µs, and without chgtol it ran no faster than the
header's settings, so the whole-converter decks keep the header's reltol=1e-3 with gear.

In the reference run at tt, loading the device equations took 820 of the 952 s and factoring the 2112-equation
matrix 76 s. With the header's settings the run took 110024 Newton iterations over 33637 time points, 4.2 an
accepted point. The points gather at the clock edges: a 1 µs window at tt had about 56 points in the first
sixteenth of each clock, where the sequencer's controls switch, and 60 in the sixteenth after the rising edge,
where the comparator regenerates, against one a nanosecond in between.

Two block runs were tried at larger maximum steps on 2026-12-21, on the decks that ``signoff sim`` writes (no
mismatch), for CI's sake. ``benches/model/sampler_conversion.sp`` at tt took 66 s at its 1 ns step, 60 s at
2 ns, and 91 to 107 s with trtol=1 at 1, 2 or 4 ns (122 s at 0.25 ns): the points gather at the edges, and a
larger step costs more Newton iterations a point, so the step stays. ``sampler_track`` takes its default step of
0.1 ns: at 0.5 ns it ran in 29 s where it took 84 s at tt, but its least headroom at ss_cold read 41.9 mV where
0.1 ns reads 38.0 mV, since the larger step misses part of each spike, so it keeps 0.1 ns.

The model's sampler at the fine sample
--------------------------------------

The model takes its sampler from ``benches/model/sampler_conversion.sp``, which converts every coarse code
through its own trial path (MSB trial 8, then the binary search to the code, all decisions right) at two
inputs 25 mV either side of the code's centred level and reads the coarse top plates at the fine sample, the
end of clock 7. k comes from the two inputs of code 8, and each input's error is referred to the input. A
third input at the centre of codes 0, 4, 8, 11 and 15 lay within 0.003 LSB of the line through the outer two
at tt, so two inputs a code are enough. Clock periods of 31.25 ns and 20.83 ns moved no error by more than
0.007 LSB. The figures below are from the CI run of this revision, on the schematic sampler with the extracted
core as load, with no mismatch.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
   * - k near zero residue (``segment7``'s block run)
     - 0.8318
     - 0.8334
     - 0.8272
   * - Largest sampling error at the fine sample, of 32 points (``segment7``'s block run)
     - 0.040 LSB
     - 0.037 LSB
     - 0.047 LSB
   * - Whole converter against the model's sampler, largest of six conversions (``sampler_check``, row
       ``sampler_conversion_error``)
     - 0.029 LSB
     - 0.022 LSB
     - 0.021 LSB

``sampler_check`` converts both inputs of codes 0, 8 and 15 on the whole converter with the sequencer in
d_cosim and reads the coarse top plates as follow falls, against k (dac(c) + 0.05 - v + e(c, v)) of the block
run. Every conversion resolved the code of its block-run frame. The difference grows towards both ends of the
range with opposite signs (+0.028 LSB at -725 mV, -0.029 LSB at +775 mV at tt), which is the gain error of the
block run's 2 ns maximum step. With mismatch the largest sampling error of a sample was 0.22 LSB (tt and
ff_hot, ten samples each), set by the coarse capacitors. The check has since grown to fifteen inputs (design
review DR20), and it now runs in ``segment7``'s converter run, after that bench's four inputs, so that the
block runs and the converter's start-up serve both (see "CI cost").

The sampler's track and hold
----------------------------

``benches/model/sampler_tone.sp`` tracks a -1 dBFS, 952 kHz differential tone with the core as load and holds
it in 4-clock frames (track for three clocks, then one clock at the nearest coarse code with the centre
half-unit). The record is 42 samples holding 5 cycles, so HD2 falls in bin 10 and HD3 in bin 15. The held value
is dac(c) + 0.05 - top / k, and its error against the tone at the instant where track falls is fitted as
s0 + s1 v + s2 v² + s3 v³ + (t0 + t1 v + t2 v²) dv/dt. The model takes the track delay t0 + t1 v + t2 v² and
applies it to the input's slope. The figures are from the CI run (``model_tone``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - HD2 of the held record (row ``sampler_hd2``, at most -72 dBc)
     - -126.1 dBc
     - -114.6 dBc
     - -125.7 dBc
   * - HD3 (row ``sampler_hd3``, at most -72 dBc)
     - -82.9 dBc
     - **-70.2 dBc**
     - -86.9 dBc
   * - SFDR (row ``sampler_sfdr``, at least 72 dBc)
     - 82.9 dBc
     - **70.2 dBc**
     - 86.9 dBc
   * - Track delay t0 / t1 / t2
     - 99.3 ps, -0.01 ps/V, 91.4 ps/V²
     - 123.8 ps, 0.54 ps/V, 404 ps/V²
     - 66.4 ps, -0.03 ps/V, 48.1 ps/V²
   * - Residual of the fit, rms
     - 0.015 mV
     - 0.123 mV
     - 0.016 mV

At ss_cold the delay grows with the input up to about 0.4 V and then levels off, so the quadratic leaves HD5 at
about -74.5 dBc unfitted (a term in abs(v)·dv/dt would take it). HD3 at ss_cold misses the plan's -72 dBc, and
the model's SFDR there follows it (70.5 dB against the stretch row's 66 dB).

CI cost
-------

``.ci/run`` on a clean clone with ``shared/`` beside it, CI=true and HOME empty, on the 8-core machine
(2026-12-22), timed by ``/usr/bin/time``:

- revision 5feffb9: exit 0, 1871 s of wall time and 13542 s of CPU (226 minutes). The spec stage took 1807 s
  and the planted faults 40 s after it.
- revision 6edc5a4, which only puts the two selfcal rows of ``signoff/hawsegsar.toml`` first among its own
  rows: exit 0, 1981 s and 15363 s (256 minutes); spec stage 1915 s, faults 46 s.
- revision 74e90cf, which adds the tests of ``scripts/linearity_draws.py`` and runs ``model_linearity``'s
  directed cases at tt too: exit 0, 1755 s and 13580 s (226 minutes); spec stage 1694 s, faults 42 s.
- revision 4656355 (documents and a comment beyond 74e90cf), run beside ``make selfcal`` on a second clean
  clone, whose three ngspice runs shared the cores for its first 19 minutes: exit 0, 2577 s and 17260 s
  (288 minutes), every row's figure the same as in the 74e90cf run.
- revision 98d0705, the first with the 128 µm² coarse unit: exit 0, 1826 s and 14120 s (235 minutes); spec
  stage 1763 s, faults 37 s. The spec stage's runs summed 233.5 minutes (``scripts/ci_cost.py``):
  ``model_linearity`` 66.5, ``selfcal`` 59.3, ``segment7`` 50.9, ``model_tone`` 14.0, ``core_offsets`` 12.8,
  ``coarse_levels`` 11.6, ``sampler_track`` 6.3 and the rest 12.1. The larger array moved no bench's
  minutes by more than the machine's own spread.

Every figure that a row reads is the same in the first four runs. Both configurations run at once, so the core's
(``SIGNOFF PASS``) hides inside the converter's spec stage. signoff starts the runs in the order of the rows,
the locked rows first. In the first run the three selfcal runs of the project's own rows started 1320 s in and
ran alone for the last 190 s; in the second they started at 1180 s, among the short runs, and the stage still
ended 108 s later; in the third they started at 1059 s and the stage ended at 1694 s. The machine's own speed
moves more than the order does: the sampler's block run (``benches/model/sampler_conversion.sp`` at tt, alone)
took 66 s at 23:30 and 90 s at 01:50 the same night, and 75 to 83 s each with four or eight copies at once.

The minutes below are the spans of each run folder's file times in the 5feffb9 run (``scripts/ci_cost.py``),
summed over a bench's corners and samples. Each run is one single-threaded process and eight ran at a time, so
a span is close to that run's CPU time; the flow uses two threads, so its span is less than its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
     - Before (475f974)
   * - ``model_linearity``
     - 30
     - 65.1
     - 83.0
   * - ``selfcal``
     - 6
     - 54.5
     - 58.6
   * - ``segment7``, with the sampler check's fifteen inputs
     - 3
     - 50.9
     - 23.0, and 37.1 for ``sampler_check``
   * - ``model_tone``
     - 3
     - 13.2
     - 14.7
   * - ``core_offsets``
     - 90
     - 11.3
     - 10.2
   * - ``coarse_levels``
     - 30
     - 9.7
     - 14.2
   * - ``sampler_track``
     - 4
     - 7.0
     - 8.5
   * - ``power``
     - 1
     - 3.2
     - 3.0
   * - ``flow``
     - 1
     - 3.1
     - 2.9
   * - ``fine_dac_order``, ``fine_dac_steps``, ``fine_steps``, ``comparator_decide``, ``sampler_ron``,
       ``amp_curve``, ``amp_step`` and ``sequencer``
     - 29
     - 5.1
     - 7.5
   * - Every bench of the spec stage
     -
     - 223.6
     - 268.6

What changed, against the run of 475f974 (2603 s, 277 minutes, spec stage 2040 s, faults 553 s):

- The model's bench runs in Verilator, compiled once by ``make model``, where each run folder compiled it in
  Icarus: a calibration and 14279 levels take 0.23 s where they took 13.9 s, with the same codes (design
  notes). ``model_linearity`` at ss_cold with no mismatch, directed cases and all, took 103 s where it took 147 s
  (``signoff sim``, alone).
- ``segment7`` converts the sampler check's fifteen inputs after its own four in one converter run, with the
  sampler's block run that its model already takes, where ``sampler_check`` ran that block run again, started
  its own converter and converted its own warm-up: 14.7 minutes became 12.5 at tt, alone.
- The planted fault ``fine_bit3_undersized`` is caught by ``fine_step_matching`` (ten ``fine_steps`` runs at
  tt, bit3's step error -3.8 LSB against 0.5) where ``sndr_model`` ran ``model_tone`` at three corners, two at
  a time: the faults took 40 s where they took 553 s. ``tests/test_model_fine_array.py`` shows on the model
  that a fine step in the parameter file reaches the codes (bit3 at bit2's weight loses 23 of 62 codes of one
  coarse code), and the parameter file takes its fine steps from the fine array's block run.
- Tried and not kept: larger maximum steps for the sampler's block run and for ``sampler_track`` (the
  convergence section above).

Where the rest goes: in the 5feffb9 run the locked rows' runs alone took 167 minutes (selfcal at three
corners 31, ``segment7`` 51 with the sampler check, ``model_linearity`` 65, ``model_tone`` 13, ``power``,
``flow`` and ``sequencer`` 6), and the rows of the design review (selfcal at ff, 1.08 V and with mismatch, the
sampler check, the mismatch rows and the block rows) the other 57. Two thirds of each ``model_linearity``
sample is the sampler's block run (98 s of 148 s at ss_cold in the 5feffb9 run), which converts every coarse
code at two inputs, one frame each, as the model needs (design review DR13). Each whole-converter conversion
takes about 40 s in CI. Splitting the sampler's error into a part that MIM mismatch sets, from a short static
run of each sample, and a part that it does not, from the corner's run without mismatch, would save most of
that block run, but only if the samples shared the corner's run: signoff runs each sample as a command of its
own in its own folder, and a sample that ran the corner's run itself would pay for it again. Fewer parasitic
nodes would not pay either: factoring the matrix is 5 % of the sampler's block run and 8 % of a whole-converter
run, and loading the transistors' equations the rest. So the 200 minutes that CI aims at would need the design
review's own rows cut by two thirds, or faster transistor runs, which the step studies did not find; the wall
time sits at the 30 minutes and moves with the machine. Both stay listed in ``signoff/pending``.

Figures that moved with the 128 µm² coarse unit
-----------------------------------------------

The CI run of 98d0705 against that of 74e90cf (the 64 µm² unit), at tt / ss_cold / ff_hot. Every row is met
but the pending ``amp_output_offset``, whose figure did not move. Rows not named here moved by about 1 % or
less.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - 64 µm² (74e90cf)
     - 128 µm² (98d0705)
   * - INL, worst of 10 samples (``inl_model``)
     - 0.73 / 0.66 / 0.69 LSB
     - 0.58 / 0.61 / 0.68 LSB
   * - DNL, worst of 10 samples (``dnl_model``)
     - -0.50 / -0.38 / -0.47 LSB
     - -0.50 / -0.41 / -0.53 LSB
   * - Offset, worst of 10 samples (``offset_model``)
     - -0.25 / -0.21 / -0.23 LSB
     - -0.17 / -0.15 / -0.18 LSB
   * - MSB step sigma (``coarse_msb_step``), largest level error (``coarse_level_error``)
     - 0.224, 0.57 LSB
     - 0.159, 0.42 LSB
   * - Sampling error (``sampling_error``)
     - 0.095 / 0.147 / 0.062 LSB
     - 0.022 / 0.045 / 0.032 LSB
   * - Common-mode step at release (``top_release_step``), at ff, 1.08 V, 85 C
     - 13.6 / 12.5 / 13.3 mV, 18.9 mV
     - 6.5 / 4.5 / 6.4 mV, 9.3 mV
   * - Least headroom below vdd (``top_plate_headroom``)
     - 168 / 38.0 / 291 mV
     - 170 / 41.0 / 291 mV
   * - Sampler check against the model, and against a model without the sampling error
       (``sampler_conversion_error``)
     - 0.015 / 0.022 / 0.018, and 0.041 / 0.057 / 0.035 LSB
     - 0.012 / 0.012 / 0.015, and 0.005 / 0.014 / 0.007 LSB
   * - Held samples' HD2 and HD3 (``sampler_hd2``, ``sampler_hd3``)
     - -128.2 / -113.8 / -129.9 and -107.7 / -102.2 / -109.5 dBc
     - -124.7 / -104.1 / -133.6 and -110.0 / -104.5 / -114.3 dBc
   * - Sampler track delay at zero input (t0, ``model_tone``'s block run)
     - 209 / 310 / 166 ps
     - 36 / 83 / 18 ps
   * - SNDR and SFDR at 2 MS/s (``sndr_model``, ``sfdr_model``)
     - 59.16 / 59.66 / 58.79 dB, 82.4 / 79.5 / 78.2 dB
     - 59.19 / 59.70 / 59.04 dB, 82.0 / 82.7 / 78.9 dB
   * - Analog power at tt (``analog_power_typical``)
     - 0.357 mW
     - 0.363 mW
   * - Sampling switch R_on (``sampling_gate_ohm``)
     - 17.2 / 25.5 / 15.0 Ω
     - 17.6 / 26.5 / 15.2 Ω
   * - At ff, 1.08 V, 85 C: headroom, sampling error
     - 59.0 mV, 0.067 LSB
     - 55.3 mV, 0.038 LSB
   * - SNDR at 3 MS/s (``sndr_3msps_model``), held samples' SFDR (``sampler_sfdr``)
     - 59.16 / 58.07 / 58.78 dB, 101.4 / 97.9 / 103.8 dBc
     - 59.06 / 57.89 / 58.95 dB, 108.4 / 104.1 / 111.6 dBc
   * - Segment-7 conversions with the model's codes (``segment7_model_codes``), selfcal at ff, 1.08 V
     - 1 / 0 / 0 LSB, 1 LSB
     - 0 / 0 / 0 LSB, 0 LSB

The sampling error that the model adds at the fine sample fell below what the sampler check resolves, so a
model without it no longer fails that row (design review C2). The track delay fell by a factor of five to
six. The release step, the reference switches' and the phase buffers' widths all changed with the unit, and
the cause of the shorter delay has not been traced.

Figures that moved with the merged sampler check
------------------------------------------------

In the CI runs of 5feffb9 and 6edc5a4 every figure is that of 475f974 but the sampler check's, whose inputs
now follow ``segment7``'s four in the same converter run, with the model's trims loaded: against the model
0.015 / 0.022 / 0.018 LSB at tt / ss_cold / ff_hot (0.013 / 0.022 / 0.018 before), and against a model
without the sampling error 0.041 / 0.057 / 0.035 LSB (0.041 / 0.060 / 0.035), so the row still rejects that
model at every corner. The converter has converted five inputs before the check's first, where it had
converted one. ``tests/cases/sampler_check.json`` holds these runs (``signoff sim`` of ``segment7`` at the
three corners, 2026-12-22).

Figures that moved with the bootstrapped sampling switches
----------------------------------------------------------

The sampling switches are bootstrapped NMOS, the fine array's block run clocks the comparator, selfcal
calibrates eight segments' trims, the sampler run steps 1 ns and the worst INL and DNL are resolved to 1/32 LSB.
Before is the CI run of revision 8e3c758, after is that of 475f974, each at tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Why it moved
   * - INL, worst of 10 samples (LSB)
     - 0.71 / 0.61 / 0.75
     - 0.73 / 0.66 / 0.69
     - new sampler draws (the sampler's netlist changed), alpha and the fine-phase offset from the clocked block run, 1/32 LSB resolution
   * - DNL, most negative of 10 samples (LSB)
     - -0.50 / -0.38 / -0.69
     - -0.50 / -0.38 / -0.47
     - the same
   * - Offset, worst of 10 samples (LSB)
     - -0.31 / -0.25 / -0.31
     - -0.25 / -0.21 / -0.23
     - the same
   * - SNDR at 2 MS/s (dB)
     - 59.04 / 59.32 / 58.74
     - 59.16 / 59.66 / 58.79
     - the sampler's distortion is gone
   * - SFDR at 2 MS/s (dB)
     - 81.5 / 70.5 / 77.1
     - 82.4 / 79.5 / 78.2
     - the same
   * - Sampler HD3 (dBc)
     - -82.9 / -70.2 / -86.9
     - -107.7 / -102.2 / -109.5
     - bootstrapped sampling switches
   * - Sampling switch R_on, worst (Ω)
     - 36 / 105 / 23
     - 17 / 25 / 15
     - the same
   * - Sampling error in ``sampler_track`` (LSB)
     - 0.075 / 0.114 / 0.063
     - 0.095 / 0.147 / 0.062
     - the same; the cause is not known yet
   * - ``sampler_check`` (LSB)
     - 0.029 / 0.022 / 0.021 (limit 0.1)
     - 0.013 / 0.022 / 0.018 (limit 0.03)
     - more inputs, read 0.2 ns before the fine sample, 1 ns sampler run, new sampler
   * - Fine-phase common mode of the fine array's block run (V)
     - 0.72-0.74 / 0.80-0.82 / 0.65-0.67
     - 0.790-0.791 / 0.838-0.839 / 0.736-0.737
     - the block run clocks the comparator; the converter gives 0.789 / 0.837 / 0.735
   * - Coarse MSB step, sigma of 30 samples (LSB)
     - 0.208
     - 0.224
     - the sampler's netlist changed, so its capacitors draw other numbers
   * - Analog power (mW)
     - 0.361
     - 0.357
     - smaller sampling-switch drivers
