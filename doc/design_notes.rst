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

``sampler_track`` gave k = 0.90 at tt with the first sampler, not the 0.98 expected from the amplifier's gate
load alone, because the junction capacitance of the large top-plate switches took the rest. Once those
switches were replaced (next note), k rose to 0.96 with the bench's 30 fF estimate of the amplifier's gates,
and a full-scale first trial put a top plate at 1.13 V at ss_cold. Two 96 fF MIM capacitors from the top
plates to vss (CTOPP, CTOPN) were added. The bench now loads the sampler with the extracted core, whose input
pair and its Miller capacitance add well over 100 fF a side, and k is 0.83 to 0.85 over the corners and
crossings. The
capacitors are kept because they buy the headroom below vdd (35.7 mV at ss_cold against 20 mV). k scales the
residue, the DAC level and the input alike, so calibration absorbs it.

With the core as load the bench first read 4.6 LSB of sampling error. The amplifier's gate capacitance is
nonlinear, and the bench took k from a 400 mV step, so the curvature looked like an error that follows the
input. A straight-line fit through the levels within one coarse step of the input left 0.06 LSB. The bench
now takes k from the last two clocks of its first run (80 and 30 mV of residue) and judges the levels within
one coarse step of the input, where a decision can be close.

Top plates at the rail at low supply
------------------------------------

The first sampler held its top plates with three 104 um PMOS switches (two to vcmt, one across), sized for the
150 ohm hold path. At release their channel charge lifted the common mode by 42 to 118 mV, so the first trial
of a +0.73 V input drove topn to 1.147 V at ff, 1.08 V, 85 C, above its supply. There ``sampler_track`` read
+6.7 LSB and ``selfcal`` missed by 3 LSB. A smaller common-mode step alone would not have been enough: with
vcmt at 0.7 V and k = 0.9 a full-scale plate sits at 1.06 V, and a 104 um PMOS gated at 1.08 V leaks about
1.2 nA/um there at ff, 85 C, about 3 LSB a clock across the plates. A longer PMOS gains only a factor of
about 4 in leakage for the same resistance.

The short across the plates is now an NMOS (16/0.13 um) whose gate is bootstrapped in track to about vcmt +
0.9·vdd by a 0.5 pF capacitor, so it is 80 ohm at ss_cold and its gate sits at 0 V in hold, where it stays
off however close a plate comes to vdd. The two switches to vcmt are 2/0.5 um PMOS that only set the common
mode. The common-mode step at release is now -6 to -10 mV, the least headroom below vdd over the frame is
23.9 mV at ss_cold and 29.9 mV at ff, 1.08 V, 85 C, and the sampling error is 0.051 LSB or less at every
corner (``sampler_track``). ``selfcal`` at ff, 1.08 V, 85 C converts within 1 LSB.

Several slips were met on the way. The gate was first pulled down while the bootstrap capacitor was still
connected, which forward-biased the recharge PMOS's junction by 0.6 V, so the pull-down now waits one stage.
The capacitor's bottom plate was released too early at the start of track and dipped to -0.36 V, so it is now
held at vss by a slow inverter (L = 1 um) until the gate has taken the charge. A 2 um gate pull-down split
the short's channel charge unevenly and gave 0.07 LSB that follows the input, and a 0.5 um stack brought it
to 0.04 LSB.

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

Systematic offset of the drawn comparator
-----------------------------------------

The first cut of the drawn core had about 2 mV of comparator offset after extraction, and
``comparator_decide`` could not decide 1 mV. Magic extracts coupling up to 8 um apart, and the clock and
supply risers ran beside one half of the latch only, while the internal tracks of the two halves sat at
different heights. Every latch track is now mirrored about the axis, the clock and supply risers come in
mirrored pairs, and the amplifier's risers are at least 8 um from the latch. The extracted offset is back
within 0.25 mV, as on the schematic.

Drawing the core
----------------

