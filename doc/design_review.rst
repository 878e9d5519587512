Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand and reported faults that they could
show. A second reading of the plan added three cases (R1 to R3), a reading of the first circuit, run at the
crossings of the specification's ranges, added two more (DR11 and DR12), and a reading of the model against
the transistor benches added five (DR13 to DR17), and a reading of the model's new block runs added three
(DR18 to DR20). The change of the sampling switches to bootstrapped NMOS was read the same way (C1), and so was
the larger coarse unit (C2). The table
keeps each failing case,
its severity, the fix, and the test or run that covers it. "Pending" means the covering run comes with a part
that is not built yet (the drawing of the sampler and the fine array) and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - In the fine phase at ff_hot the fine bottom plates leave the amplifier's output common mode (about
       0.98 V) for the reference mean (0.6 V), and the comparator's common mode falls to about 0.4 V, where its
       input pair is at threshold.
     - serious
     - At the fine sample the dummy capacitors (about 3/8 of C_F, both sides alike) go to vdd, which tracks
       vdd - I·R_L, so the common mode stays between 0.6 and 0.8 V.
     - ``selfcal`` prints the fine top plates' common mode at every fine-phase decision (``fine_cm_min_v``,
       ``fine_cm_max_v``): 0.789 V at tt, 0.837 V at ss_cold and 0.735 V at ff_hot with the extracted core,
       and 0.859 V at ff, 1.08 V, 85 °C. The excess over 0.8 V is listed as open. ``comparator_decide``
       decides 1 mV at 0.6 and 0.86 V at every corner (row ``comparator_decision``).
   * - DR2
     - The coarse top plates sit at vcmt + k·(DAC - vin), so the amplifier sees -r, and the fine phase reads
       α·(F - A(u)). With one decision sense everywhere, codes mirror within each coarse step and the trims go
       to a rail.
     - serious
     - A rising fine code lowers F. A high decision clears the trial bit in the coarse phase and keeps it in
       the fine phase and in both calibration searches (see R2).
     - The sequencer bench (``sequencer``, on the real-number model) converts a slow ramp over D = 512 to 575
       and one over the whole range after calibration with no falling code and no trim at a rail; ``selfcal``
       converts on transistors, and ``model_linearity`` scans the whole range on the model at every corner.
   * - DR3
     - One control named track on both the sampler and the fine array would make the fine bottom plates leave
       the amplifier at the end of clock 2, so every coarse decision reads a frozen DAC.
     - serious
     - fine_dac has its own control, follow (clocks 0 to 7), and the frame table lists track, hold_top,
       follow and reset_top clock by clock.
     - The sequencer bench checks every control clock by clock; ``selfcal`` at tt checks c through the
       converted codes.
   * - DR4
     - At G = 5.5 the segment-0 start needs 12 LSB of offset trim, plus 4 LSB of amplifier offset and 3 LSB of
       comparator offset. The 19 LSB exceed a ±16 LSB trim.
     - serious
     - The offset trim is 9 bits signed, ±32 LSB in 1/8 LSB steps, in an 18-clock frame. A search that ends at
       a rail raises a sticky flag.
     - The sequencer bench drives an offset search past its range in both directions and checks the rail and
       the flag. Row ``offset_trim_need`` (``core_offsets``, 30 samples at every corner) holds the amplifier
       offset times gain, the comparator offset and the segment-0 start inside 24 of the 32 LSB. The
       amplifier's own 4 LSB share is missed at ss_cold and listed. ``model_linearity`` at ss_cold and ff_hot
       runs the directed cases of ``tests/cases/directed_offsets.json`` (amplifier output offset of ±24.4 mV
       and comparator offset of ±7.65 mV, same sign) on every sample and prints ``directed_inl_lsb``,
       ``directed_dnl_min_lsb`` and ``directed_rail``.
   * - DR5
     - With C_F/256 a fine LSB and 1/8 LSB trim steps, the trim unit would be 0.29 fF, below the kit's smallest
       MIM capacitor. Sizing it up makes C_F 4 pF and the transfer too slow.
     - serious
     - C_F is about 0.6 pF a side. Whole-LSB trim bits sit in the main array, and the 1/2, 1/4 and 1/8 LSB bits
       behind a divide-by-8 bridge. No drawn capacitor is below 1.3 µm².
     - ``tests/test_fine_dac_caps.py`` reads every cap_cmim of the fine array. Row ``amp_time_constant``
       (``amp_step``, τ at most 2.4 ns at every corner) and ``amp_agreement`` on the extracted core give the
       settling, and ``amp_agreement`` holds the model's amplifier output at the fine sample within 2 mV of
       the extracted core's (row ``amp_model_agreement``). The fine array is not drawn yet, so its DRC is
       still open.
   * - DR6
     - An uncalibrated comparator offset of σ = 5 mV uses 3.9 LSB of the ±4 LSB overrange at G = 3.1, and the
       coarse steps get missing codes.
     - minor
     - Comparator offset σ ≤ 3 mV at its input. The first comparator (pair 8/0.3 µm, minimum latch) gave
       4.6 to 9.3 mV, mostly from the latch, so the pair is now 16/0.5 µm, the latch 8/0.5 and 4/0.4 µm, and
       a 1/0.5 µm tail lets the pair integrate longer.
     - Rows ``comparator_offset_low_cm`` and ``comparator_offset_high_cm`` (``core_offsets``, 30 fixed-seed
       samples at every corner on the extracted core). The directed cases of ``model_linearity`` force a 3σ
       comparator offset of each sign at ff_hot and print ``directed_coarse_missing_codes``, the missing codes
       next to a multiple of 64.
   * - DR7
     - A minimum-length transmission gate at ss_cold is open around 0.6 V, and its track distortion misses
       the SFDR stretch row.
     - minor
     - Sampling gates at L = 0.3 µm with R_on at most 120 Ω over 0.2 to 1.0 V at ss_cold, then (C1) NMOS
       switches on bootstrapped gates.
     - Row ``sampling_gate_ohm`` (``sampler_ron``): 104.9 Ω at ss_cold with the gates, 25 Ω with the
       bootstrapped switches, on the schematic. The track-and-hold run of DR14 gives HD3 at every corner (row
       ``sampler_hd3``): -70.2 dBc at ss_cold with the gates, -102.2 dBc with the bootstrapped switches.
   * - DR8
     - An input within 1/8 LSB above the start of segment 7 can resolve in segment 6, whose slope
       ``selfcal`` does not calibrate.
     - minor
     - The four inputs sit at least 0.35 LSB inside the segment (D = 376.35, 377.2, 382.8, 383.65).
     - ``selfcal`` logs the coarse code, s and d of each input.
   * - DR9
     - At 3 MS/s the 10.4 ns clock halves leave too little time for a slow decision and the settling after
       saturation, and the model has no term for either.
     - minor
     - Comparator decision at most 8 ns at ss_cold; the model takes settling and decision time from block
       runs at each clock rate.
     - Row ``comparator_decision`` (``comparator_decide``), 3.45 ns for 1 mV at ss_cold on the extracted core.
       The model takes the decision time, the sampler, the fine steps and the settling after a saturating
       trial from block runs at 32 and 48 MHz (DR15), and ``model_tone`` prints SNDR at 3 MS/s (stretch row
       ``sndr_3msps_model``). A whole-circuit coarse phase at 48 MHz on transistors is not made.
   * - DR10
     - CI time was underestimated (each mismatch sample needs its own block runs, and the core's DRC, LVS and
       extraction were left out).
     - minor
     - The budget is restated and every run's time is recorded.
     - CI's wall time is recorded in the README.
   * - R1
     - A -1 dBFS, 0.98 MHz input slews at 4.4 mV/ns, and its current through a weak hold_top switch leaves
       u0 of several LSB across the amplifier input when the top plates open. The fine array then stores
       A(u0), not A(0), which shifts the coarse thresholds.
     - serious
     - A switch shorts topp to topn while hold_top is asserted, and the whole hold path between the two top
       plates is at most 150 Ω. Since DR11 the short is a bootstrapped NMOS.
     - Row ``top_switch_ohm`` (``sampler_ron``, differential, every switch in parallel), 80 Ω at ss_cold on
       the schematic. The model's track delay comes from the track-and-hold run of a near-Nyquist tone (DR14),
       so the hold path's share of u0 is in it. ``make near-nyquist`` converts 16 samples of a near-Nyquist tone
       on transistors with the model's calibration loaded and compares them with the model (``doc/corners.rst``).
   * - R2
     - The fine phase has the opposite decision sense to the coarse phase: with one sense, conversions and both
       calibration searches run to a rail.
     - serious
     - The sequencer keeps the trial bit on a high decision from clock 8 on and in both calibration searches,
       and clears it on a high in the coarse phase.
     - The sequencer bench; ``selfcal`` on transistors.
   * - R3
     - No block owned the order in which the top-plate and bottom-plate switches open at the end of clocks 2
       and 7, so routed skew could open the sampling gates while the top plates are still held.
     - serious
     - The sampler keeps its gates on until its own hold_top switches have opened, and closes its reference
       switches only after the gates are off. fine_dac does the same for follow after reset_top.
     - Rows ``sampler_switch_order`` (``sampler_track``, track 0.5 ns early, 0.26 ns of margin at ff_hot),
       ``fine_follow_order`` and ``fine_rail_order`` (``fine_dac_order``, follow 0.5 ns early: the follow
       switches open 0.34 ns after the reset switches at ff_hot, and the reference rails close 0.07 ns after
       that).

   * - DR11
     - The three 104 µm top-plate PMOS switches lift the top plates' common mode by 42 to 118 mV at release.
       The first trial of a +0.73 V input then drives topn to 1.147 V at ff, 1.08 V, 85 °C, above its supply,
       ``sampler_track`` reads +6.7 LSB and ``selfcal`` misses by 3 LSB. Even with no common-mode step a
       full-scale plate sits 20 mV below a 1.08 V supply, where a 104 µm PMOS gated at vdd leaks about 3 LSB a
       clock.
     - serious
     - The short between the plates is a 16/0.13 µm NMOS whose gate is bootstrapped to about vcmt + 0.9·vdd
       in track and is at 0 V in hold, so no top-plate switch turns on near vdd. The switches to vcmt are
       2/0.5 µm PMOS that only set the common mode. Two 96 fF capacitors keep k near 0.84 with the core as
       load.
     - Rows ``top_plate_headroom`` (at least 20 mV below vdd, 35.7 mV at ss_cold) and
       ``top_plate_headroom_ff_low_supply`` (55.8 mV at ff, 1.08 V), ``top_release_step`` (at most 15 mV,
       13.3 mV at ss_cold), ``selfcal_ff_low_supply``. The devices' short-term stress at ff_hot is listed
       until the sampler is drawn.
   * - DR12
     - At ff_hot the sampled level carries an error that follows the input, -0.40 LSB for -0.55 V and
       +0.30 LSB for +0.73 V, which calibration can't remove.
     - serious
     - The leaking minimum-length PMOS switches are gone (DR11). The error is measured with the core as load
       and with k taken near zero residue, where the amplifier's nonlinear gate capacitance does not bend it.
     - Rows ``sampling_error`` (at most 0.25 LSB at every corner, 0.114 LSB at ss_cold) and
       ``sampling_error_ff_low_supply`` (0.029 LSB at ff, 1.08 V), from ``sampler_track``.
   * - DR13
     - The model's coarse levels came from frames that apply the final code straight after track and read the
       top plates at the end of clock 3. A conversion swings the top plates through the trials of clocks 3 to
       6 and takes the fine sample at the end of clock 7, and the worst DNL (-0.84 LSB at code 511, ff_hot)
       had 0.06 LSB of margin.
     - serious
     - The model's sampler comes from ``benches/model/sampler_conversion.sp``: every coarse code converted
       through its own trial path at two inputs 25 mV either side of its centred level, read at the fine
       sample, at each clock rate. The model interpolates each code's error over the input.
     - Row ``sampler_conversion_error`` (``segment7``, after its own four inputs): the whole converter on transistors converts both
       inputs of codes 0, 8 and 15, and its coarse top plates at the fine sample are held within 0.1 LSB of
       the model's sampler at every corner; since DR20, 0.03 LSB at and between the block run's points. ``model_linearity`` after the change.
   * - DR14
     - The model's sampler tracked without distortion (one aperture delay from two ramps at mid-scale), so the
       stretch SFDR had no transistor basis, and DR7's track-and-hold run was never made.
     - serious
     - ``benches/model/sampler_tone.sp`` tracks and holds a -1 dBFS, 952 kHz tone with the core as load. The
       held record gives HD2, HD3 and SFDR, and a fit of its error gives the model a track delay
       t0 + t1·v + t2·v² that multiplies the input's slope.
     - Rows ``sampler_hd2``, ``sampler_hd3`` and ``sampler_sfdr`` (printed by ``model_tone``) at every
       corner. HD3 at ss_cold missed the plan's -72 dBc (-70.2 dBc) with transmission gates, and meets it with
       the bootstrapped sampling switches of C1 (-102.2 dBc).
   * - DR15
     - The 3 MS/s figure reused 2 MS/s block runs (sampler levels after 31.25 ns, fine steps read at 15.5 ns
       where the 48 MHz decision comes at 10.4 ns) and a 10 mV settling step with no saturation recovery.
     - minor
     - The sampler, fine-step and settling runs (``benches/model/fine_steps.sp`` and ``amp_settling.sp``) take
       the clock period as a parameter and are read at that clock's decision instant. The settling run adds a
       step from a saturating trial (0.3 V) to a near one, and the model's coarse-decision time constant
       moves linearly with the step's size from the small step's to the saturated one. The saturated one is
       not always the longer: at tt it is 1.79 ns against 2.11 ns for the small step
       (``tests/cases/model_tt.parameters``). The amplifier curve now spans the trials' whole
       input range (-0.7 to 0.7 V).
     - ``model_tone`` at 3 MS/s from its own 48 MHz block runs (stretch row ``sndr_3msps_model``).
   * - DR16
     - The comparator noise in the SNDR rows was a front-end estimate without the latch (0.06 to 0.10 mV), its
       offset was taken at the fine-phase common mode only, and every block deck of a sample reseeded ngspice
       with the same seed.
     - minor
     - The SNDR rows use the larger of the estimate and the plan's 0.6 mV, and ``model_tone`` prints the
       estimate's SNDR beside them. The offset is taken at each phase's common mode (the coarse decisions' is
       read from the fine-array run in clock 3) and applied in that phase. Each block of a sample draws from
       its own seed (three times the sample's seed plus one for the core, two for the sampler, three for the
       fine array), written before the corner's header because ngspice keeps the first seed it reads.
     - ``model_tone`` (``sndr_model``, ``sndr_noise_estimate_db``), ``model_linearity``, and
       ``tests/test_modelruns.py`` for the seeds.
   * - DR17
     - The offset row read T[512], the transition that the segment-0 search pins to its endpoint. The three
       corners share their capacitor draws.
     - minor
     - ``offset_lsb`` is now the offset of the least-squares line through every transition, read at
       mid-scale, and the MSB transition error T[512] - 512 is printed beside it. The datasheet says that the
       corners share their draws. CI runs ten draws a corner, and the three corners share them.
     - Row ``offset_model`` (``model_linearity``); ``tests/test_linearity.py`` for the fit. The INL and DNL
       of 100 draws at tt and at ff_hot, with the directed cases: ``make linearity-draws`` of revisions
       74e90cf and 445b061 (after C2), in ``doc/corners.rst``.
   * - DR18
     - selfcal calibrated the offsets of segments 4, 6 and 7 and the slope of segment 7 only. Its inputs at
       382.8 and 383.65 LSB lie within 1.2 LSB of the coarse 5/6 transition, inside the coarse decision's
       error budget, and may resolve as coarse 6. That path searches segments 4, 2 and 1 and converts in
       segment 0 with its trims at reset, so ``make selfcal`` at tt converted 383.65 LSB of mismatch sample
       1 as code 385.
     - serious
     - selfcal calibrates the offsets of segments 0, 1, 2, 4, 6 and 7 and the slopes of segments 0 and 7
       (masks 8'hd7 and 8'h81), every segment that either path meets. The run grows from 5.1 to 7.76 µs.
     - ``tests/test_selfcal_paths.py``: selfcal's four inputs on the model at tt with the comparator's coarse
       offset forced to +3 and -3 sigma, each at its ideal code, and the old masks 5 LSB off at +3 sigma.
       ``selfcal`` at tt with its two mismatch samples: sample 1 now converts 383.65 LSB as coarse 6,
       segment 0, code 383. The selfcal rows in CI.
   * - DR19
     - This table recorded DR17 as covered by a 100-draw run outside CI that had not been made.
     - serious
     - The table cites only runs that were made. DR17 now cites the ten draws a corner of CI, shared by the
       corners, and will cite the 100-draw record when it is made.
     - DR17's entry above.
   * - DR20
     - ``sampler_check`` converted only at the block run's own points and passed at 0.021 to 0.029 LSB
       against 0.1 LSB, while the model's sampling error there was 0.037 to 0.047 LSB, so a model without it
       would have passed too.
     - minor
     - Each checked code is converted at the two points, their midpoint and 15 mV outside each, after a
       warm-up conversion, and read 0.2 ns before the fine-sample edge as the block run is. The block run's
       step is 1 ns. The limit is 0.03 LSB, below the error that the model adds at every corner.
     - Row ``sampler_conversion_error`` (now in ``segment7``'s converter run, after its four inputs): 0.015,
       0.022 and 0.018 LSB at tt, ss_cold and ff_hot, where a model without the error reads 0.041, 0.057 and
       0.035 LSB (``signoff sim`` of ``segment7`` at each corner, 2026-12-22). ``tests/test_sampler_check.py``
       on the recorded runs. Since C2 the error is at most 0.017 LSB and the row no longer rejects a model
       without it (C2).
   * - C1
     - The sampling switches are NMOS with one bootstrapped gate per side in place of transmission gates, to
       meet the plan's HD3 at ss_cold (DR7, DR14). Cases read through: the first frame after a DC start
       samples through a gate that has not been boosted yet; edges put up to about 1.5 V across some
       bootstrap devices at ff_hot; the bootstrap's floating nodes stopped ngspice's operating point on some
       decks; the reshuffled mismatch draws move every mismatch figure of the sampler.
     - minor
     - The first conversion after reset is not valid, and the datasheet says so. CI's first run of the change
       found it: ``segment7`` at ss_cold converted its first input, 376.35 LSB, as coarse 7, code 497, because
       an unboosted gate at vdd - Vt hardly conducts there. ``segment7``, whose run now holds the sampler
       check, converts a warm-up first and does not judge it, and every other bench calibrates or holds before its measured
       frames, except ``coarse_levels``, whose first frame at code 0 reads in line with the other levels. A
       converter left tracking for long keeps its boosted gates floating, and their leakage is listed as not
       yet simulated. The edge stress joins the pending
       ``sampler_bootstrap_stress``. The operating point goes straight to gmin stepping (``noopiter``) with a
       ``.nodeset`` in the sampler, and all 24 operating points of the sampler's benches were checked. The
       MSB step's sigma over the 30 draws, 0.224 LSB against 0.22, is listed in ``signoff/pending``.
     - ``sampler_ron``, ``sampler_track`` and the held-sample rows at every corner; ``coarse_levels``.
   * - C2
     - The coarse unit grows from 64 to 128 µm² to widen the INL margin (design notes, "Coarse unit for the
       INL margin"). Cases read through: with the top-plate capacitors doubled alone, k rises to 0.886 at
       ss_cold and a full-scale first trial puts a top plate 25 mV above vdd; with the reference switches as
       they were, each unit settles with 0.5 ns and the first trial's edge peaks inside the window that
       ``top_plate_headroom`` reads (-0.26 mV at ss_cold); the input's sampling capacitance doubles to 3.1 pF
       a side; the sampling error that the model adds at the fine sample falls to 0.017 LSB, below what
       ``sampler_conversion_error`` resolves, so DR20's case (a model without the error fails the row) no
       longer holds; the references deliver twice the charge a conversion; every mismatch figure of the
       sampler moves with its draws.
     - serious (the first two), minor (the rest)
     - The top-plate capacitors are 0.41 pF, which brings k to 0.835 at ss_cold. The reference switches, their
       NAND and NOR drivers and the buffers ahead of them are twice as wide, so each unit settles with
       0.25 ns again. The sampling gates stay, since 25 Ω with 3.1 pF is 80 ps. ``sampler_conversion_error``
       keeps its 0.03 LSB: at ss_cold it reads 0.012 LSB against the model and 0.014 LSB against a model
       without the sampling error, so the row now bounds the model's sampling error but no longer shows that
       the model carries it, and ``tests/test_sampler_check.py`` still runs on the records of the 64 µm²
       unit. The model's sampled kT/C takes 3.1 pF.
     - ``sampler_track`` (headroom 41.0 mV at ss_cold, release step 9.3 mV at ff, 1.08 V, 85 C) and
       ``coarse_levels`` (MSB step sigma 0.159 LSB, largest level error 0.42 LSB) from ``signoff sim`` on
       2026-12-22; ``segment7`` at ss_cold; the CI run of 98d0705, where every row but the pending ``amp_output_offset`` is
       met and ``power`` reads 0.363 mW against 0.357 mW before; the 100 draws of ``make linearity-draws`` in
       ``doc/corners.rst``.
   * - U1
     - A calibration started straight after reset, input away from endpoint 0, holds through unboosted gates.
     - serious
     - The documents require one discarded conversion after reset.
     - No bench. ``selfcal`` tracks endpoint 0 from reset.

The sampler figures in DR11 and DR12 are from ``signoff sim`` runs of ``sampler_track`` on the schematic
sampler with the extracted core as load. No requirement or limit was eased by any fix.
