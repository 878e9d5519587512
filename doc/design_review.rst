Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand and reported faults that they could
show. A second reading of the plan added three cases (R1 to R3), and a reading of the first circuit, run at the
crossings of the specification's ranges, added two more (DR11 and DR12). The table keeps each failing case,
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
     - Sampling gates at L = 0.3 µm with R_on at most 120 Ω over 0.2 to 1.0 V at ss_cold.
     - Row ``sampling_gate_ohm`` (``sampler_ron``), 104.9 Ω at ss_cold on the schematic. The model carries
       the sampler's measured level errors and aperture delay, and ``model_tone`` holds SFDR at 2 MS/s
       (stretch row ``sfdr_model``). A transistor track-and-hold HD3 run is not made.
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
       The model takes the decision time at 32 and 48 MHz and the amplifier's settling from block runs of
       each corner, and ``model_tone`` prints SNDR at 3 MS/s (stretch row ``sndr_3msps_model``). A
       whole-circuit coarse phase at 48 MHz on transistors is not made.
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
       the schematic. The model's aperture delay comes from two ramps at the tone's zero-crossing slope, so
       the hold path's share of u0 is in it. ``make near-nyquist`` converts 16 samples of a near-Nyquist tone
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

The sampler figures in DR11 and DR12 are from ``signoff sim`` runs of ``sampler_track`` on the schematic
sampler with the extracted core as load. No requirement or limit was eased by any fix.
