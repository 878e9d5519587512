hawsegsar datasheet
===================

hawsegsar is a 10-bit, 2 MS/s differential subranging SAR ADC in IHP SG13G2. It samples a 1.6 Vpp
differential input on a 4-bit coarse capacitive DAC, amplifies the residue with an open-loop differential pair
of gain near 4, and resolves the amplifier output with a 7-bit fine capacitive DAC that has one redundant bit.
The amplifier's nonlinearity is corrected by piecewise-linear segment calibration: 8 segments, each with an
offset code and a slope code, found by the sequencer's own binary search against precise endpoint inputs.

The sampler and the fine array are simulated from their schematics. The core (residue amplifier and
comparator) is drawn and simulated from its extracted layout. Every figure names the bench that made it, and
all of them come from the CI run of ``signoff run`` (``.ci/run``) unless the table says otherwise. The figures
that need the real-number model (INL, DNL, SNDR, SFDR) are not available yet.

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
     - Register load port: 0 to 7 offsets (offset binary), 8 to 15 slopes (6-bit two's complement), 16 the slope mask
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
start once the endpoint has settled. It searches the eight segment offsets (9 steps each, 18-clock frames) with
the input at each segment start, and then the slope of every segment that the slope mask selects (6 steps
each) with the input at the segment's end. Every corner recalibrates before it is measured.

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
     -
     - MS/s
     - 32 MHz clock, 16 clocks a conversion
   * - Analog power at 2 MS/s
     -
     - 0.361
     -
     - mW
     - ``power``, schematic with extracted core
   * - Segment-7 conversion error after self-calibration
     - 0
     - 0
     - 0
     - LSB
     - ``selfcal``; 1 LSB at ff, 1.08 V, 85 °C and with mismatch
   * - Residue amplifier gain at zero input
     - 3.48
     - 4.11
     - 4.94
     -
     - ``amp_curve``, extracted core
   * - Residue amplifier time constant, 0.8 pF load
     - 2.04
     - 2.17
     - 2.30
     - ns
     - ``amp_step``, extracted core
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
     - 0.833
     - 0.838
     - 0.841
     -
     - ``sampler_track``, schematic
   * - Sampling error, largest
     - 0.063
     - 0.075
     - 0.114
     - LSB
     - ``sampler_track``, schematic
   * - Sampling gate R_on, worst over 0.2 to 1.0 V
     - 23
     - 36
     - 105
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
     - 0.208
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

Before calibration, the converter's segment starts are off by the amplifier's offset times its gain, the
comparator's offset and the gain error of the amplifier against the fine array's nominal gain of 4. Referred
to the fine array in LSB, the trim that these need at the segment-0 start is 2.3 LSB on average at tt, 9.0
LSB at ss_cold and 5.5 LSB at ff_hot, and 11.6 LSB in the worst of 30 samples (``core_offsets``). After
calibration the segment-7 conversions of ``selfcal`` are within the stated error of the ideal code. The
converter's INL, DNL and offset after calibration come with the real-number model.

Area
----

The drawn core is 5299 µm². The sampler and the fine array are not drawn yet. Their MIM capacitors alone,
summed from the schematics' cap_cmim sizes, take 2047 µm² in the sampler's arrays (two sides of 16 units of
64 µm²), 128 µm² in its two top-plate capacitors, 335 µm² in its bootstrap capacitor and 830 µm² in the fine
array. That is an estimate from device areas, not a layout.

Noise
-----

The noise of the comparator and the amplifier will be estimated from .noise, because ngspice has no periodic
noise analysis and its devices are silent in a transient. That estimate is not made yet.