The first layouts failed DRC and LVS in ways worth knowing. The amplifier and comparator tracks were shorted
at shared supply risers, so the comparator now has its own risers, joined by Metal5 straps. On 0.5 um devices
the generator's Via1 on the gate contact came too close to the strip's Metal2 (M2.b), so our own Via1 sits
0.45 um off the contact. Multi-finger 0.13 um devices need the generator's joined gate contacts (M1.b). Magic
writes rppd without its EXTBlock layer, so a short script adds it over every resistor body. The logic PMOS
were more than 20 um from the only n-well tie (LU.a), so a second n-tap strip was added.

Comparator offset with mismatch
-------------------------------

The first comparator (input pair 8/0.3 µm, latch at minimum size) gave an offset sigma of 4.6 to 4.8 mV at a
0.6 V common mode and 6.9 to 9.3 mV at 0.8 V over the corners, against 3 mV. The pair alone accounts for
3.6 mV (the kit's 3.9 mV·µm over 2.4 µm²). The rest came from the latch, because the 8 µm tail fired the
latch before the pair had integrated any gain. Larger devices alone did not fix it. The pair is now 16/0.5
µm, the latch 8/0.5 µm and 4/0.4 µm, and the tail 1/0.5 µm, which slows the integration so the pair's gain
comes before the latch. ``core_offsets`` gives 2.38 to 2.55 mV on the extracted core, and the decision time
for 1 mV is 3.45 ns at ss_cold. The comparator's input capacitance rose from about 30 to about 90 fF a side
during a decision, so the fine array's benches now load it with 75 fF.

Comparator noise for the model
------------------------------

A clocked latch has no DC point that looks like the start of a decision, and three ways of taking ``.noise``
on the whole comparator failed. With the clock high and both inputs equal the DC point is the latch's balanced
state, where the input pair sits in triode with 10 mV across it. The noise read 1.04 mV at tt, the model's
single-shot calibration searches scattered the slope codes by ±3 codes, and INL at tt reached 0.71 to 1.00
LSB over five noise seeds. Holding the clock where the comparator's own buffered clock is at mid-supply gave
a saturated pair and 0.33 mV at tt, but the two inverters make that point a few microvolts wide, and at
ss_cold the solver fell back to the balanced state (1.35 mV). With mismatch the balanced state sits anywhere
near the trip point, and four samples at ss_cold read 4 mV to 244 mV, which drove the model's calibration
to its rails and INL to 21 LSB.

The estimate now takes the comparator's front end alone: its tail gated on and its input pair, sized from the
schematic and with their own mismatch, drains at vdd as when a decision starts, with the drain currents read
through noiseless current-controlled sources. The pair's input-referred noise is integrated from 1 kHz to
1/(2 t), where t is the decision time for 1 mV. It reads about 75 µV at tt. It leaves out the latch and the
reset devices, so it errs low, and the datasheet says so. The residue amplifier's noise is its output noise
with the fine array as load, a plain linear ``.noise``.

Run time of the model's block runs
----------------------------------

The first model runs took about 9 minutes of block runs for each corner and sample, most of it in the
sampler's 80-clock transient. ngspice caps its step at the print step when no maximum step is given, so
``tran 0.1n`` forced more than 30,000 steps. With a 1 ns maximum step for the sampler, the fine array and the
comparator's offset staircases, and 50 ps for the comparator's decision times, the block runs take about two
minutes, and the sampler's top-plate readings moved by 4 µV at most (0.003 LSB), the fine steps and the
staircase decisions not at all. The decision time moved by 0.3 %.

Scans of the model
------------------

With the trims at zero the converter's gain is off by about 11 LSB, so a scan from -2 to 1026 LSB never
reached codes 0 and 1023, and the code-density measurement rightly refused it. Both scans now run from -12 to
1036 LSB. The comparator's decision-time run first counted latch crossings from the start of the run, which
read a crossing before its clock edge whenever the latch came up high, so each delay is now taken from the
first crossing after its own rising edge.

Events in the model
-------------------

The first model sampled the input on every falling edge of track and released the top plates on every falling
edge of reset_top. The sequencer's controls come from one combinational block that first sets its defaults,
so Icarus sends a glitch down each of them whenever the block runs again, once a clock. The model then
sampled a moving input anew in every clock, and a near-Nyquist tone gave 14.9 dB of SNDR with the last two
fine bits set by the sign of the slope. DC scans hid it, because a held input samples to the same value. The
model now takes its switch events 1 ps after each falling clock edge, by comparing the controls with their
values one clock before, and the same tone gives 59.9 dB.

At 48 MHz the model's bench toggled its clock every 10.4167 ns, which Icarus rounds to its 1 ps step, while the
tone was set from the nominal period. The record then held 2007.06 cycles instead of 2007, and SNDR read
18.7 dB at every corner. The tone is now set from the clock as it runs.

Comparator staircases at ff_hot
-------------------------------

With mismatch at ff_hot one comparator flipped back once at 0.1 mV steps right at its threshold, and the
staircase refused the run. The threshold is now counted as a code density (the first level less half a step,
plus one step for each decision on the first side), which takes a flip within three steps of the change, and
changes further apart still fail the run. One comparator staircase at ff_hot also stopped with "Timestep too
small" at a 1 ns maximum step and passed at 0.5 ns and at 2 ns, so a block run that stops that way runs once
more at half its maximum step.

Looser tolerances for the whole converter
-----------------------------------------

To cut the whole converter's transient we compared option sets on ``selfcal`` (the partial calibration and the
four conversions, 5.1 µs) against a run at reltol=1e-4, at tt and ss_cold. The header's gear integration at
reltol=1e-3 stayed within 0.07 mV of it at every fine-phase decision. Trapezoidal integration with looser
absolute tolerances (abstol=1e-10, vntol=1e-5, chgtol=1e-13) halved the time points but moved one comparator
input by 0.8 mV at ss_cold. Gear with the same looser tolerances kept every code, the fine common mode within
0.4 mV and every comparator input within 0.1 mV, at two thirds of the time, but a mismatch sample at ff_hot
then stopped with "Timestep too small" at 4.0 µs. Without chgtol it passed and saved nothing. A deck bench has
no second try, so the whole-converter decks keep the header's settings.

