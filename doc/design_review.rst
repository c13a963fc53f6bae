.. ------------------------------------------------------------------------------
.. design_review.rst    findings against the plan and their coverage
.. ------------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases through it. A later reading of the plan added DR-12,
the first closed loop DR-13, a review of that loop DR-14 to DR-22, and the
detector gain measured near lock DR-23, a reading of the spur bench's
tone runs DR-24, a review of the built specification DR-25 to DR-31, a
review of the additions DR-32, the 100 MHz mode's pump current DR-35,
the CPU allowance of the sign-off DR-36, and a review of the
operating-range landing (the filter of 35 kOhm and 6.4 pF with the
redrawn divider) DR-37 to DR-41, and a report on temperature after
calibration DR-42. Each finding below keeps its failing case, its
severity, the fix taken and the test or run that covers it.
Figures measured on the design come from schematic simulations of the
benches and runs named in the last column, and from the model where a row
says so; the other figures are the plan's own arithmetic. DR-18 also
gives the bank's margins with the drawn divider, from its extracted layout
in the whole sign-off run of commit 40c402f, and DR-24 gives the figures of
the whole run of commit bc7e15a, which simulates the drawn divider's
extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Centre tap at VDD puts the tank at 1.0 to 2.6 V; a PMOS varactor with
       source and drain at VCTL never inverts, so Kvco is zero in every band.
     - high
     - Centre tap fed from a PMOS current source, so the tank sits at the
       pair's V_GS; the clock buffer is MIM-coupled with a res_high_po bias.
     - ``vco`` bench, run ``vco_bank``: every band at V_L and V_H at every
       corner, and the bench fails a band whose frequency does not fall as
       VCTL rises. The ``model`` bench fails the same way in run
       ``osc_table``, and the ``loop`` bench for each band that it
       measures. See DR-13.
   * - DR-2
     - Lowest band whose V_L count reaches the target puts lock up to 88 mV
       below V_L, past the pump's floor at ss.
     - high
     - Band search with a margin of half a band step; pump compliance
       0.20 to 0.80 of VDD.
     - ``logic`` bench cases ``drift_100k_warming`` and
       ``drift_100k_cooling``: the oscillator table moves by 0.145 V after
       lock and LOCK holds with VCTL inside the pump's compliance. The
       ``spur`` bench at both ends of the lock span (pump side).
   * - DR-3
     - Transistor loop costed at 20 steps a cycle; at 50 a cycle the run
       would take 75 minutes a corner.
     - high
     - Cost of a step measured first; settling run or two-run form chosen
       from it.
     - Every bench prints the CPU seconds of each ngspice run it makes, and
       the ``loop`` bench the cost of a whole-PLL step in run ``step``
       (``ms_per_step``, 9.5 to 10.9 ms at TMAX 5 ps). A 1.5 us
       whole-transistor settling run would take over 45 minutes a corner,
       so the settling run uses the fitted oscillator and the 240 ns run
       ``step`` is on transistors alone.
   * - DR-4
     - A 1 us window with a tolerance of one count accepts a loop 10 MHz
       short of 4.0 GHz that slips a cycle every 3.2 us.
     - high
     - Running FB minus REF edge difference, never cleared in lock.
     - ``logic`` bench cases ``slip_1mhz``, ``slip_24mhz`` and
       ``slip_without_recalibration``: with the pump held off after lock,
       LOCK falls and the sticky loss flag is set.
   * - DR-5
     - A delta-count floor of 65 rejects the lowest bands at ss.
     - high
     - Floor of 16 counts, only for a stopped oscillator.
     - ``model`` bench in every band at every corner; ``logic`` bench cases
       ``dead_oscillator_3g64`` and ``dead_oscillator_4g05``, where the
       calibration fails on the Δcount floor.
   * - DR-6
     - Four binary steps cannot report that no band reaches the target.
     - medium
     - The V_L trim window verifies the chosen band.
     - ``logic`` bench case ``top_band_short``: band 15 falls short, the
       calibration fails on the V_L count and the loop never closes.
   * - DR-7
     - A coarser time step in the loop run than in the benches feeding the
       model shifts the start frequency by about 27 MHz.
     - medium
     - TMAX of one fiftieth of the oscillator period in every deck that
       feeds the model and in the loop runs.
     - Every oscillator point that feeds the model and the whole-PLL runs
       use TMAX = 5 ps; the model integrates the tabulated rate exactly.
       Row ``model_agreement`` of the ``loop`` bench (runs ``step`` and
       ``model_step``).
   * - DR-8
     - The bandwidth budget missed the zero's move with R*C1 and left
       2.29 MHz at ss.
     - medium
     - Budget counts the zero shift; Kvco tangent within 6 % of the secant;
       spread at most 2.0:1.
     - Rows ``bandwidth_min``, ``bandwidth_max`` and ``phase_margin`` of the
       ``model`` bench in every band at every corner; ``kvco_lin_pct`` and
       ``kvco_spread`` of the ``vco`` bench.
   * - DR-9
     - With REF stopped, DN holds, VCTL runs to the pump's ceiling and LOCK
       stays high.
     - medium
     - REF activity watchdog in the FB62 domain; LOCK and REF_LOST as pins.
     - ``logic`` bench cases ``ref_stopped`` and ``ref_stopped_in_search``:
       LOCK falls and REF_LOST rises within 1.5 us, and the loop locks
       again after REF returns.
   * - DR-10
     - Counts near 4,000 do not fit 8-bit register data.
     - low
     - 16-bit APB data.
     - ``logic`` bench case ``registers``: every register written and read,
       COUNT_L and COUNT_H above 8 bits.
   * - DR-11
     - Budget totals disagreed with their parts.
     - low
     - Totals corrected in the plan.
     - No test; a documentation fault.
   * - DR-12
     - In lock, FB62 and REF62 come from equal dividers on aligned edges, so
       the FB62 count changes at each REF62 sampling edge; picoseconds of
       jitter then decide the sample and LOCK may never assert.
     - high
     - The FB62 divider is clocked from the inverted feedback clock, which
       puts its edges half a reference period away from REF62's in lock.
     - The first loop's run ``lock10`` measured the nearest FB62 edge
       3.91 ns from every REF62 rising edge at every corner. The ``loop``
       bench prints the clearance in both reference modes as the records
       ``fb62_clearance_ns`` (run ``step``) and
       ``ref100_fb62_clearance_ns`` (run ``ref100_lock``), about half a
       reference period by design (4 and 5 ns). ``logic`` bench case
       ``skew_sweep``: 25 ps rms jitter on
       every FB62 edge and 41 skews against REF62, counts within one and
       LOCK held; ``reference_jitter`` closes the loop with 30 ps rms on REF.
   * - DR-13
     - With DR-1's fix the varactor still inverts only when the tank falls
       below VCTL minus about 0.7 V (body effect of the well at VDD), so in
       band 8 the tuning slope ran from 6 to 250 MHz/V across the window and
       the loop locked near V_H at 251 MHz/V, twice the design gain.
     - high
     - Three varactor sections a side, gates MIM-coupled to the tank and
       biased at VSS, VDD/6 and 5/12 VDD through res_high_po, wells at
       VCTL; tangent within 6 % of the secant in every band at tt.
     - ``vco`` bench, run ``vco_span``: ``kvco_lin_pct`` over the lock span
       of the calibrated band, 3.75 % at tt, 3.65 % at ss and 5.07 % at ff.
       At the crossing ss, 1.71 V, -40 °C it reads 24.4 % (listed in
       ``doc/crossings.md``).
   * - DR-14
     - Run ``settle`` started at the VCTL that gives 4.000 GHz, where the
       logic's close leaves it at V_H, so it tested a phase step only.
     - high
     - The ladder holds VCTL at V_H until the close and is released as
       CP_EN rises, with REF leading by 0.5 ns.
     - ``loop`` bench, runs ``settle_open`` and ``settle``: rows ``lock_typ``,
       ``lock`` and ``lock_hold`` from that start at every corner.
   * - DR-15
     - At ss, 1.71 V, -40 °C the oscillator's tail (a beta-multiplier copy)
       fell to 37.8 uA and the tank swung 0.25 V a side in band 0 at V_H,
       where the divider's own deck miscounted.
     - high
     - IB_VCO of six beta-multiplier units and six VDD/R units. The
       smallest swing a side is now 0.413 V at tt, 0.336 V at ss, 0.489 V
       at ff and 0.337 V at ss, -40 °C. The ``divider`` bench drives the
       divider through its own coupling at each corner's smallest swing.
     - ``vco`` bench ``swing_min_v`` (run ``vco_bank``) at every corner;
       ``divider`` bench (runs ``swing`` and ``sweep``): no miscount from
       2.6 to 5.4 GHz at every corner and crossing.
   * - DR-16
     - The fitted oscillator of run ``settle`` spanned 0.54 to 1.26 V while
       the first pump pulse drove VCTL to 0.43 V, and a 1 ns REF step would
       leave the pump's compliance.
     - medium
     - Every oscillator table spans the pump's measured compliance, every
       run prints the VCTL range it visited and fails outside its table,
       and the agreement step is 200 ps.
     - ``loop`` and ``model`` benches print each run's VCTL range; the
       model stops with an error outside its table (GoogleTest
       ``Phase.ControlOutsideTableIsAnError``); row ``model_agreement``.
   * - DR-17
     - VCTL rippled 32 to 36 mV at each REF edge and zero net charge needed
       FB 17 to 20 ps off, measured at tt only.
     - medium
     - Cause: the source switch turned on 58 ps after the sink switch, and
       the idle switches did not overlap their output switches. The pump's
       switch drivers were resized; DC currents and trim are unchanged.
       The remaining ripple is the switches' own edge charge and returns
       within about 100 ps.
     - ``spur`` bench (runs ``spur_search*`` and ``spur_tone*``) at both
       ends of the lock span at every corner: rows ``ref_spur`` and
       ``static_phase``.
   * - DR-18
     - The bank's ends cleared 3.90 and 4.10 GHz by about 20 MHz.
     - medium
     - Fixed capacitor one bank step smaller, bank one step wider,
       varactors 12 % larger. The least margins are 59 MHz (ff, low end)
       and 69 MHz (ss, high end) with the schematic divider, and 81 MHz
       and 37 MHz with the extracted divider, which loads the tank more.
     - Rows ``bank_low`` and ``bank_high`` of the ``vco`` bench (run
       ``vco_bank``), which prints both margins at every corner.
   * - DR-19
     - The hold pair's comment claimed a free-running rate below 1.4 GHz at
       every corner, against 1.82 GHz seen at a crossing.
     - low
     - Comment corrected to the measured behaviour; the rate is printed.
     - ``f_free_ghz`` of the ``divider`` bench at every corner and crossing;
       ``logic`` bench dead-oscillator cases at 3.64 and 4.05 GHz inputs.
   * - DR-20
     - The loop bench trimmed by MHz/V while the logic trims by counts.
     - low
     - The ``loop`` bench takes BAND and TRIM from the logic's own
       calibration on the model at that corner.
     - ``loop`` bench prints the codes that ``pllmodel calibrate`` returns
       and uses them in every run.
   * - DR-21
     - XMkickup (w 0.42, l 20) stopped ngspice with a fatal BSIM4 parameter
       error at ss unless the model check was switched off.
     - low
     - Two w 0.42, l 10 devices in series, which the kit models cleanly at
       every corner and crossing; no deck switches the check off.
     - Every bench at every corner and crossing runs with the model check
       on.
   * - DR-22
     - ``cml2cmos`` sank each 20 uA bias copy into a diode, 100 uA in all.
     - low
     - The five bias outputs and the converter's bias port were removed.
     - Row ``power`` of the ``loop`` bench.
   * - DR-23
     - Near lock the PFD and pump deliver 1.17 to 1.18 times the ideal
       charge per picosecond of offset, because the reset clears the later
       flip-flop before its latch has settled. With the trim constant set
       for a gain of 1, the trimmed crossover at ff rose above 3.7 MHz.
     - high
     - The gain is measured at every corner and carried into the model's
       loop gain and its event-driven detector. The logic's GAIN reset
       value is the design's Icp·\|Kvco\| over that gain (1520 for 1685 in
       2000-cycle trim windows, 1444 in the present 1900-cycle windows), so
       the trimmed crossover centres near 2.92 MHz. The gain is now taken
       into the filter as built, at the lock VCTL and the calibrated TRIM,
       where VCTL moves on C2 during a pulse and the pump delivers about
       0.89 times its charge into a held node (0.76 at ff). The filter's R
       was raised from 27 to 35 kOhm and C1 lowered from 8 to 6.4 pF to win
       the loop gain back with the zero kept.
     - ``detector_gain`` of run ``pump_gain`` (characterisation of the
       ``model`` and ``loop`` benches) at every corner, 1.155, 1.039 and
       1.061 at tt, ss and ff and 1.192 at ss, -40 °C in the whole CI run
       of commit 0c02d90; GoogleTest
       ``LinearMargin.DetectorGainMovesCrossover`` and
       ``PumpSign.DetectorGainScalesNetCharge``; rows ``bandwidth_min``,
       ``bandwidth_max`` and ``phase_margin``.
   * - DR-24
     - The spur bench took the pump's net charge over one 8 ns cycle with
       the oscillator free-running near 4.10 GHz, so its 75 mV of 8 GHz
       ripple on VCTL slid under the window. At one FB delay, successive
       cycles gave -0.03 to 8.19 fC, and the static phase of 40.83 ps at
       tt was one such sample.
     - medium
     - REF and FB run at a 32nd of the oscillator's own rate, as in lock,
       and at four phases of the ripple. The static phase is the worst
       phase's zero and the spur the worst phase's tone: 42.42, 32.17 and
       31.17 ps and -60.46, -60.75 and -59.11 dBc at tt, ss and ff. The
       static phase moves with the lock's phase, which the divider's delay
       sets, and misses its stretch row.
     - ``spur`` bench (runs ``spur_tone0`` and ``spur_tone1``) at every
       corner: rows ``ref_spur`` and ``static_phase``; GoogleTest
       ``PhaseZero.*``.
   * - DR-25
     - At ss, 1.71 V, -40 °C the drawn divider's extraction, driven at
       0.336 V a side from a 20 mV start, held I and IB both high and Q and
       QB both low at 4.6 GHz, with no D2 edge in 6 ns. The slave's switch
       never turned off against a clock top of 0.566 V, and the regular-Vt
       loads could not lift the outputs. The schematic and the same
       extraction at ss, 105 °C divided there.
     - high
     - First-stage loads of pfet_01v8_lvt (w 6 um, l 0.35 um), which track
       the LVT pull-downs over temperature.
     - Rows ``divider_floor_cold`` and ``divider_ceiling_cold`` (``divider``
       bench, run ``sweep``), row ``divider_window_cold`` (``window`` bench)
       and the ``model`` bench at ss, -40 °C, in the whole CI run of commit
       0c02d90. The three rows are met (2.6 GHz, the sweep's end, to
       5.0 GHz and no miscount at the crossing) and the ``model`` bench
       completes at the crossing on the redrawn divider. A first redraw with explicit
       routes held the common-mode state in the ``model`` bench's run
       ``noise_chain`` at the crossing, through its heavier clock nets and
       their coupling to the other latch's phases (design failures,
       section 12).
   * - DR-26
     - The trim reads the secant between V_L and V_H while the loop runs
       on the tangent. At ss, 1.71 V, -40 °C the tangent over the lock span
       was 26 % off the secant and the bandwidth after trim fell to
       1.724 MHz (``model`` bench on a copy with a 1.2 V divider start).
     - high
     - The trim must see the slope that the loop runs on, either from counts
       at ladder taps that straddle the lock voltage or from varactor steps
       that track \|Vtp\|.
     - Rows ``bandwidth_min_cold``, ``bandwidth_max_cold`` and
       ``phase_margin_cold`` (``model`` bench, run ``model_all``), met in
       the whole CI run of commit 0c02d90 at 2.537 to 3.285 MHz and
       60.25°, where the whole CI run of commit 8b69dbd, on the presets at
       0.3 and 0.7 VDD, gave 1.661 to 3.523 MHz and 51.88°. Three varactor
       attempts, every pair of trim taps and a first move of the presets to
       0.4 and 0.8 VDD are recorded in the design failures, sections 1 and
       2. That move met the rows (2.626 to 3.311 MHz, 57.51° at the
       crossing) but failed ``model_agreement`` at tt and ss, so it was
       not kept then. The presets moved to 0.4 and 0.8 VDD once the model
       took the pump's zero offset (DR-39).
   * - DR-27
     - The running oscillator put 88 mV peak to peak on VCTL at tt (band 9,
       VCTL 0.89 V), because every varactor has its source, drain and well
       on VCTL. The pump's switches then swap between a rippling VCTL and a
       quiet idle node, which sets the static phase of 31 to 42 ps. The
       wells' diode to the substrate was missing from the netlist.
     - medium
     - The varactors' common node sits behind a series res_high_po of about
       13 kOhm with no capacitor added, and the kit's n-well diode
       (ps2nw) is placed on that node.
     - Stretch row ``static_phase`` and row ``ref_spur`` (``spur`` bench,
       runs ``spur_tone0`` and ``spur_tone1``), row ``phase_margin``
       (``model`` bench), in the whole CI run of commit 0c02d90: static
       phase 52.25 to 79.09 ps at the lock span's bottom and 23.48 to
       32.67 ps at its top (DR-39), spur at worst -55.62 dBc, phase margin
       at least 58.91°. Open: the n-well diode is on VCTL. During a pump pulse
       only C2 holds VCTL whatever the series resistor, so the detector's
       gain into the filter falls from 0.888 to 0.655 at tt with 13 kOhm.
       Won back by the pump's current, the margin falls to 48.41° at
       13 kOhm and to 50.53° at tt and 49.79° at tt, -40 °C with 3 kOhm,
       whose static phase was 14.21 ps (``model`` and ``spur`` benches at
       tt on that variant). The branch is not built and stays pending
       (``varactor_branch``).
   * - DR-28
     - The datasheet gave the divider window as 2.6 and 5.4 GHz at least,
       typical and greatest, which are the sweep's ends. It said that the
       divider holds a state with its clock stopped at every corner, and
       gave the fixed 95.41 us lock time with no settling margin.
     - medium
     - A window figure at the sweep's end is printed as "at most 2.6" or
       "at least 5.4". The stopped-clock text gives the measured behaviour
       at each corner and crossing, and the lock time is explained by the
       sequence's fixed length, with the loop's settling margin inside the
       close step.
     - The datasheet and ``doc/characteristics.py`` against the next whole
       sign-off run, here the whole CI run of commit 0c02d90.
   * - DR-29
     - The worst of 30 mismatch samples of the quadrature row was 3.198°
       against 4° at tt. The worst of 30 lies near 2 sigma, so 3 sigma lies
       near 4.7°.
     - medium
     - Own stretch row ``quadrature_3sigma`` on the same 30 samples with
       statistic ``3sigma``, and the nominal error at every corner in row
       ``quadrature_nominal``. Mismatch applied to one matched group at a
       time (seeds 1 to 10) puts the converters first, mostly their output
       inverters, then the divider's first-stage PMOS loads and the spine
       buffers' first inverters (design failures, section 8).
     - ``phases`` bench, rows ``quadrature`` and ``quadrature_3sigma``;
       ``spine`` bench, row ``quadrature_nominal``, in the whole CI run of
       commit 0c02d90: 3.01° for the worst of 30 samples, 3.672° for the
       mean plus three sigma, and at most 0.846° nominal.
   * - DR-30
     - In the extraction I carried 18.37 fF against 20.39 fF on IB, Q
       18.44 fF against 20.75 fF on QB, and clock2m 23.49 fF against
       18.25 fF on clock2s. The layout script held its own channel, spine
       and track planner.
     - medium
     - The divider is redrawn with each matched pair on explicit, mirrored
       paths and no planner.
     - Each pair's extracted capacitance as printed by the ``window``
       bench; rows ``duty_cycle`` and ``quadrature`` (``phases`` bench) on
       the extraction, in the whole CI run of commit 0c02d90. Every pair
       matches within 1.57 %, and clock2m and clock2s carry 15.856 fF
       each, the same capacitances as in the whole CI run of commit
       8b69dbd, since the divider is unchanged between the two.
   * - DR-31
     - The coil's substrate loss returned to node 0 instead of VSS, and its
       halves had no mutual coupling, which sets the tank's common-mode
       inductance at twice the oscillation frequency.
     - low
     - Substrate loss to VSS, and a coupling factor between the halves
       with the differential inductance held at 2 nH.
     - ``vco`` bench (run ``vco_bank``) and the jitter estimate of the
       ``model`` bench, in the whole CI run of commit 0c02d90.
   * - DR-32
     - A 1.8 pF capacitor at the varactors' node is part of C2 below the
       filter's 44 MHz pole. At tt C2 would rise from 0.546 to about
       2.35 pF, C1/C2 fall from 14.7 to 3.4, and with TRIM unchanged the
       crossover fall from 2.92 to 2.11 MHz at 36° of margin.
     - high
     - No capacitor at that node. A series res_high_po of about 13 kOhm
       with the varactors' own 0.28 pF keeps the pole near 44 MHz.
     - Rows ``bandwidth_min`` and ``phase_margin`` and their cold
       versions (``model`` bench, run ``model_all``), in the whole CI run
       of commit 0c02d90, and their 100 MHz versions (run
       ``model_ref100``). No capacitor is on the varactors, and the branch
       itself is not built (DR-27).
   * - DR-35
     - With the trim constant scaled to 1.25 × 1520 = 1900, the 100 MHz
       mode's extra current would come from the trim. At ss, 1.71 V,
       -40 °C the 125 MHz mode picks TRIM 9 (band 12), where the count
       difference of 70.7 to 74.1 leaves the 100 MHz mode needing 25.6 to
       26.9 of the trim's 27 units. With the counts' ±2 quantisation the
       difference can fall to 68.7, under the 69.1 at which the
       calibration fails on a saturated trim.
     - high
     - A mode step of the pump's unit current by 1.25 with RATE high (a
       16/8 reference stack in place of 20/8), with the TRIM weights and
       GAIN the same in both modes, so the trim asks for about the same
       code in both. The pump's switches, idle buffer and clamps are sized for the
       stepped current at TRIM 15 at the crossing.
     - Row ``ref100_bandwidth_min`` (``model`` bench, run
       ``model_ref100``) at tt, ss and ff. The ``logic`` bench cases
       ``calibration_tt_100mhz``, ``calibration_ss_100mhz`` and
       ``calibration_ff_100mhz``, which calibrate the 100 MHz mode on
       every corner's tables with 1.25 times the pump current and GAIN
       unchanged, and check the band, the counts, the TRIM that the counts
       ask for and the close. The pump's headroom at TRIM 15 at the
       crossing with RATE high, from hand runs of the pump bench outside
       CI (design failures, section 4): 390 µA up and 386 µA down, within
       1.1 % over the lock span, and a step of 1.2496 to 1.2538 over every
       code. Open: ``ref100_bandwidth_min`` reads 2.235 MHz at ff, under
       its 2.3 MHz (whole CI run of commit c9e5cd8, with 2.501 and
       2.355 MHz at tt and ss), because with RATE high the step delivers
       only 1.11, 1.14, 1.03 and 1.02 times the charge per picosecond at
       tt, ss, ff and ss, -40 °C. The sink switch's slow turn-on and the
       recharge of its node add charge that does not grow with the
       current. Three mends were tried and not kept (design failures,
       section 4). At ss, 1.71 V, -40 °C, where no 100 MHz row is judged,
       the same run gave 2.051 MHz. The logic bench has no tables of the
       crossing.
   * - DR-36
     - The whole sign-off took about 179 of the 180 CPU-minutes that let CI
       land in 120 minutes on 2 cores, before any of the locked rows of the
       cold crossing, the 100 MHz mode and the duty-cycle corrector had a
       bench.
     - medium
     - Faults aimed at the shortest benches that show them (the spine's
       nominal quadrature, the bandwidth budget at tt), the ``loop`` bench's
       table cut to the bands that its calibration reads and its step run
       to 240 ns, the flow stopped at its routed database. Every row figure
       is unchanged. The cut of the present content to 110 CPU-minutes is
       not reached. The 100 MHz mode has no bench of its own. Its figures
       come from the ``model``, ``spur`` and ``loop`` benches, each new run
       in a session that the 125 MHz mode's run already opens, where the
       deck is the same with the reference and the modulus changed. Room
       was made by cuts in runs that still measure what their rows define.
       The ``spur`` bench runs the four phases of a tone step in one run.
       The ``loop`` bench places REF inside the whole-PLL runs in place of
       separate open runs, stops each settling run once it has held its
       band, and settles both modes in one session. The ``model`` bench
       runs its latency in one paused session, its oscillator points
       without an ngspice reset between them, and a shorter
       ``noise_chain`` run, which ends 4 ns past its slowest first edge.
       The allowance is at most 1.10 times the CPU of a whole run of
       commit a1fd50f, measured side by side (DR-41).
     - The README's CPU table of the side-by-side whole CI runs on 2 cores,
       with earlier runs on 8 cores.
   * - DR-37
     - The model's linear part counted only the sampling delay of half a
       reference period. The feedback path adds its latency from the
       oscillator edge to FB at the PFD (about 0.85 ns through the divider,
       converter, three TSPC stages and pump drivers, of which the TSPC
       stages take 418 to 449 ps at ss), and each varactor gate follows
       VCTL through 14 kOhm and its coupling capacitor (6 to 8 ns). On the
       filter of 35 kOhm and 6.4 pF, whose C2 pole lay 2.3 times above the
       crossover at ss, these took the worst band at ss to about 49.8°
       against the model's 51.64°. The whole-transistor step run undershot
       to -68.9 ps at ss and -59.9 ps at tt, against the model's -46.4 and
       -49.1 ps.
     - high
     - The linear part and the event loop take the feedback latency (run
       ``latency``, summed stage by stage), the delay from the PFD's inputs
       to the pump's switches (``pump_delay``) and the varactor gates'
       lag-lead, fitted from the two oscillator copies of run ``osc_cap``,
       each measured by the bench at its corner. The pump's unit current
       rose 1.30 times, which lifts the detector's gain into the filter to
       about 1.15 at tt, and the filter moved to R 19 kOhm and C1 13.3 pF,
       with the C2 pole about five times above the crossover. An R of
       27 kOhm, as the review proposed, was too fast on that gain (design
       failures, section 1).
     - GoogleTest suites ``LinearDelay`` (linear part), ``Delay`` and
       ``Varactor`` (event loop), and ``StageDelay``, ``LagLead`` and
       ``Undershoot`` (measurement library). Rows ``phase_margin`` and
       ``phase_margin_cold`` (``model`` bench, run ``model_all``). The
       transistors' undershoot against the model's, record lines
       ``step_undershoot_ps`` and ``model_undershoot_ps`` of the ``loop``
       bench (runs ``step`` and ``model_step``). In the whole CI run of
       commit 0c02d90 the bench measures a latency of 478.8 to 768.2 ps
       and a delay to the pump's switches of 378.1 to 642.4 ps over tt, ss
       and ff, the PFD's own delay included, and the least margin is
       60.04°, 60.21° and 58.91° at tt, ss and ff and 60.25° at ss,
       -40 °C. The transistors undershoot to -54.75, -65.70 and -31.90 ps
       and the model to -28.01, -32.36 and -14.53 ps, so the model's loop
       is still the better damped.
   * - DR-38
     - The varactor branch costs its pole in the Kvco path more than its
       share of C2. The oscillator follows the varactors' node,
       VCTL/(1 + s Rb Cv). With 15.09 kOhm read (13 kOhm drawn) and 313 fF
       that pole lies near 34 MHz and costs about 4.5° at 2.9 MHz, and with
       5.8 kOhm read (3 kOhm drawn) about 1.7°, so the 58° of DR-32 was
       wrong. The detector gain that the branch loses (0.888 to 0.655) fits
       about 0.25 pF of the pump's switch-node drains and can be made up by
       current.
     - medium
     - The model carries the branch's pole as a term of its own
       (``varactor.branch_pole_s``), which every bench sets to 0 because
       the branch is not built. The branch at about 3 kOhm drawn, with the
       pump's current raised about 1.69 times in all and its headroom
       checked at the crossing, was not run and stays pending as
       ``varactor_branch``.
     - GoogleTest cases ``LinearDelay.LagLeadAndBranchPolePhase`` and
       ``ParameterFile.MissingOrGarbledDelayAndOffsetFails``. Rows
       ``phase_margin`` and ``phase_margin_cold`` and the stretch row
       ``static_phase`` count the pole once the branch is built.
   * - DR-39
     - With the presets at 0.4 and 0.8 VDD the lock span lies in 0.45 to
       0.75 VDD, inside the straight part of the tuning curve that every
       corner and the cold crossing share, and the bandwidth after trim at
       the crossing was 2.626 to 3.311 MHz. The presets were turned down
       for ``model_agreement`` (25.27 % at tt and 33.36 % at ss), a fault of
       the model, which put the detector's zero at no offset. At tt the
       transistors came to rest at -75 ps and the model at -24 ps, and the
       pump's static offset at the span's top at ss was -83.5 to
       -112.6 ps.
     - high
     - The model takes the pump's zero-charge offset against VCTL, measured
       into the filter as built at the lock VCTL (run ``pump_gain``) and at
       V_L + 0.09 V and V_L + 0.60 V (runs ``pump_zero_0`` and
       ``pump_zero_1``), and its event loop no longer counts the pump's UP
       and DN mismatch a second time. The presets moved to 0.4 and 0.8 VDD,
       which puts the lock span at V_L + 0.09 V to V_L + 0.60 V (0.45 to
       0.75 VDD), and the oscillator's fixed capacitor went from 15.15 to
       15.00 um to keep the bank's margins. The pump's source stack and
       switches were resized for the span's top, with its ceiling clamp
       at about VDD - 0.2 V and a stronger idle buffer. Two shortfalls
       remain open. The source compliance at ss is 1.505 V against the
       1.528 V that the span's top (1.284 V), a 100 K cold drift (0.145 V)
       and 100 mV ask for, and the static phase at the span's bottom is
       52.25 to 79.09 ps against the 40 ps aimed for (``spur`` bench at tt,
       ss and ff in the whole CI run of commit 0c02d90).
     - Rows ``bandwidth_min_cold`` (``model`` bench at ss, -40 °C) and
       ``model_agreement`` (``loop`` bench, runs ``step`` and
       ``model_step``) at the new presets. The ``spur`` bench at both ends
       of the new span (runs ``spur_tone0`` and ``spur_tone1``). The
       ``logic`` bench cases ``drift_100k_top``, a 100 K cold drift after a
       lock at V_L + 0.60 V on the ss tables, in which lock holds, and
       ``drift_100k_top_ceiling``, with the pump's ceiling 25 mV short of
       the drifted lock, in which the loss is flagged and the loop
       recalibrates and locks again. GoogleTest suite ``ZeroOffset``. In
       the whole CI run of commit 0c02d90 the lowest bandwidth after trim
       at the crossing is 2.537 MHz, the agreement is 13.61, 16.67 and
       11.48 % at tt, ss and ff, and the ``spur`` bench on the present
       pump and filter gives a static phase of 52.25 to 79.09 ps at
       V_L + 0.09 V and 23.48 to 32.67 ps at V_L + 0.60 V over tt, ss and
       ff. The ``spur`` bench does not run at ss, -40 °C.
   * - DR-40
     - In the 100 MHz mode (N = 40, 1.25 times Icp) the crossover is
       unchanged but the sampling delay grows from 4 to 5 ns, which costs
       1.0° at 2.8 to 3.0 MHz and 1.27° at 3.52 MHz. The model's 51.64° at
       ss would fall to about 50.6°, and to about 49.97° with the delays of
       DR-37, before the prescaler's own latency.
     - medium
     - The filter and pump of DR-37 come before the mode, which then needs
       1.30 × 1.25 = 1.62 times the former unit current (about 342 µA at
       TRIM 9 at the crossing). The model runs the mode on its own
       parameter file, with the feedback latency measured with RATE high,
       so the prescaler's stages are counted with the rest of the feedback
       path, and with the pump measured with RATE high. Before the mode was
       built, the linear part with a 100 MHz reference, N = 40, 1.25 times
       the pump current and no prescaler gave a least margin of 57.97° at
       ff (record ``pm_min_ref100_deg``, ``model`` bench, run
       ``model_all``, whole CI run of commit 0c02d90).
     - Row ``ref100_phase_margin`` (``model`` bench, run ``model_ref100``)
       at tt, ss and ff, with the latency of run ``latency`` measured with
       RATE high: 59.65°, 59.91° and 57.25° at tt, ss and ff, and 61.27°
       at ss, -40 °C, where no row judges it (whole CI run of commit
       c9e5cd8). The fault ``prescaler_modulus_inverted`` stops every
       bench at the latency run's count of each FB period against the
       ratio, and is caught by the own test ``make check-feedback-ratio``.
       Row ``ref100_bandwidth_min`` of the same run is open at ff
       (2.235 MHz, DR-35).
   * - DR-41
     - The whole CI run of 0376a4f took 229.0 CPU-minutes and 46 min 42 s
       on 8 cores, and 145.2 CPU-minutes and 76 min 30 s pinned to 2 cores
       of the same machine, with the same figures. Runs of the same
       benches took 130.2 and 163.1 CPU-minutes elsewhere on 8 cores, so a
       fixed allowance cannot judge an addition. The 70 CPU-minutes
       estimated for the additions would put a 2-core run near
       105 minutes on this machine and near 118 on a slower one.
     - high
     - CPU is compared on two whole runs side by side, the new main beside
       the main that the work started from, each pinned to two cores at
       the same time, so that the machine's speed and load cancel. The
       settling run moved from TMAX 40 to 160 ps, the oscillator points
       take their frequency over 8 cycles in place of 16, and the step run
       stops a cycle past the later undershoot minimum of the transistors
       and the model.
     - The README's CPU table of the two side-by-side runs.
   * - DR-42
     - With fast devices at 1.89 V, a calibration at 105 °C loses lock at
       -40 °C.
     - medium
     - None in the circuit. Datasheet sections 5.1 and 6.6 narrow the
       drift claim.
     - No bench runs a temperature change after calibration.
