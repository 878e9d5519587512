hawsegsar datasheet
===================

hawsegsar is a 10-bit, 2 MS/s differential subranging SAR ADC in IHP SG13G2. It samples a 1.6 Vpp
differential input on a 4-bit coarse capacitive DAC, amplifies the residue with an open-loop differential pair
of gain near 4, and resolves the amplifier output with a 7-bit fine capacitive DAC that has one redundant bit.
The amplifier's nonlinearity is corrected by piecewise-linear segment calibration: 8 segments, each with an
offset code and a slope code, found by the sequencer's own binary search against precise endpoint inputs.

A conversion takes 16 clocks. The input is tracked for three clocks through NMOS switches onto the coarse
array's bottom plates. Each side's switches share one bootstrapped gate that rides about 0.9 vdd above the
input, so their on-resistance stays between 15 and 26 Ω over the input range at every corner. The bootstrap
capacitors charge in hold, so the first frame after reset is not valid, a calibration frame included. After
reset, one conversion must be made and its code discarded before the converter calibrates. After the track, the
four coarse decisions are made through the amplifier, with the fine array holding the amplifier's zero-input output so that the
amplifier's own offset cancels. In the transfer clock the centre half-unit switches in, the amplifier
settles, and the fine array samples its output (the fine sample). The first three fine decisions choose a
segment at each segment's calibrated start level, and the last four resolve the code within it with that
segment's offset and slope applied. One StrongARM comparator makes every decision.

Three kinds of figure appear here, and each names its source. Transistor figures come from ngspice with the
kit's models, with the sampler and the fine array from their schematics and the core (residue amplifier and
comparator) from its extracted layout. Model figures come from the real-number SystemVerilog model
(``model/analog_model.sv``) driven by the unchanged sequencer, whose every parameter is taken from block runs
of the same cells at the same corner and mismatch sample. Layout figures come from the drawn core. Every
figure is from the CI run of ``signoff run`` on a clean clone of revision 98d0705 (``.ci/run``, 2026-12-22),
the first with the 128 µm² coarse unit, unless a table says otherwise. The plots are from ``make model-plots``
runs at tt with no mismatch.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - analog in
     - Input, common mode 0.6 V, 0.2 to 1.0 V a side (1.6 Vpp differential full scale)
   * - vrefp, vrefn
     - analog in
     - References, 1.0 V and 0.2 V
   * - vcmt
     - analog in
     - Top-plate common mode, 0.7 V
   * - ibias
     - analog in
     - Tail bias, 25 µA into the pin
   * - clk
     - digital in
     - 32 MHz clock, 16 clocks a conversion; clock n begins on a falling edge
   * - rst_n, mode, start
     - digital in
     - Reset (low), calibrate (mode = 1) or convert, start of a calibration step or of conversions
   * - load, load_addr[4:0], load_data[8:0]
     - digital in
     - Register load port: 0 to 7 offsets (offset binary), 8 to 15 slopes (6-bit two's complement), 16 the slope mask, 17 the offset mask (both 8'hff after reset)
   * - code[9:0], valid
     - digital out
     - Output code D = 64c + 8s + d - 4, clipped to 0..1023, valid for one clock
   * - cal_point[3:0]
     - digital out
     - Requested endpoint k (input D = 512 + 8k), 15 when none
   * - rail
     - digital out
     - Sticky flag: a calibration search ended at a rail of its range
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Calibration
-----------

A calibration runs with mode = 1. The sequencer asks for each endpoint on cal_point, and the source must raise
start once the endpoint has settled. It searches the offset of every segment that the offset mask selects (9
steps each, 18-clock frames) with the input at the segment start, and then the slope of every segment that the
slope mask selects (6 steps each) with the input at the segment's end. Both masks select all eight segments
after reset. A partial calibration serves the inputs whose searches pass only through the selected segments.
An input in segment 7 of coarse 5 meets the offsets of segments 4, 6 and 7 and the slope of segment 7. An input
within the coarse decision's error budget of the coarse 5/6 transition may also resolve as coarse 6, and then
its segment search passes segments 4, 2 and 1 and it converts in segment 0. The selfcal bench's top two inputs
(382.8 and 383.65 LSB) are such inputs, so it calibrates the offsets of segments 0, 1, 2, 4, 6 and 7 and the
slopes of segments 0 and 7 (offset mask 8'hd7, slope mask 8'h81), eight frames instead of sixteen.