The amplifier curve ended at ±0.1 V
-----------------------------------

The model held A(u) flat past the ±0.1 V of its DC sweep, at 0.395 V at tt, while a far coarse trial puts up
to 0.66 V on the top plates and the saturated output is 0.73 to 0.77 V. A step out of saturation then came out
at about half its real size, and the settling error after it too. The sweep now runs over ±0.7 V in 1 mV
steps.

Track delay against the wrong edge
----------------------------------

The first track-and-hold run sent track 0.5 ns ahead of hold_top, as ``sampler_track`` does to check the
switch order. The sample is set by hold_top, so the fitted delay came out 0.5 ns longer (600 ps against 99 ps
with the edges together at tt) while HD3 stayed the same. The sequencer drives both on one edge, so the run now
does too, and its delay goes into the model as it comes.

Cost of the sampler's conversion-time run
-----------------------------------------

The run converts every coarse code through its own trial path at two inputs, 33 frames of 8 clocks, and about
91 % of its time is spent evaluating the MOS models. At a 1 ns maximum step it took 101 s of one core at tt,
and every error stayed within 0.0065 LSB of a 0.5 ns run. A 2 ns step takes 75 s and moves the errors by
0.018 LSB at most, mostly as a gain error that grows towards both ends of the range, which the end-point INL
leaves out; it is the step used. Trapezoidal integration or looser tolerances moved the errors by up to
0.048 LSB for a fifth of the time, and gear with chgtol=1e-13 stopped with "Timestep too small".

A testbench copy of the amplifier curve
---------------------------------------

The sequencer's testbench keeps a copy of the model's amplifier curve for its rail cases and restores it
afterwards. The copy held 1024 points, and the curve now has 1401, so every point past 0.323 V came back as
zero. The conversion right after a partial calibration then saw the amplifier's output at zero for every far
coarse trial and resolved an input of 123.6 LSB as code 992. It passed with one parameter file and failed with
the next, where the comparator's coarse offset changed sign by 0.05 mV. The copy now has room for the model's
2048 points and refuses a longer curve.

selfcal calibrated too few segments
-----------------------------------

