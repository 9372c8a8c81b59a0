Design review
=============

The channel plan was reviewed before design work by reading and arithmetic on the exact
CR-RC4 pulse, without simulation, and a second reading of the plan against the
specification added one case (R1 to R12 and H1). The first cut was then run outside its
own benches, at other clock phases and amplitudes and over mismatch seeds, and the
revision of the plan that answers those runs was read once more by a reviewer who had
no part in it (S1 to S9). S10 and S11 came from later runs of the drawn core. The drawn
core was then read block by block and run outside its benches (both rotations, pile-up
pairs, a kit probe of PMOS mirror matching, mutants of cal_fsm and of the model, the
set-up on a fresh clone), which gave T1 to T13, and the second revision of the plan (one
readout level) was read by a reviewer who had no part in it (U1 to U5). V1 came from running the channel with the kit's logic cells extracted. T5 to T7 and T10
to T13 belong to the voltage path, the logic bench and the measurement, and are taken up
with them. The plan carries every fix below. No limit was eased. Where a
fix is not in the circuit yet, the table says so and the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Calibration steps through codes that give RISE and then !RISE, so FLAG rises on
       the baseline near clock 92 and the first pulse reads 150 mV low.
     - Serious
     - ARM, FREEZE and FLAG are held clear while CAL is high and for two clocks after
       it (``block`` from cal_fsm into flag_logic).
     - ``captured`` of the pulse bench (0 on any other FLAG edge after reset release),
       ``false_flags`` of the ripple bench, and the logic bench's check of ``block``
       through calibration and two clocks after it.
   * - R2
     - Standard-Vt switches at ss_cold (-40 C, 1.62 V) are cut off or in weak inversion
       from 0.8 to 1.0 V, so cells and holds can't follow in an 11 ns phase.
     - Serious
     - nfet_01v8_lvt memory devices and switches, lvt transmission gates of at most
       1.8 kOhm for the holds, and an input switch wide enough that VI settles after
       each hold capacitor connects.
     - Pulse rows at ss_cold, ``ron_kohm`` and ``settle_error_mv`` of the sample_hold
       bench at every corner.
   * - R3
     - Standard-Vt inverter comparator at ss_cold has Vtn + abs(Vtp) near 1.78 V against
       1.62 V and loses its gain, so calibration stops at code 0.
     - Serious
     - Current-biased auto-zeroed stages, bias from IBIAS.
     - ``decision_ns`` and ``decision_ok`` of the comparator bench at every corner,
       pulse rows at ss_cold.
   * - R4
     - Peak error of the 0.15 V pulse at ss_cold at the worst phase sums to 5.02 mV
       against 5.0 mV.
     - Serious
     - Skew bounded at 1 ns, IBIAS from a voltage over res_high_po, buffer systematic
       offset at most 0.5 mV, noise as a separate line.
     - Peak-error rows of the pulse bench, whose 0.15 V and 0.4 V peaks at 3617 ns and
       5615 ns are not at the worst phase. The phase sweep over both rotations
       (``make phase``, ``make phase-fine``) covers the other phases, and the late-pulse
       bench holds a 0.15 V peak 1 ns before a sampling edge at ss_cold.
   * - R5
     - The first capture after reset finds the buffer input at an undefined level, 6.7 mV
       on a 0.15 V pulse.
     - Serious
     - The buffer input follows VI in every PS (``FOL`` switch in sample_hold).
     - ``peak_error_150_mv``, whose pulse is the first capture after reset.
   * - R6
     - Decision noise near 0.43 mV rms makes 2 LSB of margin only 2.3 sigma.
     - Serious
     - Degenerate the flip mirror and J, aim at 0.35 mV rms, ARM after three RISE.
     - Noise bench (``.noise``, an estimate). ARM after three RISE is in flag_logic. J
       is degenerated and filtered since the revision (S3, S8).
   * - R7
     - NMOS pedestal sinks current, so the code settles at 2 and the 0.15 V error reaches
       11 mV.
     - Serious
     - Pedestal sourced into X by PMOS units.
     - ``code`` of the pulse and ripple benches at every corner, peak-error rows.
   * - R8
     - A channel above 100 s per simulated us makes CI far longer than 30 minutes.
     - Serious
     - No separate calibration bench, width-scaled DAC units, cal_fsm in d_cosim, faults
       on short benches only.
     - CPU per simulated us of the pulse bench at tt and the CI wall time, in the README.
       The channel costs more than 100 s per us, so the case is open.
   * - R9
     - An unregulated PMOS diode at ss_cold gives 2 to 4% path gain difference.
     - Minor
     - Both mirror outputs held near their diode voltages (low-voltage cascode).
     - ``gain_difference_pct`` of the core bench at every corner, open (see S1).
   * - R10
     - A fixed J leaves the cells cut off at ss_cold and at 2.6 times the current at
       ff_hot.
     - Minor
     - J from a replica transconductor on VBL.
     - Pulse rows at both extremes.
   * - R11
     - Pulses at 1 us spacing all fall at the same clock phase.
     - Minor
     - Peaks at 3617, 4606.25 and 5615 ns.
     - Pulse bench. Its stimulus generator is tested for the pulse shape and for the
       peak time of a written train.
   * - R12
     - ``captured`` judged against the absolute peak accepts half the amplitude.
     - Minor
     - 10% of the amplitude above 0.7 V.
     - Pulse bench.
   * - H1
     - Hold droop must be met extracted, but sample_hold is not drawn, so the row passes
       on a schematic for good. After a 0.4 V capture VI falls by 0.4 V, and 5 fF between
       VI and a hold node moves the held voltage by 2 mV.
     - Serious
     - sample_hold joins the drawn blocks with its own analog configuration, and the hold
       and pulse benches run its extracted netlist. Its layout keeps the coupling from VI
       to each hold node below 0.5 fF, the value in its schematic's wire loads.
     - sample_hold is drawn and extracted (``signoff/sample_hold.toml``). The extracted
       coupling from VI is 0.39 fF to CA and CB and 0.23 fF to BUF_IN. ``hold_droop``
       runs on the extracted block.
   * - S1
     - The newest-sample mirror's gain error adds e times I_in to I_C, so the
       threshold grows with the pulse. A pulse near 0.4 V at a clock phase that the
       pulse bench does not use was held one period early at ss_cold (path gain
       difference -0.95%) and missed its limit by about 2 mV (schematic).
     - Serious
     - The mirror's cascode gate now sits a fixed step below the mirror gate, fed
       by its own 2.5 uA, so the mirror stays saturated from the ff_hot baseline to
       the ss_cold peak. The mirror alone is within 0.6% over 5 to 45 uA. The whole
       path is not within 0.5% yet, because the cells read out at X and at PIN see
       different drain voltages.
     - ``gain_difference_pct`` of the core bench and ``cell_difference_pct`` of the
       delay bench at every corner (open, in ``signoff/pending`` with three
       recorded attempts), ``gain_error_pct`` of the mirror bench, and the phase
       sweep (``make phase``) at every corner.
   * - S2
     - 3 of the 8 ripple samples at tt calibrated to code 31 and the pulse bench with
       the same seeds flagged two pulses a clock late. Nominal codes were 24 to 26.
     - Serious
     - See S5. The pedestal is set to 10 LSB once the trip-code bench and the
       channel located the core's systematic offset.
     - ``trim_code_nominal`` (pulse bench, every corner) and ``trim_code_spread``
       (ripple bench, 8 samples, 3 to 29).
   * - S3
     - The decision noise estimate was 2.3 mV rms at tt, so the binary search trims
       near 5 mV above the offset in silicon.
     - Serious
     - See S6 to S8.
     - ``decision_noise_budget`` (noise bench, 0.5 mV, every corner), the stretch
       row ``decision_noise`` (0.35 mV).
   * - S4
     - A filtered J gate at 0 V after the supply ramp is still rising during
       calibration, so the search trims at the wrong cell current.
     - Serious
     - J's gate low-pass has a corner near 2 MHz (0.5 pF, 160 kOhm), shorted while
       RST_N is low. A first 1 pF version still drifted after reset, because only
       the replica's few uA charge it.
     - ``cell_ua_done`` and ``cell_ua_later`` of the ripple bench (cell current at
       CAL_DONE and 5 us later), the trip-code bench.
   * - S5
     - The offset spread comes from the newest-sample PMOS mirror: about 5.7 mV of
       threshold mismatch between its devices at gm/I near 10 gives 9.6 LSB sigma at
       8.4 uA, and the same mismatch at the peak moved the 0.4 V error to 11.0 mV in
       one seed.
     - Serious
     - The cells carry 5 uA on the baseline instead of 8.4 uA, because the flip
       mirror no longer gives 1.6 times its diode current. Larger mirror devices were
       tried and dropped (see the note on the core's gain and offset), since at 5 uA
       the mirror then settled too slowly after each rotation.
     - ``trim_code_spread`` (8 samples), the pulse bench over 8 seeds
       (``make mismatch``).
   * - S6
     - A memory device with gm near Gm runs out of headroom at the ss_cold peak.
     - Serious
     - The memory device is nfet_01v8_lvt w=80 l=4, the W/L of the first cut with
       16 times its area, so V_DSAT at 45 uA is unchanged. Its gm on the baseline is
       1.55, 1.49 and 2.17 times Gm at tt, ss_cold and ff_hot (from the noise bench's
       gain to the memory gate). tt and ff_hot are above 1.5 and stay listed. At
       ff_hot the cells carry 11.6 uA, because the flip mirror's output exceeds J there.
     - Core bench at every corner, the crossings.
   * - S7
     - J degeneration sized at ss_cold leaves J in triode at ff_hot.
     - Serious
     - 40 kOhm of res_high_po under each J device, sized at the ff_hot baseline.
     - Cell current in the ripple bench, the pulse rows at ff_hot.
   * - S8
     - 0.35 mV rms is out of reach with the flip mirror's current.
     - Moderate
     - The estimate weights the held spectrum by 4 sin^2(pi f T). With the J and bias
       filters and the larger memory it is near 0.4 to 0.5 mV at the three corners.
       0.35 mV stays a stretch row.
     - Noise bench at every corner.
   * - S9
     - 134 minutes of CPU for CI in two waves of long runs on 8 cores.
     - Moderate
     - The drawn core is extracted with capacitance only, and the README records the
       CPU per simulated us and the CI wall time.
     - README, CPU per simulated us of the pulse and ripple benches.
   * - S10
     - After reset release only cell A has tracked, and cell B's 1.8 pF gate charges
       for about six clocks, so the first trial (code 15) always sees RISE and the trim
       lands on 18 at tt and ff_hot whatever the offset.
     - Serious
     - cal_fsm waits 16 clocks at code 16 before the first trial. Calibration takes
       2.63 us from reset release against 3 us.
     - ``calibration_settle`` and ``trim_code_nominal`` of the pulse bench, the
       trip-code bench against the trim code at every corner.
   * - S11
     - With the start-up mended the nominal trim codes are 11 (ff_hot), 15 (tt) and
       22 (ss_cold), an 11-code spread that no pedestal fits into 15 to 21.
     - Serious
     - Not fixed. The charge step onto PIN at each rotation and a negative offset
       that grows with the cell current set the spread. One attempt is recorded in
       the note on the trim code over the corners, and the row stays pending.
     - ``trim_code_nominal`` (pulse bench), the trip-code bench at every corner.
   * - T1
     - A 0.15 V pulse whose peak falls 21.9 ns after a clock edge is held 5.84 mV low
       at ss_cold (extracted core, odd rotation). Referred to the input, the decision
       threshold at 0.4 V is about 5.6 mV at tt and 6.9 mV at ss_cold, of which the
       path gain difference times the amplitude is 3.5 and 4.8 mV.
     - Serious
     - Both cells read out at one drain level: three equal common gates (tracking,
       newest, previous) with one gate, the memory's drain on their sources in every
       phase, drawn and extracted in ``sweeps/revision/`` but not in the channel, where
       it missed model_agreement and trim_code_spread with its first layout. On it the
       core bench, which holds X at the comparator's own reset level, reads -0.17,
       -0.72 and -1.44% at tt, ss_cold and ff_hot, and the threshold at 0.4 V is 2.1
       and 3.7 mV.
     - ``path_gain_difference`` (core bench), ``make revision``, the threshold budget.
   * - T2
     - The path gain difference has a sigma of 1.51% over 8 seeds, and +3 sigma holds
       the 0.4 V pulse 20.5 mV off in the model.
     - Serious
     - A longer-L newest-sample mirror with a driven gate. Not in the circuit: the
       candidate with an amplifier and follower matches to 0.18% sigma but its gate
       loop oscillated, and the stable candidate that followed matches to 0.25% sigma
       but settles in 9 to 37 ns (note on the newest-sample mirror). The row on the
       gain spread over 8 seeds comes with that mirror.
     - ``signoff/pending`` (newest_mirror_driven_gate, gain_spread_row).
   * - T3
     - Every peak of the pulse bench falls after an even clock edge, so the channel
       decides in one rotation only, while the rotations differ by 6 LSB at tt.
     - Serious
     - The phase sweep covers 16 phases over two periods at every corner and refines
       to 0.5 ns after each rotation's worst phase; every capture of both holds its
       limit. The pulse bench keeps its phases, which are not the worst.
     - ``make phase``, ``make phase-fine``; the pulse bench's move is pending.
   * - T4
     - The trim code spreads 11 codes over the corners (11, 15, 22).
     - Serious
     - phase_gen orders the rotation and releases the comparator twelve gates after
       the edge (V1), and the DAC's pedestal is 20 units: the channel trims to 15, 21
       and 18 at tt, ss_cold and ff_hot. The one-level core and the baseline cell
       current from IBIAS alone are drawn or built outside the channel (notes on one
       readout level and on the trim code on the revised core).
     - ``trim_code_nominal``, ``trim_code_spread``, ``calibration_margin``, the trip
       bench at every corner.
   * - T8
     - ``make pulse`` on a fresh clone stops with "there is no file
       build/layout/delay_line.gds".
     - Serious
     - Every target that runs a bench with a drawn block builds the layouts first.
     - The README's set-up on a fresh clone.
   * - T9
     - X and PIN carry no wire load between drawn blocks, and the estimates made before
       drawing were 2 to 4 times low. GB couples to X and PIN where GA does not.
     - Moderate
     - The redrawn delay line of the revision has a mirrored track plan with shields
       for the memory gates (GA and GB within 0.05 fF of each other to every net). The
       wire loads on X and PIN are estimated from its pin positions (20 and 10 fF) and
       are not in the channel's top cell yet.
     - The delay line's layout note, ``signoff/pending`` (wire_loads_between_blocks,
       redraw_delay_line).
   * - U1
     - A cell tracking at its own V_GS moves 0.11 to 0.12 V from 5 to 50 uA while a
       fixed common gate's source falls 0.06 to 0.09 V, so one level at the baseline is
       two levels at the peak.
     - Serious
     - The tracking cell's drain sits on a common gate equal to the readout ones, so
       the level is the same function of the current in every phase.
     - The core bench at 5, 22, 45 and 55 uA, the delay bench.
   * - U2
     - A matched mirror that fits the headroom at ss_cold has a gate time constant of
       12 to 17 ns, and a fast driver costs the power.
     - Serious
     - A driven gate of at most 3 ns, with the candidates tabulated. The table is in the
       note on the newest-sample mirror. The stable candidate's gate time constant is
       0.9 ns, but its loop settles in 9 to 37 ns, so it is not used.
     - ``signoff/pending`` (newest_mirror_driven_gate).
   * - U3
     - One 3.125 ns phase step adds 2.2 mV at 0.4 V just before the kept sample moves a
       period, so the sweep under-reads the worst case.
     - Moderate
     - ``make phase-fine`` reruns in 0.5 ns steps after each rotation's worst phase,
       found from the jump of the flag delay.
     - ``make phase-fine``.
   * - U4
     - 30% margin at 0.4 V is out of reach while the voltage path loses 4 mV at the
       phase where the kept sample is the peak's own.
     - Serious
     - The 4 mV is located stage by stage by the voltage-path bench (threshold budget).
       Its fix belongs to the voltage path.
     - ``make voltage-path``.
   * - U5
     - A five-pulse pulse bench takes CI past 30 minutes.
     - Moderate
     - Three pulses, placed at the worst phases once the sweep has found them.
     - CI wall time in the README.
   * - V1
     - With the logic cells' junction areas the rotator races TRK and XW, and ss_cold
       trims to 31 with CAL_SAT.
     - Serious
     - phase_gen orders the rotation by construction, later release.
     - ``calibration_margin``, ``peak_error_150mv_late``.