A calibration started straight after reset fails when the input was away from the first endpoint, because its
first frame (segment 0's offset) is the first hold and its input was tracked through switches that were not yet
boosted. Segment 0's codes then come out wrong, and the rail flag can be set.

The codes hold only at the supply and temperature at which they were found. The converter must be recalibrated
after either changes, and codes held across the stated supply and temperature ranges do not meet the INL limit.
Every corner in this datasheet recalibrates before it is measured.

Key parameters
--------------

Minimum and maximum are taken over the three corners (tt; ss, 1.08 V, -40 °C; ff, 1.32 V, 85 °C), and the
typical figure is at tt. A figure with mismatch is a sigma or a worst case over fixed-seed samples.

.. list-table::
   :header-rows: 1
   :widths: 36 10 10 10 8 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Supply
     - 1.08
     - 1.2
     - 1.32
     - V
     -
   * - Full scale, differential
     -
     - 1.6
     -
     - Vpp
     -
   * - Sample rate
     -
     - 2
     - 3
     - MS/s
     - 32 MHz clock, 16 clocks a conversion; 48 MHz for 3 MS/s
   * - INL after calibration, largest magnitude
     - 0.58
     - 0.58
     - 0.68
     - LSB
     - ``model_linearity``, model, worst of 10 samples a corner
   * - DNL after calibration, most negative
     - -0.53
     - -0.50
     - -0.41
     - LSB
     - ``model_linearity``, model, worst of 10 samples a corner
   * - Offset after calibration, best-fit line at mid-scale
     - -0.18
     - -0.17
     - -0.15
     - LSB
     - ``model_linearity``, model, worst of 10 samples a corner
   * - SNDR, -1 dBFS tone near Nyquist, 2 MS/s
     - 59.04
     - 59.19
     - 59.70
     - dB
     - ``model_tone``, model, comparator noise 0.6 mV
   * - SFDR, same tone
     - 78.9
     - 82.0
     - 82.7
     - dB
     - ``model_tone``, model
   * - Analog power at 2 MS/s
     -
     - 0.363
     -
     - mW
     - ``power``, transistors with the extracted core
   * - Segment-7 conversion error after a calibration of the segments its inputs can meet
     - 0
     - 0
     - 0
     - LSB
     - ``selfcal``, transistors; 1 LSB in one of the two mismatch samples
   * - Segment-7 conversion error with the model's calibration codes
     -
     - 0
     -
     - LSB
     - ``segment7``, transistors with the model's codes loaded, after a warm-up conversion
   * - Residue amplifier gain at zero input
     - 3.48
     - 4.11
     - 4.94
     -
     - ``amp_curve``, extracted core
   * - Residue amplifier time constant at the fine sample, fine array reset as load
     - 3.04
     - 3.62
     - 4.38
     - ns
     - the model's block run ``amp_settling.sp``, extracted core
   * - Model against the extracted core, amplifier output at the fine sample
     - 0.025
     - 0.067
     - 0.274
     - mV
     - ``amp_agreement``, 41 points
   * - Residue amplifier input offset, sigma
     - 1.59
     - 1.61
     - 1.64
     - mV
     - ``core_offsets``, 30 samples, extracted core
   * - Comparator offset, sigma (0.8 V common mode)
     - 2.52
     - 2.55
     - 2.55
     - mV
     - ``core_offsets``, 30 samples, extracted core
   * - Comparator decision time for 1 mV
     - 2.15
     - 2.46
     - 3.45
     - ns
     - ``comparator_decide``, extracted core
   * - Sampler k (top-plate swing over input), core as load
     - 0.828
     - 0.831
     - 0.831
     -
     - the model's block run ``sampler_conversion.sp``, schematic
   * - Sampling error at the fine sample, largest of 32 points
     - 0.013
     - 0.016
     - 0.017
     - LSB
     - the model's block run ``sampler_conversion.sp``, schematic, no mismatch
   * - Sampler track delay at zero input (t0)
     - 18
     - 36
     - 83
     - ps
     - the model's block run ``sampler_tone.sp``, schematic
   * - Sampler HD3, -1 dBFS at 952 kHz
     - -114.3
     - -110.0
     - -104.5
     - dBc
     - ``model_tone`` (``sampler_tone.sp``), schematic
   * - Sampling error, largest
     - 0.022
     - 0.022
     - 0.045
     - LSB
     - ``sampler_track``, schematic
   * - Sampling switch R_on, worst over 0.2 to 1.0 V
     - 15
     - 18
     - 26
     - Ω
     - ``sampler_ron``, schematic
   * - Fine LSB at the amplifier output
     - 6.219
     - 6.255
     - 6.300
     - mV
     - ``fine_dac_steps``, schematic
   * - Coarse MSB step error with MIM mismatch, sigma
     -
     - 0.159
     -
     - LSB
     - ``coarse_levels``, 30 samples at tt
   * - Core area (residue amplifier and comparator)
     -
     - 5299
     -
     - µm²
     - ``signoff run signoff/core.toml``, drawn layout

Offsets and errors before and after calibration
-----------------------------------------------

"Before" is the converter with every trim at zero (offset codes 256, slope codes 0), and "after" is the
same converter after the sequencer's own calibration against the endpoint inputs. The converter's figures
come from the model's code-density scans (``model_linearity``): INL against the end-point line, DNL against
the same line's step, and the offset of the least-squares line through every transition, read at mid-scale.
The MSB transition error T[512] - 512 is given beside the offset, because the segment-0 search pins that one
transition to its endpoint input. The scan with the trims at zero steps 1/4 LSB, the calibrated one 1/32 LSB
within 1 LSB of every segment boundary and 1/8 LSB elsewhere. Dense scans at the calibration's own trims then
sample every other transition that could set a worst INL or DNL every 1/32 LSB, and so do the forced cases,
whose own scans step 1/4 LSB, so every calibrated figure below is resolved to 1/32 LSB.

Each figure is the worst of the ten fixed-seed mismatch samples that CI runs at each corner (revision
98d0705). Every block of a sample draws its own mismatch, and a sample number gives the same capacitor draws
at the three corners, so the corners share their draws.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Error, worst of 10 samples
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - Segment start error, largest (LSB): the offset trim found, then the INL left at a segment start
     - 6.4
     - 0.49
     - 3.5
     - 0.52
     - 9.6
     - 0.64
   * - Segment gain error at the segment end, largest (LSB): the slope trim found, then the INL change across a segment
     - 1.5
     - 0.41
     - 0.5
     - 0.44
     - 2.5
     - 0.62
   * - INL, largest magnitude (LSB)
     - 10.4
     - 0.58
     - 2.60
     - 0.61
     - 20.4
     - 0.68
   * - DNL, most negative (LSB)
     - -1 (missing codes)
     - -0.50
     - -0.50
     - -0.41
     - -1 (missing codes)
     - -0.53
   * - Offset, best-fit line at mid-scale (LSB)
     - 2.85
     - -0.17
     - 3.21
     - -0.15
     - 2.58
     - -0.18
   * - MSB transition error T[512] - 512 (LSB)
     - -0.88
     - -0.20
     - 3.63
     - -0.27
     - -1.13
     - -0.27
   * - INL with both offsets forced to 3 sigma, either sign (LSB)
     -
     - 0.59
     -
     - 0.55
     -
     - 0.63
   * - DNL with both offsets forced to 3 sigma, most negative (LSB)
     -
     - -0.44
     -
     - -0.44
     -
     - -0.50

No calibration ended at a rail, and the forced cases left no missing code next to a multiple of 64. In each
corner's worst sample the worst INL falls at T[405], T[412] and T[245] (tt, ss_cold, ff_hot), inside segments
of coarse codes 6 and 3, and the worst DNL at codes 527, 655 and 512.

The amplifier's input offset (sigma 1.61, 1.64 and 1.59 mV at tt, ss_cold and ff_hot) and the comparator's
(sigma 2.55, 2.55 and 2.52 mV at 0.8 V of common mode) are per-device figures from ``core_offsets``, 30
samples on the extracted core. Before calibration the amplifier's offset is already cancelled in the coarse
decisions by the first release of the fine array, and both offsets shift the segment starts. After calibration
they are not measured on their own, because the offset trims take them out together with the segment starts.
The worst trim they need, with the segment-0 start, is 11.6 of the 32 LSB range at ss_cold
(``offset_trim_need``). The model takes the comparator's offset at the common mode of each phase, the first
coarse decision's (0.77, 0.75 and 0.79 V at tt, ss_cold and ff_hot) and the fine phase's, both from the fine
array's block run. That run clocks the comparator as the converter does, and its common modes lie within
2.1 mV of the whole converter's in both phases.

The segment errors before calibration are smallest at ss_cold because its gain times k, 4.94 times 0.831, is
closest to the fine array's nominal gain of 4.

The model's sampler is read at the fine sample after each code's own trial path (``doc/corners.rst``). Its
largest sampling error is 0.013 to 0.017 LSB at the three corners with no mismatch (``segment7``'s block runs).
The whole converter on transistors puts its coarse top plates within 0.015 LSB of the model's 0.2 ns before the
fine sample, at and between the block run's points (the sampler check in ``segment7``'s converter run, limit
0.03 LSB). A model without the sampling error reads 0.005 to 0.014 LSB there, so with the 128 µm² coarse unit
the check bounds the model's sampling error but no longer shows that the model carries it. With the 64 µm²
unit the error was 0.032 to 0.065 LSB and a model without it failed the row at every corner.

The ten samples above are CI's. Over 100 capacitor draws at tt and at ff_hot (model, ``make linearity-draws``
of revision 445b061) every draw keeps a fifth of each limit, that is INL within ±0.8 LSB and DNL at or above
-0.72 LSB, and so do the directed cases with both offsets forced to 3 sigma:

.. list-table::
   :header-rows: 1

   * - 100 draws a corner
     - Limit
     - A fifth to spare
     - tt
     - ff_hot
   * - INL, mean and sigma of each draw's worst (LSB)
     -
     -
     - 0.410, 0.073
     - 0.458, 0.087
   * - INL, worst draw (LSB)
     - ±1.0
     - ±0.8
     - 0.659
     - 0.739
   * - DNL, worst draw (LSB)
     - ≥ -0.9
     - ≥ -0.72
     - -0.563
     - -0.594
   * - Directed cases, worst INL and DNL (LSB)
     -
     -
     - 0.612, -0.516
     - 0.650, -0.594
   * - Draws that keep a fifth of both limits
     -
     -
     - 100 of 100
     - 100 of 100

.. figure:: figures/linearity_draws.png

   Worst INL magnitude and most negative DNL of each of 100 draws at tt and ff_hot. Model, ``make
   linearity-draws`` of revision 445b061, drawn by ``scripts/linearity_draws.py``.

The margin comes from the 128 µm² coarse unit. With the 64 µm² unit of the first design three of the 100
ff_hot draws kept less than a fifth (worst INL 0.855 LSB), and a directed case reached -0.750 LSB of DNL.

Dynamic performance
-------------------

The tone is -1 dBFS at 0.49 of the sample rate, coherent over 4096 samples, after the model's calibration at
the same clock. Each clock rate's model takes its sampler, fine-array, settling and comparator-timing figures
from block runs at that clock. The sampler carries its track delay from the track-and-hold run below, so its
distortion is in the spectrum. The amplifier's noise is estimated from ``.noise``. The comparator's ``.noise``
estimate covers its front end only and leaves out the regeneration, so the rows take the larger of it and the
plan's 0.6 mV, which is the 0.6 mV at every corner; the SNDR with the estimate alone is given beside them
(see Noise). The figures are from the CI run (``model_tone``).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt, 2 MS/s
     - ss_cold, 2 MS/s
     - ff_hot, 2 MS/s
     - tt, 3 MS/s
     - ss_cold, 3 MS/s
     - ff_hot, 3 MS/s
   * - SNDR, comparator noise 0.6 mV (dB)
     - 59.19
     - 59.70
     - 59.04
     - 59.06
     - 57.89
     - 58.95
   * - SFDR (dB)
     - 82.0
     - 82.7
     - 78.9
     - 79.0
     - 70.1
     - 81.1
   * - ENOB (bits)
     - 9.54
     - 9.62
     - 9.51
     - 9.52
     - 9.32
     - 9.50
   * - SNDR with the comparator's .noise estimate (dB)
     - 60.40
     - 60.48
     - 60.17
     -
     -
     -