To save time, selfcal calibrated only the offsets of segments 4, 6 and 7 and the slope of segment 7 (offset mask
8'hd0, slope mask 8'h80), the segments that a segment-7 input of coarse 5 meets. Its two top inputs, 382.8 and
383.65 LSB, lie within 1.2 LSB of the coarse 5/6 transition, where the uncalibrated coarse decision sees 1.6 to
1.9 mV against a comparator offset sigma of 2.4 to 2.55 mV. In about a quarter of mismatch draws the converter
resolves them as coarse 6, which is a legitimate redundant path. The segment search then goes through segments
4, 2 and 1 and converts in segment 0, whose trims were still at reset. `make selfcal` at tt resolved 383.65 LSB
in mismatch sample 1 as coarse 6, segment 0, code 385, which is 2 LSB off. On the model at tt
(``tests/cases/model_tt.parameters``, noise off) with the comparator's coarse offset forced to +3 sigma
(7.65 mV), the old masks give codes 387 for both inputs, 5 and 4 LSB off. We now calibrate the offsets of
segments 0, 1, 2, 4, 6 and 7 and the slopes of segments 0 and 7 (masks 8'hd7 and 8'h81). That is eight frames
instead of four, and the run grows from 5.1 to 7.76 µs. With the new masks the same directed cases, +3 and -3
sigma, convert every input to its ideal code (``tests/test_selfcal_paths.py``, which also checks that the old
masks still miss).

The sampler's third harmonic at ss_cold
---------------------------------------

At ss_cold the track's HD3 was -70.2 dBc against the plan's -72 dBc. The sampling transmission gates' R_on
peaked at mid-input (102 Ω at 0.6 V against 9 to 22 Ω near the ends), so the track delay grew with the square
of the input. We ran the track-and-hold block run at ss_cold on each candidate. Wider gates ran out of effect
because their channel and junction capacitance on the bottom plates grows with them (-72.3 dBc at 1.5 times
and -73.4 dBc at twice the width). A 5 Ω source in place of 50 Ω gained 0.7 dB, and other channel lengths did
no better for the same gate area. An ideal bootstrapped gate on NMOS-only switches gave -117 dBc. The sampling
switches are now NMOS only, 4/0.13 µm per unit, with one bootstrapped gate per side on a 1.35 pF MIM cap that
holds the gate about 0.9 vdd above the input. R_on is 17 to 25 Ω over the input range and HD3 is -102 dBc at
ss_cold. The bootstrap's nodes float in track, so ngspice's direct Newton start from 0 V diverged on some decks,
and the operating point now goes straight to gmin stepping (``noopiter``) with a ``.nodeset`` inside the
sampler. The sampling error rose from 0.114 to 0.147 LSB at ss_cold, still inside 0.25 LSB, and the cause is
not known yet.

The fine array's block run and the comparator's reset
-----------------------------------------------------

The fine array's block run put the fine top plates' common mode 50 to 90 mV below the whole converter's,
because it loaded them with fixed 75 fF capacitors in place of the comparator. In the converter the plates are
released on the falling clock edge while the comparator still holds the previous decision. A few hundred
picoseconds later its reset empties the input pair's channel onto the floating plates and lifts their common
mode (0.700 to 0.789 V at tt, against 0.723 V in the old block run). The block run now clocks the real
comparator in clocks 2 and 7 and reads every figure at a decision instant. It gives the converter's common mode
within 2.1 mV at tt, ss_cold and ff_hot, in the fine phase and at the first coarse decision. The old run also
took its range over the whole fine phase, switching spikes included, which made it 11 to 26 mV wide where the
decisions see less than 1.5 mV. The comparator's load at a decision instant is about 30 fF a side, so alpha
rose by about 6 % (0.849 to 0.902 at tt). The comparator in this run draws its mismatch from the fine array's
seed.

A sampler check that could not fail
-----------------------------------

