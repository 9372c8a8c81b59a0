Design review
=============

The channel plan was reviewed before design work by reading and arithmetic on the exact
CR-RC4 pulse, without simulation, and a second reading of the plan against the
specification added one case. The plan carries every fix below. No limit was eased.
Where a fix is not in the circuit yet, the table says so and the case stands in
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
       ``false_flags`` of the ripple bench. The logic bench is not built yet.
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
     - Peak-error rows of the pulse bench, with the 0.15 V and 0.4 V peaks at the worst
       phase (3617 ns and 5615 ns). The model's random-phase sweep is not built yet.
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
     - Noise bench (``.noise``, an estimate). ARM after three RISE is in flag_logic. The
       estimate is 2.3 mV rms per decision at tt (noise bench, schematic) and J is not
       degenerated yet, so the case is open.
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
     - ``gain_difference_pct`` of the core bench at every corner (open at ss_cold).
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
     - Not built yet, listed as ``layout_sample_hold``.
