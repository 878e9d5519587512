Design notes
============

Each entry is a failure met while designing hawsegsar, with its cause and the fix. Figures name the run that
made them, and all of them come from schematics unless they say otherwise.

Comparator kept its last decision
---------------------------------

The first comparator drove a NAND SR latch straight from the StrongARM outputs. In ``comparator_decide`` at tt
it gave the same decision for +1 mV and -1 mV, a different one at each input common mode. The latch loaded its
two StrongARM outputs with gate capacitances that depend on the latch state (one NAND had its series
transistors on, the other off), so the latch pulled the next decision towards the last one. The StrongARM
outputs now drive two equal inverters, and the inverters drive a NOR SR latch. The same bench then decided
1 mV both ways in 0.63 ns at tt and 1.35 ns at ss_cold.

Whole-circuit operating point with every control low
----------------------------------------------------

The first ``selfcal`` run stopped in the operating point: gmin and source stepping failed and the transient
fallback stopped with "timestep too small". ngspice finds the operating point before the sequencer's first
event, when every bridge output is at 0 V. With track, hold_top, follow and reset_top all low, the top plates
of both arrays float on capacitors alone. The same circuit with those four controls at their idle level (high)
converges in a few gmin steps. The d_cosim wrapper of each bench now sends these four lines inverted, and their
dac_bridge has its levels swapped, so they stand at the idle level in the operating point and follow the
sequencer afterwards.

d_cosim hangs on a port wider than 32 bits
------------------------------------------

With one 38-bit output vector the whole bench made no progress at all, even with the analog blocks removed.
A trivial module showed that ngspice's Icarus interface (ivlng) hangs as soon as a vector port has 33 bits or
more, while 32 bits run normally. The wrappers now have one input vector and two output vectors: the
converter's 32 controls, and the tester's lines.

Transient time of the whole converter
-------------------------------------

A whole-converter transient at tt ran at about 7 s of CPU for every clock with reltol = 1e-3, and several
times slower at 1e-4. Most of the time goes into the PSP models of about 900 transistors, 678 of them in the
fine array, which had per-bit gating logic for its reference switches. The fine array was reworked to drive
each bottom plate from one inverter on gated reference rails (one rail pair a side), which keeps the
break-before-make but does it once for the whole array. It now has 272 transistors, with every step of
``fine_dac_steps`` unchanged to four digits, and ``selfcal`` runs at about 0.5 us of circuit time a minute, so a
whole calibration and four conversions take about 20 minutes a corner. The price is a little more load on the
amplifier (0.783 pF at tt, 0.791 pF at ss_cold, against 0.8 pF), because the floating rails follow the
amplifier through the plate drivers during follow.

Fine array unit capacitor
-------------------------

A 1.25 x 1.25 um cap_cmim gives 2.54 fF in the kit's model, not 2.34 fF, because the model adds an edge term
of about 0.04 fF/um. The unit is 1.2 x 1.2 um (1.44 um2, 2.35 fF), and every bit's capacitor is sized with its
own edge term. The edge term does not follow the capacitance corner, so the large bits move by about 0.6 %
against the unit at the capacitor corners (``fine_dac_steps`` at ss_cold and ff_hot).

Sampler attenuation
-------------------

``sampler_track`` gives k = 0.90 at tt, not the 0.98 expected from the amplifier's gate load alone. The
junction capacitance of the large top-plate switches (sized for at most 150 ohm at ss_cold) takes the rest.
k scales the whole residue, the DAC level and the input alike, so it lowers the effective gain without moving
the coarse thresholds, and calibration absorbs it.

Tail current of the residue amplifier
-------------------------------------

The 1:10 tail mirror gives 244 uA at tt instead of 250 uA, because the tail runs at a lower V_DS than its
diode. The finger ratio was kept exact rather than trimmed, since the gain is calibrated.

Calibration started again after it had finished
-----------------------------------------------

The first whole-converter ``selfcal`` run calibrated every segment without a rail at all three corners, and
then converted nothing. The tester keeps start high through the last calibration frame and lowers mode only
when it sees cal_point return to 15, one clock after the sequencer has gone idle. In that clock the idle
sequencer saw start and mode both high and began a second calibration. A calibration now begins only on a
rising edge of start, while conversions still run for as long as start is high. The sequencer bench keeps start
high through every calibration frame and checks that no second calibration begins; it fails on the old logic.

Amplifier settling at ss_cold
-----------------------------

``amp_agreement`` holds each of 41 inputs for one clock after a step of about 90 mV and compares the output
at the fine sample with the DC curve. It gives 0.067 mV at tt and 0.038 mV at ff_hot, but 0.370 mV at ss_cold
at u = -60 mV, the edge of the range, against the plan's 0.2 mV. The load resistors are at their high corner
and cold, so the time constant is longest there, and the error is largest where the pair is most compressed.
The row's limit of 2 mV is far away, but the plan's settling budget is missed at that corner, and the item is
listed until the amplifier or its load is changed.