``sampler_check`` converted at the block run's own points, where the model reads the block run back, and
passed at 0.029 LSB against 0.1 LSB, while a model without the sampling error would have read at most
0.076 LSB. It now converts each checked code at the two points, their midpoint and 15 mV outside each, after a
warm-up conversion, and reads the top plates 0.2 ns before the fine-sample edge as the block run does. Read as
follow fell, the edge had already kicked the end codes' plates by about 0.013 LSB. The first conversion after
reset read -790 mV 0.32 LSB off at ss_cold, so the warm-up conversion goes ahead. The block run's step went from 2 to 1 ns.
On the old transmission-gate sampler the check could still not tell the two models apart at tt and ff_hot,
because the block run and the converter differed by a gain of up to 6e-4 inside each code and an offset near
0.015 LSB at code 8, as much as the sampling error itself. With the bootstrapped sampling switches the sampling
error that the model adds at the checked inputs grew to 0.046, 0.065 and 0.032 LSB (tt, ss_cold, ff_hot), the
converter agrees with the model within 0.013, 0.022 and 0.018 LSB, and a model without the error reads 0.041,
0.060 and 0.035 LSB. The limit is now 0.03 LSB, below the added error at every corner, so that model fails the
row everywhere. The figures are from ``signoff sim`` runs of ``sampler_check`` at each corner (schematic sampler
and fine array, extracted core), recorded in ``tests/cases/sampler_check.json``, which the row's test reads.

The first conversion after reset
--------------------------------

The first CI run with the bootstrapped sampling switches failed ``segment7`` at ss_cold by 121 LSB. That bench
loads the model's trims and converts straight after reset, with no calibration frame before its first input.
The converter idles in track, and the sampling switches' bootstraps charge only in hold, so in the first track
the gates sit at vdd - Vt, about 0.5 V at ss_cold, and hardly conduct for an input near 0.6 V. The first
input, 376.35 LSB, came out as coarse 7, code 497. The first conversion after reset is therefore not valid,
as the datasheet says, and ``segment7`` converts its first input once as a warm-up before the four that it
judges, as ``sampler_check`` does. At tt and ff_hot the same conversion came out right, because vdd - Vt is
higher there.

A comparator staircase that stalled at three steps
--------------------------------------------------

The same CI run lost ``model_linearity`` at ff_hot, mismatch sample 3. The comparator's fine-phase offset
staircase stopped with "Timestep too small" at a 1 ns maximum step and again at 0.5 ns. The deck also stopped
at 0.7 ns, without ``noopiter`` too, and passed at 2 ns and 0.25 ns. A block run that stalls now runs at half
its step and then at a quarter before it fails.

The model's bench in Verilator
------------------------------

The model's runs in Icarus took a fifth to a third of each ``model_linearity`` sample (20 s at tt, 46 s at
ss_cold with the directed cases, against 97 s for the sample's block runs). Compiled by Verilator the same
bench runs a calibration and 14279 levels in 0.23 s where Icarus took 13.9 s. The first Verilator build gave
other calibration codes with the noise on, and other codes for a tone at 3 MS/s even without it, for three
reasons. The bench set the sequencer's inputs with nonblocking assignments in its initial block, which
Verilator runs as blocking ones, so the sequencer took ``start`` one clock early. The two uniform draws of a
normal draw stood in one expression, whose operands C++ may evaluate in either order. And Verilator's
``$realtime`` inside an expression is whole nanoseconds, so the tone was read at 10 ns where the clock edge
fell at 10.417 ns. The bench now changes the sequencer's inputs 1 ps after the edge, the two draws are two
statements, and the tone's time is counted in half periods. On the calibrated levels of ``model_linearity`` at
tt and on both tones of ``model_tone`` at tt, Icarus gives the same codes on the new sources as on the old ones,
and Verilator the same again; ``model_linearity`` at ss_cold, directed cases too, and ``model_tone`` at tt print
the same figures in Verilator as in Icarus. ``tests/test_model_simulators.py`` holds the two simulators to each
other.

Coarse unit for the INL margin
------------------------------