The sampler alone, tracking and holding a -1 dBFS, 952 kHz tone with the core as load (42 held samples, from
the same CI run):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - HD2 (dBc)
     - -124.7
     - -104.1
     - -133.6
   * - HD3 (dBc)
     - -110.0
     - -104.5
     - -114.3
   * - SFDR (dBc)
     - 108.4
     - 104.1
     - 111.6

The bootstrapped sampling switches keep the track delay nearly independent of the input, so the held samples'
harmonics lie 32 dB or more below the plan's -72 dBc at every corner.

The Walden figure of merit, P / (2^ENOB · fs), is 244 fJ per conversion step at 2 MS/s with the 0.363 mW of
the ``power`` run at tt and the ENOB of the 0.6 mV comparator noise. Power at 3 MS/s was not simulated. About
0.33 mW of the 0.363 mW is the amplifier's 250 µA tail and its 25 µA bias, which do not depend on the clock, so
165 fJ per step at 3 MS/s is an estimate made with the 2 MS/s power. The 128 µm² coarse unit added 0.006 mW,
0.004 mW of it in the references, which charge twice the capacitance.

Power by source
---------------

From the ``power`` run at tt: the whole converter on transistors converting a -1 dBFS, 0.98 MHz tone at
2 MS/s, averaged over 2 µs. The sequencer's logic is not included.

