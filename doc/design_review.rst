Design review
=============

The plan of aitlo8 was reviewed before design work by reviewers who had no part in it and who read
only the specification, the locked limits, the plan and the tool notes. Each finding below was worked
through by hand arithmetic on the plan, the plan was fixed, and no requirement was eased. A second
reading of the plan added cases S1 and S2. A second review, after the first circuit, read its netlists,
benches and results and added R10 to R17. A third review, after the specification was built, read and
ran the built design and the plan for what follows it, and added R18 to R22. A fourth review, after the
work on the whole range, read its netlists, records and the plan, and added R23 to R29, of which R26,
the trim's hold over temperature and supply, is not built yet and is not in the table. R30 to R32 are
faults found in the work after that review. The last column names the bench, figure or test in this
project that covers the finding, and says where that cover is still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Baseband sources defined as a cosine from t = 0 charge each coupling capacitor to a
       phase-dependent offset at the operating point, which the eight cells upconvert to fLO (LO
       leakage near 0 dBc with no mismatch).
     - Serious
     - No source is switched on at t = 0. Each coupling capacitor starts with its steady-state
       charge, taken from an AC analysis of the gate networks, and a run that settles for 20 ns and
       then spans half a baseband period measures the offset that the first LO edges leave on each
       gate pair, carries it back to t = 0 with the gate network's time constant and removes it
       before the measured run. A cosine grown from its mean under a smooth envelope with the clock held
       was tried first, and it left the LO leakage at -47.5 dBc at 800 MHz.
     - ``tx400.lo_leak_nominal_dbc`` and ``tx800.lo_leak_nominal_dbc`` at tt with mismatch off, rows
       ``lo_leak_clean`` and ``lo_leak_clean_800`` (at most -60 dBc).
   * - R2
     - Output power 1.2 dB short of budget, and an arm at 1.4 mA cut off at the baseband trough.
     - Serious
     - Arm on-current and gm times Vbb near 2.7 mA, Vbb about half the overdrive, coupling capacitor
       twenty times the gm gate.
     - Rows ``pout_400`` and ``upconvert`` at every corner; ``tx400.arm_trough_ma``.
   * - R3
     - A plain ladder from vss gave DAC steps of 1.6 % to 3.2 % of the triode resistance, so few codes
       met the 0.1 % duty step at 100 MHz.
     - Serious
     - Three permanent triode units, and a ladder on a diode-connected replica of the triode bank with
       graded segments for equal 1.1 % resistance steps (sized by ``design/dac_ladder.py``).
     - Rows ``step100`` and ``step800``; ``dutytrim.resistance_step100_pct`` and
       ``dutytrim.resistance_step800_pct``.
   * - R4
     - The sequencer skipped the fine low-D codes of each bank word.
     - Serious
     - Leave each word at its last D still above the next word's D = 0, enter the next word at D = 0,
       cut points from the corner with the least overlap, restart the count of rising readings at a
       bank change.
     - Row ``sequencer_bench``: the bench drives the sequencer from the model's curve at every corner
       and at 100 and 800 MHz, checks the walk code by code against the cut table, checks that every
       word reached is entered at D = 0, and adds a run whose minimum lies two codes before a cut.
   * - R5
     - A code that swallows the LO pulse keeps the previous code's measure and can pass the trim.
     - Serious
     - A code counts only with exactly one rise and one fall per period on every phase, each measure is
       checked, and the walk toward weaker words stops at a dead D = 0 code.
     - ``tests/test_duty.py::test_missing_pulse_fails``, ``tests/test_trim.py`` (dead codes), and
       row ``duty800`` at the fast corner.
   * - R6
     - Duty measured at vdd/2 misses the switch threshold by 0.3 % to 0.4 % of duty at 200 MHz.
     - Serious
     - Duty is the share of the period in which the mixer arm current exceeds half its on-value, with a
       real mixer cell as the load, in every trim.
     - ``aitlo8/duty.py`` in every trim search, and the goals ``model_hd7_error_*_db`` (model within
       2 dB of the transistors at every corner).
   * - R7
     - Re-trimming the whole circuit in every mismatch sample broke the time budget.
     - Serious
     - Every whole-circuit bench takes its code from the short delay-stage deck at its corner and LO,
       seeded from ``aitlo8/codes.py``, then runs the whole circuit once.
     - CPU seconds printed by every command bench (``trim_cpu_s``, ``whole_cpu_s``), and CI's wall
       time printed at the end of every run.
   * - R8
     - The replica drain sat 0.25 V below the mixer drains, so DIBL raised the arm current by 5 % to
       20 %.
     - Minor
     - The replica drain is held at vdd - 0.15 V.
     - ``tx800.arm_mean_ma`` against ``tx800.arm_target_ma`` at every corner.
   * - S1
     - The delay range runs out where the triode bank is weakest at the top of the band (ss, 1.08 V,
       85 C, 800 MHz) or strongest at the bottom (ff, 1.32 V, -20 C, 100 MHz), which no locked corner
       combines.
     - Serious
     - Run the trim there and keep both cases as rows of the project's configuration.
     - Rows ``duty800_slow_hot`` and ``duty100_fast_cold``.
   * - S2
     - A long or asynchronous tester strobe is taken as the power reading of many trim codes, so the
       sequencer can pass the true minimum without measuring it.
     - Serious
     - A four-phase handshake: synchronise the strobe, capture the power word, drop request, and wait
       for the strobe to fall before the next code. The tester holds the word while the strobe is high.
     - Row ``sequencer_bench``: strobes of up to 6 us with edges off the clock grid, with checks that
       request rises only while the strobe is low and that the code never changes while it is high.
   * - R9
     - A pole at 2 fLO left HD7 short of margin when cap_cmim is 10 % low.
     - Minor
     - The pole sits near 1.5 fLO at 200 MHz (filter code 15).
     - Row ``hd7_200`` at the fast corner.
   * - R10
     - A finer resistance step still missed the 0.1 % duty step at 100 MHz, because the delay on the
       100 MHz bank word moves up to 1.7 times as fast as the triode resistance.
     - Serious
     - The ladder is graded from a delay sweep on bank word 1 at the corner where the delay is steepest
       against the resistance, at 0.8 % of the resistance-dependent delay a step
       (``design/dac_ladder.py --sweep``).
     - Rows ``step100`` and ``step800`` at every corner, on the extracted array.
   * - R11
     - Code 0 gave 42.4 % at 800 MHz at slow, so no code reached 43.65 %, and a ladder referred to an
       rppd resistor cannot help at the locked corners.
     - Serious
     - A stronger delay PMOS and a slower fall of the delay node lower the fixed skew, and four
       permanent units of a weaker triode unit centre the bank on the binding pair (slow at 800 MHz,
       fast at 100 MHz).
     - Rows ``duty800`` and ``duty100`` at every corner, ``dutytrim.code0_duty800_pct`` and
       ``dutytrim.weakest_duty100_pct`` with rows ``code0_800`` and ``weakest_100``, and the crossed
       rows ``duty800_slow_hot`` and ``duty100_fast_cold``.
   * - R12
     - CI's CPU time would not fit a smaller machine and grows with every part still to come.
     - Serious
     - Every run is counted in clock cycles at measured rates, the trim searches are capped at 8 probes
       at 100 MHz and 5 elsewhere, and the cost per clock cycle is cut where every figure keeps its
       resolution.
     - The CPU and wall time that ``.ci/run`` prints, and the README's cost table.
   * - R13
     - Extraction carries no process gradient, so a delay-spread row cannot see the common centroid,
       and unequal joins between the halves of a unit put several picoseconds of spread on one phase.
     - Serious
     - Every join, ph input and lo output is routed to the same length, the row runs nominal, and a unit
       test checks the placement. Each unit is split into a timing half (input inverter, delay
       inverter, triode bank, first buffer stage) and a driver half, so the mirrored order centres each
       unit, while the timing devices of one unit sit in one half.
     - Row ``delay_spread`` in ``signoff/delay_array.toml``, LVS, ``tests/test_layout.py`` and the
       planted fault ``tests/faults/open_vdac_strap.patch``.
   * - R14
     - The sequencer's wait for vdac was sized at the cold slow corner, where the switch tree is not
       slowest.
     - Minor
     - The wait is sized at ss, 1.08 V, 85 C with margin.
     - Row ``vdac_settle`` of ``bench/vdac_settle.sp`` at ss, 1.08 V, 85 C, against the sequencer's
       wait of 450 clock cycles.
   * - R15
     - The arm's trough current read 0 mA in a mismatch sample whose arm still carried 0.545 mA,
       because a sample counted as on only above a tenth of the window's peak.
     - Minor
     - Each LO period is judged against its own level.
     - ``tests/test_arm.py`` with a 10:1 envelope.
   * - R16
     - The one-period window at 800 MHz shows a floor near -60 dBc around the carrier.
     - Minor
     - One run with a longer start, recorded in the design notes.
     - The recorded run in the design notes.
   * - R17
     - The noise estimate with the LO frozen leaves out the baseband noise that the mixers upconvert.
     - Minor
     - The model folds the arm noise of a ``.noise`` run of the gate network and arm, at every
       multiple of fLO away from fLO + 35 MHz, through the switching pulse that it measures.
     - ``model.noise_dbchz`` with its parts ``noise_arms_dbchz`` and ``noise_load_dbchz``, against
       the noise deck's figure.
   * - R18
     - A servo on the triode gate can only weaken the bank, because code 0 already puts the gates at
       vss. At ss, 1.08 V, 85 C code 0 gave 43.01 % at 800 MHz, and a servo set for that case would have
       made the locked slow corner 1.5 times weaker. A servo on rppd also pairs the resistor's corners
       the wrong way with the locked corners.
     - Serious
     - The triode devices are twice as wide, so the servo's gate keeps 0.110 V above vss at ss, 1.08 V,
       85 C with rppd at its low corner. The servo (``design/servo.sp``) holds one triode unit at the
       resistance of an rppd reference chosen inside the window that both range ends allow at both
       resistor corners, and its output is the foot of the DAC ladder. Its loop is shown with vdac's
       load at code 0, and vdac's settling with the servo is inside the sequencer's wait.
     - Rows ``duty800_slow_hot``, ``duty100_fast_cold``, ``step800_slow_hot``, ``step100_fast_cold``,
       ``code0_800_slow_hot`` and ``weakest_100_fast_cold``; the locked trim rows and ``code0_800`` and
       ``weakest_100``; row ``servo_pm`` of ``bench/servo_loop.sp``; row ``vdac_settle``; the trims at
       five crossed conditions in ``doc/crossed_corners.rst``.
   * - R19
     - The step budget was set on the 100 MHz word, while the 800 MHz word binds. With the slowed fall,
       the resistance-dependent rise at 800 MHz is 79.4 ps plus 53 to 78 ps, so 0.8 % a step gives
       0.086 % at slow and 0.089 % at ss, 1.08 V, 85 C, and a 1.1 % step would give about 0.118 %.
     - Serious
     - The step is budgeted on the 800 MHz word at the slowest condition, at about 0.08 % on the
       extracted array, so the ladder cannot be coarsened to widen the range.
     - Row ``step800`` at every locked corner and the crossed step rows at ss, 1.08 V, 85 C and ff,
       1.32 V, -20 C.
   * - R20
     - A layout key on the single mixer cell would repeat one extracted cell eight times and never show
       the cell order, the output bus or the LO routing, and a new leaf in place of the eight instances
       would leave the LO-order and arm faults patching netlists that are no longer simulated.
     - Serious
     - The drawn mixer block is a one-block file of its own that the top cell instantiates and that
       sign-off lists in place of its parts, with the faults re-aimed at what is simulated.
     - Not built yet. The output side is still schematic, and both faults still patch the simulated
       netlists (``tests/faults/lo_reversed.patch``, ``tests/faults/mixer_arm_narrow.patch``).
   * - R21
     - A power-down that gates both clock chains leaves ck equal to ckb, so every latch is transparent
       and the ring oscillates or sits at mid-rail, where the delay units' input inverters draw crowbar
       current. An asynchronous release gives a runt first pulse.
     - Serious
     - Stop with ck low and ckb high, hold one latch with a reset pair, retime the release to the
       clock, and bench the wake-up from power-down by transient with no ``.ic``.
     - Not built yet. aitlo8 has no power-down pin so far.
   * - R22
     - The rows planned after the specification did not fit CI. A whole-circuit wake-up over 15 us costs
       190 to 600 CPU-minutes, and the whole-circuit benches at every crossed condition about 90.
     - Serious
     - The crossed, band and yield runs stay outside CI as make targets with their runs recorded, CI
       adds one output-power row at the worst condition, every new row is counted in clock cycles
       before it lands, and every ngspice run of a command bench takes one of as many slots as the
       machine has cores, so the benches' own pools inside sign-off's parallel jobs never run more
       ngspice processes together than there are cores. Sign-off's plain decks, which are short, are
       not counted in the slots.
     - The CPU and wall time that ``.ci/run`` prints and the README's cost table; ``make crossed`` and
       the band target with their records in ``doc/``; ``tests/test_ngspice.py`` for the slots.
   * - R23
     - A wider gm device that gave +0.30 dBm at 800 MHz at ss, 1.08 V, 85 C was withdrawn because the
       model's trimmed HD7 at slow then sat 2.02 dB from the transistors, so the specification's output
       power failed inside its range (-0.80 dBm there with the 40 um device).
     - Serious
     - The model follows the circuit. The gm device is 100 um by 0.2 um with a 2.4 pF coupling capacitor and
       shielded replica mirrors centred at the mixer's drain level, and the model was mended term by term
       against a converged reference (design notes, Model on the wider device).
     - Rows ``upconvert_slow_hot`` and ``pout_400_slow_hot``; the model goals at tt, slow and fast.
   * - R24
     - Five of fifteen crossed whole-circuit runs stopped when their trim search ran out of probes, one
       of them the specification's 400 MHz output power at ss, 1.08 V, 85 C, and were not repeated.
     - Serious
     - The 400 MHz output power there is a CI row, the make targets cap their searches at ten probes,
       two bank words, and the crossed and band cells are run again on the final design.
     - Row ``pout_400_slow_hot``; the crossed corners document (Whole circuit on the final design) and
       the band record (Results on the final design), where every cell holds figures.
   * - R25
     - LO leakage with mismatch off, a figure a matched circuit cannot make because half a baseband
       period swaps every arm pair and both outputs, read -49 dBc at 800 MHz and bounded the gm
       device's width. The gate-offset fit took 7 LO-period means inside the start transient.
     - Serious
     - The offsets are fitted over half a baseband period after the 20 ns start, with their decay
       through the gate network's time constant, and removed at t = 0 (design notes, Gate offsets over
       half a baseband period). The chokes start at their running mean, read from the same run (design
       notes, Chokes started at their running mean). At ff, 1.32 V, 85 C with wcs passives 400 MHz
       reads -60.3 dBc, 0.3 dB inside the aim.
     - Rows ``lo_leak_clean`` and ``lo_leak_clean_800`` (at most -60 dBc, mismatch off);
       ``tests/test_offsets.py``; the crossed record (Whole circuit on the final design).
   * - R27
     - A met goal would have gone pending to make room for the better device, against the rule that a
       row once met fails CI when missed.
     - Serious
     - The device and the mended model land together, and no met row or goal went to the pending list.
     - The model goals at tt, slow and fast and ``upconvert_slow_hot`` in CI.
   * - R28
     - The whole-circuit reference of the model's comparison capped its step at a 128th of the LO period
       and was never converged, while HD7 near 43.65 % moves about 1.1 dB per 0.1 % of duty.
     - Serious
     - Fixed-code runs of tx200 at finer steps and at reltol 1e-4 moved HD7 at slow by 0.95 dB and at tt
       by nothing. The whole circuit runs at 1/512 of the LO period up to 200 MHz (design notes, Time step
       of the whole circuit).
     - The runs in that design note; ``tests/test_transmitter_options.py`` for the fixed-code mode and
       the step.
   * - R29
     - Seeds derived from duty laws missed by up to two bank words, the laws were fitted on the old
       device, and a device change moves every answer, so the new searches would run out of probes.
     - Serious
     - Every CI seed was found again by searches on the kept device, in the commit that changed it, and
       the crossed seeds by the crossed searches on it. The duty laws and the cut table are refitted on
       the kept device (design notes, Duty laws and cut table on the wider gm device).
     - CI's searches, which end within their caps; the crossed searches, each within three or four
       probes; the sequencer bench and ``make rtl-check`` on the new cut table.
   * - R30
     - At 100 MHz word 0 at D = 0 lay below word 1 at D = 31, leaving 0.19 % of duty without a code at
       1.08 V and 85 C.
     - Serious
     - Permanent leg of 4.5 units, larger upper DAC steps.
     - Row ``overlap100``.
   * - R31
     - The cut table, written from the duty laws, let the 800 MHz walk drop up to 0.31 % at odd words.
     - Minor
     - Cut table written from transistor duties at both ends of each cut.
     - Row ``cutjump800``.
   * - R32
     - The datasheet let one trim serve the range; a code held from 1.2 V, 27 C fails -38 dBc at ss,
       1.08 V, -20 C.
     - Serious
     - Trim at the supply and temperature of use.
     - Datasheet, Trim procedure.