At revision 74e90cf, 100 capacitor draws of ``make linearity-draws`` (model) left three ff_hot draws with less
than a fifth of the INL limit to spare (worst 0.855 LSB) and one directed case at -0.750 LSB of DNL. We first
read the worst INLs as the amplifier's curvature between the trimmed segment ends, because most of them fall
inside a segment. Splitting each draw's INL into parts showed otherwise. The part common to the draws is small
(the mean INL of any one transition over the 100 draws stays within 0.13 LSB), so the worst figures are sums of
random parts. Over every transition at ff_hot the coarse-level part (the mean over the coarse code) had an rms
of 0.136 LSB, the segment part 0.073 LSB and the part inside the segment 0.094 LSB. At the three worst INLs
the coarse-level part was 0.41 to 0.48 LSB, about half of each figure. The directed DNL of -0.750 LSB is
code 509 of sample 46 with both offsets at +3 sigma, converted as coarse 8 below the start of its segment 0,
where the segment's trims extrapolate, next to the MSB step.

We weighed three fixes on the same draws, by taking the coarse errors of each draw's block run out of its INL:

- Calibrating the MSB step against the endpoint at D = 512, which coarse codes 7 and 8 both reach, costs one
  frame but takes out only the MSB's share. The worst ff_hot INL went from 0.855 to 0.81 LSB.
- Calibrating every coarse level needs an input near each coarse transition, which the endpoint source does
  not give, and a table of 16 corrections in the sequencer. With every coarse error gone the worst ff_hot INL
  was 0.72 LSB. A split MSB would change the MSB alone.
- A coarse unit of 128 µm² in place of 64 µm² divides every coarse error by √2 (the kit's MIM mismatch is
  1 %/√area). The worst ff_hot INL came to 0.77 LSB, and no draw stayed above 0.8 LSB.

We chose the larger unit, since it needs no new calibration step and closes the MSB step's sigma as well. It
costs 2447 µm² of MIM, doubles the input's sampling capacitance to 3.1 pF a side and the charge that the
references deliver a conversion, and halves the sampled kT/C power.

The first cut doubled the units and the top-plate capacitors alone. The fixed part of the top plates'
capacitance (about 0.2 pF of amplifier input, switches and wire) then became a smaller share, k rose from
0.841 to 0.886 at ss_cold, and a full-scale first trial put a top plate 25 mV above vdd (``sampler_track``).
The top-plate capacitors are now 16.4 by 16.4 µm (0.41 pF), and k is 0.835. The second cut still read -0.26 mV
of headroom at ss_cold. The reference switches were as before, so each unit's time constant had doubled to
0.5 ns, and the first trial's edge, which starts about 3 ns into the clock behind the break-before-make
delays, peaked 5 ns into the clock, inside the window that the row reads. The reference switches, their NAND
and NOR drivers, the code buffers and the two buffers behind those gates' inputs are now twice as wide, so
every unit settles with 0.25 ns again, and the headroom at ss_cold is 41.0 mV. The sampling gates were kept,
because their 25 ohm with 3.1 pF is still 80 ps.

On the schematic with the extracted core as load (``signoff sim`` of ``sampler_track`` and ``coarse_levels``,
2026-12-22), the common-mode step at release is 6.5, 4.5 and 6.4 mV at tt, ss_cold and ff_hot and 9.3 mV at
ff, 1.08 V, 85 C, where it was 18.9 mV against 15 mV. The sampling error is 0.022, 0.045 and 0.032 LSB, where
it was 0.095, 0.147 and 0.062 LSB. The MSB step's sigma over the 30 draws is 0.159 LSB against 0.22 (it was
0.224), and the largest coarse level error 0.42 LSB at mean plus 3 sigma (it was 0.57).

The 100 draws a corner of ``make linearity-draws`` at revision 445b061 (model) then kept a fifth of both
limits in every draw at tt and ff_hot: the worst INL was 0.659 and 0.739 LSB, the worst DNL -0.563 and
-0.594 LSB, and the directed cases reached 0.650 LSB and -0.594 LSB at worst (``doc/corners.rst``).

In the CI run of 98d0705 every row but the pending amplifier output offset is met. Analog power at tt rose
from 0.357 to 0.363 mW, 0.004 mW of it in the references. The held samples' track delay at zero input fell
from 209 to 36 ps at tt, and we have not traced why. The sampling error that the model adds at the fine sample
fell to 0.017 LSB at most, below what the sampler check resolves, so a model without it no longer fails that
row (design review C2).