.. list-table::
   :header-rows: 1

   * - Source
     - Power (mW)
   * - vdd (amplifier, comparator, switch drivers)
     - 0.323
   * - ibias (tail bias input)
     - 0.031
   * - vrefp
     - 0.008
   * - vrefn (it takes in 0.002 mW, counted as drawn)
     - 0.002
   * - vcmt
     - 0.0001
   * - Total
     - 0.363

Area
----

The drawn core is 5299 µm². The sampler and the fine array are not drawn yet. Their MIM capacitors alone,
summed from the schematics' cap_cmim sizes, take 4085 µm² in the sampler's arrays (two sides of 16 units of
128 µm²), 538 µm² in its two top-plate capacitors, 335 µm² in the top-plate short's bootstrap capacitor,
1800 µm² in the two sampling-gate bootstraps and 830 µm² in the fine array, 7588 µm² in all. That is an
estimate from device areas, not a layout, and leaves out the switches, their drivers and the wiring. The
coarse unit was 64 µm² until the margin study of the INL (design notes), which doubled it and added 2447 µm². The sequencer, placed and routed by the stock OpenROAD flow (bench ``flow``),
has 29070 µm² of standard cells at 39 % utilisation (with the offset mask), so it is the largest block of the
converter.


Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise of the
comparator and of the amplifier is estimated from ``.noise`` and applied in the model as seeded random draws.
Every figure above that depends on noise rests on these estimates, which are from the CI run's
``model_tone`` at each corner.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ff_hot
     - How it is estimated
   * - Residue amplifier, at its output (mV rms)
     - 0.383
     - 0.385
     - 0.376
     - ``.noise`` of the core's amplifier with the fine array as load, integrated from 1 kHz to 10 GHz
   * - Comparator, at its input (mV rms)
     - 0.079
     - 0.057
     - 0.100
     - ``.noise`` of the comparator's front end (tail and input pair), integrated from 1 kHz to 1/(2 t) with t its 1 mV decision time
   * - Coarse sampling kT/C, differential (mV rms)
     - 0.052
     - 0.046
     - 0.056
     - 2kT/C with 3.1 pF a side
   * - Fine sample kT/C (mV rms at the fine top plates)
     - 0.118
     - 0.104
     - 0.128
     - 2kT/C with 0.6 pF a side

The comparator's estimate leaves out its latch and reset devices, because a clocked latch has no DC point that
looks like the start of a decision (see the design notes). It errs low, so the SNDR rows use the larger of it
and the plan's budget of 0.6 mV, which is 0.6 mV at every corner. With the estimate alone the SNDR is 0.6 to
1.4 dB higher (Dynamic performance).

Figures
-------

.. figure:: figures/model_inl_dnl.png

   INL and DNL at tt with the trims at zero and after calibration. Model, ``make model-plots`` of revision
   445b061 (``scripts/plot_model.py``, bench ``model_linearity``).

.. figure:: figures/model_spectrum.png

   Spectrum of the -1 dBFS near-Nyquist tone at 2 MS/s at tt. Model, ``make model-plots`` of revision 445b061
   (bench ``model_tone``).

.. figure:: figures/amp_curve.png

   Residue amplifier transfer curve at the three corners. Extracted core, ``scripts/plot_amp_curve.py``
   (bench ``amp_curve``).

.. figure:: figures/core_layout.png

   The drawn core. Layout, ``make core-picture``.
