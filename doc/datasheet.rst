hawsegsar datasheet
===================

hawsegsar is a 10-bit, 2 MS/s differential subranging SAR ADC in IHP SG13G2. It samples a 1.6 Vpp
differential input on a 4-bit coarse capacitive DAC, amplifies the residue with an open-loop differential pair
of gain near 4, and resolves the amplifier output with a 7-bit fine capacitive DAC that has one redundant bit.
The amplifier's nonlinearity is corrected by piecewise-linear segment calibration: 8 segments, each with an
offset code and a slope code, found by the sequencer's own binary search against precise endpoint inputs.

This is the first-cut datasheet. Every figure comes from the schematics (no block is drawn yet) and names the
bench that made it. The figures that need the real-number model (INL, DNL, SNDR, SFDR) are not available yet.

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

Performance
-----------

See the results table of the README, which is the one place where the figures are kept. The offsets and errors
before calibration are given by the calibration codes themselves (the offset code of each segment, in 1/8 LSB
from its nominal start). After calibration the segment-7 conversions of ``selfcal`` are within the stated
error of the ideal code.

Area is not reported yet, because no block is drawn. The MIM capacitors alone, summed from the schematics'
cap_cmim sizes, take 2047 µm² in the sampler (two sides of 16 units of 64 µm²) and 830 µm² in the fine array.

The noise of the comparator and the amplifier will be estimated from .noise, because ngspice has no periodic
noise analysis and its devices are silent in a transient. That estimate is not made yet.
