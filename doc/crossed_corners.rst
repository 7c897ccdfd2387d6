Crossed corners
===============

aitlo8 is signed off at three locked corners: tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, resistors
and capacitors wcs) and fast (ff, 1.32 V, 85 C, resistors and capacitors bcs). The specification allows
any supply from 1.08 V to 1.32 V and any temperature from -20 C to 85 C, and the kit's passive corners
move apart from its transistor corners, so the locked corners do not combine every worst case. Each
block's shortest bench is therefore also run at five crossed conditions, outside CI, and so is the whole
circuit at 200, 400 and 800 MHz.

Conditions
----------

=========  =======  ======  ======  ===========  ================================
Name       Process  Supply  Temp.   Res. & cap.  Corner
=========  =======  ======  ======  ===========  ================================
slow_hot   ss       1.08 V  85 C    wcs          slow
fast_cold  ff       1.32 V  -20 C   bcs          fast
fast_low   ff       1.08 V  85 C    bcs          fast_low, of the crossed set
slow_bcs   ss       1.08 V  -20 C   bcs          slow_bcs, of the crossed set
fast_wcs   ff       1.32 V  85 C    wcs          fast_wcs, of the crossed set
=========  =======  ======  ======  ===========  ================================

Every run names its corner and gives both the supply and the temperature with ``--at``. A row with a
temperature of its own, such as duty800_slow_hot, would otherwise add a run at that temperature.

The two passive crossings need corners that the locked limits do not define. The run writes them into
``build/crossed/aitlo8_crossed.toml``, which includes ``signoff/aitlo8.toml`` and adds the corners
slow_bcs and fast_wcs. Nothing is written under ``signoff/``, because CI runs every configuration there.
fast_low is the fast corner at 1.08 V, and it is added there under a name of its own as well. The trim
search takes its starting code from ``aitlo8/codes.py`` by corner, temperature and LO, not by supply,
so a seed for fast_low under the name fast would also move the seed of the locked fast corner.

Running the benches
-------------------

You run every bench at every condition with::

    make crossed

The target calls ``python -m aitlo8.crossed``, which runs one ``signoff sim`` for each condition and keeps
its results in ``build/crossed/NAME/`` and its output in ``build/crossed/NAME.log``. It then collects the
row tables of all conditions in ``build/crossed/summary.md``. Every row of the configuration whose bench
runs is judged at the condition, so a missed row shows as missed there, and the target exits non-zero.
``CROSSED_BENCHES`` picks the benches and ``JOBS`` the number of cores (2 by default). With eight cores
the trim searches run four conditions at a time::

    make crossed CROSSED_BENCHES="trim100 trim800" JOBS=8

Each trim search costs 2 to 8 CPU-minutes at one condition when its seed lies within a code or two
of the answer, the probe of its range end included. The whole-circuit benches run with::

    make crossed CROSSED_BENCHES="tx200 tx400 tx800" JOBS=2

They take their trim seeds at 200 and 400 MHz from rows of ``aitlo8/codes.py`` for each condition, and
their cost is given under Whole circuit.

Benches
-------

Each block is judged on its shortest bench that carries a row, and the whole circuit on its own three
benches.

===================  ===================  ===============================================================
Block                Bench                Why this bench
===================  ===================  ===============================================================
divider              divider              Sweeps the clock from 400 MHz and from 3.2 GHz upwards, and
                                          gives the highest clock that the ring divides by four.
                                          About 50 CPU-seconds.
replica              loop, startup        Loop phase margin and start-up after a supply ramp, a few
                                          seconds each.
mixer                noise                The only short deck with all eight cells biased by the
                                          replica and loaded as in the top cell. A few seconds.
filter               filter               AC deck of the top cell with the clock held, the output load
                                          and each band's filter code. It reads the output capacitance,
                                          the pole with 50 Ohm and the attenuation at 7 fLO, which say
                                          more about the filter than the noise deck does. A few seconds.
delay_array and dac  trim100, trim800     The trim searches at 100 and 800 MHz. No shorter bench reads
                                          the duty at the mixer switch.
whole circuit        tx200, tx400, tx800  The trim search at the bench's LO, then one transient of the
                                          whole circuit: output power, harmonics, image, LO leakage,
                                          supply power and arm current.
===================  ===================  ===============================================================

Results
-------

Every block bench ran again at the five conditions on the final design (100 um by 0.2 um gm device,
triode servo), with the array extracted and every other block from its schematic, mismatch off, on
commit cc55d39, one ``signoff sim`` a condition with the search cap of the make targets, for example::

    AITLO8_PROBE_CAP=10 signoff sim build/crossed/aitlo8_crossed.toml divider loop startup noise \
        arm_op filter servo_loop vdac_settle trim100 trim800 --corner fast --at temp=-20 --at vdd=1.32 \
        --samples 0 -j 2 --out build/crossed_blocks/fast_cold

These are the benches of ``make crossed`` without the whole circuit, run by hand into a folder of their
own because the whole-circuit runs of ``make crossed`` were using ``build/crossed`` at the same time. The
locked column gives the range over tt, slow and fast from the CI run on commit 6c33a01, which simulated
the same netlists (vdac_settle is a row at ss, 1.08 V, 85 C only). Every row holds at every condition.

The permanent leg of four and a half units and the DAC with larger upper steps (design notes, Bank words
1 and 0 at 100 MHz) moved the trims and the servo's load, so the servo loop and the trims ran again at
the five conditions on commit 98f0408 with::

    make crossed CROSSED_BENCHES="servo_loop trim100 trim800" JOBS=8

Their rows below come from that run. The other benches hold neither the bank nor the ladder in a way
that moves with the trim code (the filter and noise decks see the array with the clock held), and they
were not run again. vdac_settle was not run again at the crossed conditions either, and CI runs it on the
new ladder at ss, 1.08 V, 85 C.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - Locked corners
     - slow_hot
     - fast_cold
     - fast_low
     - slow_bcs
     - fast_wcs
     - Result
   * - divider_fmax (GHz)
     - at least 4.0
     - 4.0 to 4.8
     - 4.0
     - 4.8
     - 4.8
     - 4.0
     - 4.8
     - held
   * - loop_pm (deg)
     - at least 60
     - 78.9 to 90.0
     - 83.0
     - 81.7
     - 80.2
     - 81.8
     - 78.6
     - held
   * - startup (us)
     - at most 20
     - 6.3 to 15.6
     - 12.4
     - 7.9
     - 6.4
     - 8.0
     - 12.2
     - held
   * - servo_pm (deg)
     - at least 60
     - 70.6 to 74.4
     - 70.4
     - 75.3
     - 69.9
     - 71.6
     - 72.9
     - held
   * - vdac_settle (ns)
     - at most 2250
     - 1096 (slow at 85 C)
     - 1096
     - 915
     - 776
     - 892
     - 1201
     - held
   * - noise_35m (dBc/Hz), stretch
     - at most -140
     - -155.4 to -153.8
     - -155.3
     - -153.8
     - -154.6
     - -155.3
     - -153.9
     - held
   * - filter_200 (dB)
     - at least 7.6
     - 10.8 to 12.0
     - 12.0
     - 10.7
     - 10.8
     - 10.8
     - 12.0
     - held
   * - duty100 of trim100 (%)
     - 43.60 to 43.70
     - 43.629 to 43.665
     - 43.664
     - 43.624
     - 43.654
     - 43.659
     - 43.662
     - held
   * - step100 of trim100 (%)
     - at most 0.1
     - 0.054 to 0.059
     - 0.063
     - 0.078
     - 0.050
     - 0.049
     - 0.058
     - held
   * - weakest_duty100 of trim100 (%)
     - at most 43.0
     - 33.53 to 41.27
     - 38.21
     - 40.68
     - 42.10
     - 38.86
     - 38.06
     - held
   * - duty800 of trim800 (%)
     - 43.60 to 43.70
     - 43.644 to 43.682
     - 43.641
     - 43.644
     - 43.636
     - 43.643
     - 43.631
     - held
   * - step800 of trim800 (%)
     - at most 0.1
     - 0.065 to 0.083
     - 0.060
     - 0.084
     - 0.082
     - 0.071
     - 0.084
     - held
   * - code0_duty800 of trim800 (%)
     - at least 44.3
     - 45.41 to 49.52
     - 45.87
     - 49.65
     - 48.72
     - 47.48
     - 48.58
     - held

A divider figure of 4.8 GHz is the top of its sweep, so the ring may divide faster still. The trim rows
are judged against the limits of the rows duty100_fast_cold, step100_fast_cold, weakest_100_fast_cold,
duty800_slow_hot, step800_slow_hot and code0_800_slow_hot, which hold the trims at the two binding
crossed conditions in CI. The locked column of the trim rows comes from ``signoff sim
signoff/aitlo8.toml dutytrim --corner C`` at tt, slow and fast with the triode servo (see the design
notes, Trim over the whole range).

Trim searches
-------------

The ten searches are the trim100 and trim800 benches of the runs above. The code is c = 32 (31 - S) + D.
The step is the larger duty change to the two D neighbours in the same bank word. Each search also
probes its end of the range once (code 0 at 800 MHz, code 1023 at 100 MHz), which the probe count leaves
out. CPU time is the search's own ngspice time, range end included, as the bench prints it, with up to
eight runs sharing the machine's cores.

.. list-table::
   :header-rows: 1

   * - Condition
     - LO
     - Code (S, D)
     - Duty
     - Step
     - Probes
     - CPU
   * - slow_hot
     - 100 MHz
     - 921 (3, 25)
     - 43.664 %
     - 0.063 %
     - 3
     - 164 s
   * - slow_hot
     - 800 MHz
     - 142 (27, 14)
     - 43.641 %
     - 0.060 %
     - 3
     - 72 s
   * - fast_cold
     - 100 MHz
     - 983 (1, 23)
     - 43.624 %
     - 0.078 %
     - 3
     - 173 s
   * - fast_cold
     - 800 MHz
     - 523 (15, 11)
     - 43.644 %
     - 0.084 %
     - 3
     - 74 s
   * - fast_low
     - 100 MHz
     - 1001 (0, 9)
     - 43.654 %
     - 0.050 %
     - 3
     - 202 s
   * - fast_low
     - 800 MHz
     - 410 (19, 26)
     - 43.636 %
     - 0.082 %
     - 3
     - 80 s
   * - slow_bcs
     - 100 MHz
     - 941 (2, 13)
     - 43.659 %
     - 0.049 %
     - 3
     - 188 s
   * - slow_bcs
     - 800 MHz
     - 294 (22, 6)
     - 43.643 %
     - 0.071 %
     - 3
     - 82 s
   * - fast_wcs
     - 100 MHz
     - 943 (2, 15)
     - 43.662 %
     - 0.058 %
     - 3
     - 179 s
   * - fast_wcs
     - 800 MHz
     - 394 (19, 10)
     - 43.631 %
     - 0.084 %
     - 3
     - 84 s

The seed rows in ``aitlo8/codes.py`` hold the codes that searches with a cap of ten probes found on the
same array, so every search here ended in three probes. At fast_cold and 800 MHz the upper taps of the
ladder step by 0.11 %, and the search from the seed of the earlier array (word 16) ran out of ten probes
between upper taps of words 16 and 17. From word 14 it found the code above, on the lower taps of word
15.

Findings
--------

With the triode servo (design notes, Trim over the whole range) and the 100 um gm device every trim
meets its duty and step limits at the five conditions, and the range ends keep their margins: code 0
gives 45.87 % or more at 800 MHz (slow_hot), and the weakest code 42.10 % or less at 100 MHz (fast_low).
The tightest figures are the 800 MHz steps at fast_cold and fast_wcs, 0.084 %, and the code found at
fast_cold and 100 MHz, 0.026 % from 43.65 %.

Bank words 1 and 0 overlap at 100 MHz at every condition run. The overlap bench read words 1 to 4
against the next weaker word at fast_low, slow_hot and fast on commit d211999, from a configuration
under ``build/`` that includes ``signoff/aitlo8.toml``, adds the crossed corners as
``aitlo8/crossed.py`` writes them and runs ``python3 -m aitlo8 overlap 100 --words 1,2,3,4``, for
example::

    signoff sim build/overlap_words.toml overlap_words --corner fast_low --at temp=85 --at vdd=1.08 \
        --samples 0 --out build/overlap/fast_low

.. list-table::
   :header-rows: 1

   * - Condition
     - Words 1 and 0
     - Words 2 and 1
     - Words 3 and 2
     - Words 4 and 3
   * - fast_low
     - 2.64 steps (0.182 %)
     - 10.55 steps
     - 8.32 steps
     - 12.69 steps
   * - slow_hot
     - 3.47 steps (0.333 %)
     - 11.13 steps
     - 9.16 steps
     - 13.50 steps
   * - fast
     - 4.10 steps (0.317 %)
     - 12.10 steps
     - 9.71 steps
     - 14.18 steps

Each step is the last DAC step of the stronger word. fast_low, ff at 1.08 V and 85 C, gives the least
overlap, because the servo holds the triode resistance at a small drain voltage and at low supply with
ff devices the delay follows the DAC more weakly than at the corner where the ladder was graded. The
pairs of higher words step from more units, so their ratio is smaller still.

The divider's toggle limit follows the process and the supply, not the temperature or the passives. At
ss and 1.08 V it divides at 4.0 GHz and not at 4.4 GHz, at -20 C and at 85 C and with either passive
corner. Every other condition divides at 4.8 GHz.

The replica's phase margin stays within 78.6 to 83.0 degrees. Its settling time is longest where the
passives are wcs (12.2 us and 12.4 us), because the resistor and capacitor of the vbias filter are then
largest. The arm current on the operating-point deck (arm_op) lies within -0.72 % (slow_bcs) and
+0.74 % (fast_wcs) of its 2.7 mA target, inside the 1 % budget, and its trough with the baseband at its
swing is least at fast_cold, 0.108 mA (design notes, Arm trough at ff, 1.32 V, -20 C).

The filter follows the capacitor corner alone. With bcs capacitors the 200 MHz pole sits at 1.68 fLO and
the 400 MHz pole at 2.01 fLO, so the 400 MHz band leaves the planned range of 1.5 to 2 fLO at the fast
corner and at every bcs crossing, by little. With wcs capacitors the 200 MHz pole falls to 1.39 fLO. The
attenuation at 7 fLO with the 200 MHz code is at least 10.7 dB everywhere, against the 7.6 dB of the
filter_200 row.

The noise deck's plain operating point left the divider on its metastable point, with true and
complement latch outputs equal, at the three locked corners and at four of the five conditions. Cells
1, 3, 5 and 7 conducted there. Cells k and k + 4 then share each baseband pin, and the noise of the
1 kOhm sources cancels at the differential output, so the figure read about 9 dB low (-165.1 to
-163.4 dBc/Hz at the locked corners). At slow_bcs the ring settled on its cycle with cells 0 to 3
conducting, which is why that condition alone read -156.2 dBc/Hz.

The deck now takes its operating point from a 20 us transient (ngspice's ``optran``) that starts from
the divider's cycle state as an ``.ic``, with cells 4 to 7 conducting as in the whole-circuit benches.
It stops with an error unless exactly cells 4 to 7 conduct and every mixer gate sits within 0.5 mV of
vbias. Its trim pins carry the tt code of the 400 MHz band (bank word 12, DAC word 10). The figure now
read -155.1 dBc/Hz at tt, -156.4 dBc/Hz at slow and -154.6 dBc/Hz at fast when it was made; on the
final design the CI run on commit 6c33a01 reads -154.2, -155.4 and -153.8 dBc/Hz, and the crossed runs
above -155.3 to -153.8 dBc/Hz, still 13.8 dB inside the stretch limit. A 40 us transient
at slow moves the figure by 0.01 dB. The deck costs about 75 CPU-seconds at each corner, against about
12 s with the plain operating point.

Whole circuit
-------------

The whole-circuit benches ran once at each condition with
``make crossed CROSSED_BENCHES="tx200 tx400 tx800" JOBS=2`` on commit 53b12d6, with the array extracted
and every other block from its schematic, mismatch off. Each run trims at its own condition and LO and
then simulates one baseband period of the whole circuit. The arm figures belong to cell 0, against
M K ibias = 2.7 mA. The limits are those of the specification: output power at least 0 dBm at 400 and
800 MHz, HD7 and HD9 at most -38 dBc at 200 MHz, HD3, HD5, the image and LO leakage at most -40 dBc at
400 MHz. The other entries have no limit and are given for the band.

Note that commit 53b12d6 is not the present design. It has the delay array and DAC from before the
triode servo, so the 800 MHz trim at slow_hot stops at code 0 (42.94 %), and it has the 60 um by 0.16 um
gm device with the shielded replica mirrors, which were withdrawn afterwards (design notes, Gm device
withdrawn). The present design, with the servo and the 40 um by 0.2 um device, is under Whole circuit on the
present design.

.. list-table::
   :header-rows: 1

   * - Condition
     - LO (MHz)
     - Code, duty (%)
     - Pout (dBm)
     - HD3 (dBc)
     - HD5 (dBc)
     - HD7 (dBc)
     - HD9 (dBc)
     - Image (dBc)
     - LO leakage (dBc)
     - Power (mW)
     - Arm mean (mA)
     - Arm trough (mA)
   * - slow_hot
     - 200
     - 660, 43.650
     - +0.58
     - -86.0
     - -86.6
     - -52.4
     - -44.9
     - -78.4
     - -66.6
     - 22.7
     - 2.752 (+1.9 %)
     - 0.571
   * - slow_hot
     - 400
     - 249, 43.644
     - +0.82
     - -82.1
     - -89.2
     - -44.5
     - -42.8
     - -85.5
     - -67.2
     - 23.9
     - 2.728 (+1.0 %)
     - 0.571
   * - slow_hot
     - 800
     - 0, 42.941
     - +0.30
     - -84.3
     - -86.7
     - -37.4
     - -39.1
     - -69.6
     - -45.6
     - 26.0
     - 2.661 (-1.4 %)
     - 0.559
   * - fast_cold
     - 200
     - 924, 43.674
     - +4.08
     - -83.9
     - -84.3
     - -45.7
     - -46.1
     - -69.1
     - -59.9
     - 31.5
     - 3.075 (+13.9 %)
     - 0.264
   * - fast_cold
     - 400
     - 784, 43.638
     - +4.10
     - -78.1
     - -83.5
     - -40.4
     - -44.6
     - -69.6
     - -62.0
     - 33.3
     - 3.027 (+12.1 %)
     - 0.261
   * - fast_cold
     - 800
     - 543, 43.642
     - +3.59
     - -74.4
     - -90.8
     - -41.3
     - -42.5
     - -86.4
     - -60.8
     - 37.4
     - 2.937 (+8.8 %)
     - 0.255
   * - fast_low
     - 200
     - 796, 43.642
     - +1.78
     - -80.0
     - -88.4
     - -47.0
     - -44.4
     - -67.1
     - -58.2
     - 23.5
     - 2.849 (+5.5 %)
     - 0.539
   * - fast_low
     - 400
     - 558, 43.639
     - +1.83
     - -77.0
     - -87.7
     - -42.0
     - -43.5
     - -66.9
     - -62.7
     - 24.8
     - 2.815 (+4.3 %)
     - 0.532
   * - fast_low
     - 800
     - 203, 43.636
     - +1.36
     - -73.1
     - -89.6
     - -41.7
     - -41.7
     - -74.8
     - -45.0
     - 27.6
     - 2.733 (+1.2 %)
     - 0.519
   * - slow_bcs
     - 200
     - 714, 43.661
     - +2.13
     - -81.0
     - -89.3
     - -50.3
     - -44.9
     - -76.7
     - -62.8
     - 22.8
     - 2.762 (+2.3 %)
     - 0.360
   * - slow_bcs
     - 400
     - 396, 43.673
     - +2.22
     - -81.0
     - -88.3
     - -42.5
     - -42.1
     - -87.7
     - -66.0
     - 24.0
     - 2.731 (+1.1 %)
     - 0.353
   * - slow_bcs
     - 800
     - 99, 43.638
     - +1.76
     - -82.0
     - -84.9
     - -39.7
     - -40.3
     - -73.9
     - -46.4
     - 26.5
     - 2.680 (-0.7 %)
     - 0.358
   * - fast_wcs
     - 200
     - 875, 43.659
     - +2.42
     - -79.3
     - -84.9
     - -48.2
     - -46.9
     - -66.4
     - -59.7
     - 30.8
     - 3.000 (+11.1 %)
     - 0.461
   * - fast_wcs
     - 400
     - 688, 43.627
     - +2.60
     - -74.8
     - -82.9
     - -42.8
     - -44.9
     - -63.0
     - -57.9
     - 32.6
     - 2.960 (+9.6 %)
     - 0.461
   * - fast_wcs
     - 800
     - 450, 43.633
     - +2.11
     - -72.8
     - -90.0
     - -43.4
     - -42.9
     - -68.2
     - -58.5
     - 36.9
     - 2.875 (+6.5 %)
     - 0.454

With mismatch off every limit of the specification holds at the five conditions. The worst HD7 or HD9
at 200 MHz is -44.4 dBc (HD9 at fast_low), and at 400 MHz the worst HD3 is -74.8 dBc, the worst image
-63.0 dBc and the worst LO leakage -57.9 dBc, all at fast_wcs. That LO leakage lies above the -60 dBc of
the project's row lo_leak_clean, which holds the baseband start at tt only, so ``make crossed`` reports
that row as missed at fast_wcs and exits non-zero. No run of the earlier circuit covered fast_wcs.

Output power is lowest at slow_hot, where the gm device gives the least transconductance at its fixed
current: +0.58 dBm at 200 MHz, +0.82 dBm at 400 MHz and +0.30 dBm at 800 MHz. The 800 MHz figure is
held in CI by the row upconvert_slow_hot of ``signoff/aitlo8.toml``. That row adds one tx800 run at
ss, 1.08 V, 85 C to every CI run: two trim probes (26 clock cycles, 65 CPU-seconds) and the whole
circuit (226 clock cycles, 203 CPU-seconds), 4.5 CPU-minutes in all. A trim that reaches 43.65 % there
will need about one probe more.

At slow_hot and 800 MHz the trim fails as recorded under Trim searches. The search stops at code 0,
which gives 42.941 % at the mixer switch on this circuit, and the whole circuit runs at that code. HD7
there reads -37.4 dBc, which the specification does not limit at 800 MHz. A trimmed duty of 43.65 %
would add about 0.1 dB of output power, from the fundamental of the pulse. These figures come from the circuit of the design notes
(Output power over the range). Before that change the same condition gave -0.86 dBm at 800 MHz and
-0.35 dBm at 400 MHz.

The LO leakage at 800 MHz, with mismatch off, lies between -60.8 and -45.0 dBc. It is a tone at fLO
that grows with the gm device's width (design notes). The specification limits LO leakage at 400 MHz
only, where it reads -67.2 to -57.9 dBc here.

The arm mean reads 2.661 to 3.075 mA against 2.7 mA, and it falls from 200 MHz to 800 MHz at every
condition. That figure holds the square-law rise of the mean current under the baseband swing and the
median of a pulse whose rising edge the trim slows, so it is not the replica's error (design notes, Arm
current of the whole-circuit benches). On the operating-point deck the replica itself holds the arm
within -0.7 % to +0.8 % of 2.7 mA at every condition with the mixer drains at vdd - 0.05 V. The trough
stays at or above 0.255 mA, so no arm cuts off.

The seeds at 200 and 400 MHz were first estimated from the model's duty laws at 100 and 800 MHz, scaled
at each condition to the codes of the crossed trim searches. At slow_hot and 400 MHz that estimate (bank
word 26, DAC word 26) read 44.247 %, and the search stopped at its cap of five probes. Codes 248 to 250
and 252 read 43.667, 43.622, 43.575 and 43.484 % there, and the next seed was taken from them. The
seeds in ``aitlo8/codes.py`` now hold the codes found in the runs above, and every search in the table
took two to five probes. The 800 MHz searches found the codes of the Trim searches table or a
neighbour of them (543 at fast_cold, 203 at fast_low), because the duty is read from the arm current,
whose pulse the wider gm device changes a little.

Cost
~~~~

CPU time on one thread, as the benches print it. The trim figure covers the probes of the search (13
clock cycles a probe at 800 MHz, 9 below), and the whole-circuit figure the coupling analysis, the
gate-offset run and the transient (178, 194 and 226 clock cycles of the 4 fLO clock at 200, 400 and
800 MHz).

.. list-table::
   :header-rows: 1

   * - Condition
     - tx200, trim and whole (s)
     - tx400, trim and whole (s)
     - tx800, trim and whole (s)
     - Whole circuit a clock cycle, 200/400/800 MHz (s)
   * - slow_hot
     - 372 and 362
     - 171 and 286
     - 65 and 203
     - 2.03, 1.47, 0.90
   * - fast_cold
     - 332 and 745
     - 229 and 617
     - 72 and 366
     - 4.18, 3.18, 1.62
   * - fast_low
     - 265 and 489
     - 174 and 342
     - 99 and 251
     - 2.75, 1.76, 1.11
   * - slow_bcs
     - 245 and 380
     - 175 and 244
     - 94 and 225
     - 2.13, 1.26, 1.00
   * - fast_wcs
     - 258 and 547
     - 201 and 417
     - 100 and 259
     - 3.07, 2.15, 1.15

The fifteen runs took 143 CPU-minutes and 78 minutes of wall time on two cores.

Whole circuit on the present design
-----------------------------------

The whole-circuit benches ran again at every condition on the present design (triode servo, 40 um by
0.2 um gm device) with ``python -m aitlo8.crossed --bench tx200 tx400 tx800 --jobs 15`` on commit 30ce97b,
whose netlists are those of the CI run on commit a40790a (transistors, array extracted, mismatch off,
about 20 minutes of wall time on eight cores with every ngspice run in one of eight slots). Each cell
gives the trim code and the figures in dBm, dBc and mW. Five searches at 200 and 400 MHz ran out of
their five probes, because their seeds came from the calibrated duty laws and missed by a word or more.
The seed rows of ``aitlo8/codes.py`` were then moved to the codes that those searches asked for, and
those runs have not been repeated.

.. list-table::
   :header-rows: 1

   * - Condition
     - 200 MHz: code, Pout, HD7, HD9
     - 400 MHz: code, Pout, HD3, HD5, image, LO leakage
     - 800 MHz: code, Pout, power, LO leakage
     - Arm mean 200/400/800 (mA), least trough (mA)
   * - slow_hot
     - 740, -0.62, -52.9, -44.0
     - failed: search out of its 5 probes (probed 458, 459, 460, 464; still needed 456, 457)
     - 161, -0.80, 26.2, -48.8
     - 2.728 /  / 2.654, 0.780
   * - fast_cold
     - 852, 3.13, -47.2, -44.4
     - 686, 3.19, -81.0, -87.0, -73.6, -64.0
     - 490, 2.67, 37.0, -58.5
     - 3.050 / 3.012 / 2.919, 0.441
   * - fast_low
     - 862, 0.65, -48.3, -43.5
     - 685, 0.73, -81.3, -88.1, -68.7, -64.8
     - 409, 0.25, 27.4, -45.1
     - 2.823 / 2.797 / 2.709, 0.729
   * - slow_bcs
     - failed: search out of its 5 probes (probed 723, 731, 732, 733; still needed 734, 735)
     - failed: search out of its 5 probes (probed 463, 470, 471, 472; still needed 473, 474, 475)
     - 289, 0.77, 26.2, -48.5
     -  /  / 2.657, 0.543
   * - fast_wcs
     - failed: search out of its 5 probes (probed 783, 789, 790, 791; still needed 792, 793)
     - 596, 1.43, -77.3, -85.2, -65.2, -59.8
     - 389, 0.93, 36.6, -57.4
     -  / 2.935 / 2.841, 0.676

Output power misses 0 dBm at slow_hot at 200 MHz (-0.62 dBm) and 800 MHz (-0.80 dBm, row
upconvert_slow_hot, pending). Every harmonic, image and leakage figure that ran meets its limit, and
HD9 at 200 MHz reads -43.5 dBc at fast_low, the closest. At fast_low the power at 800 MHz is +0.25 dBm.

Whole circuit on the wider gm device
------------------------------------

The gm device is now 100 um by 0.2 um with a 2.4 pF coupling capacitor (design notes, Gm device widened
for output power). ``make crossed CROSSED_BENCHES="tx200 tx400 tx800" JOBS=6`` ran on commit 0ffa520
with ``AITLO8_NGSPICE_SLOTS=5`` and the search cap of ten probes, beside a CI check on the same machine,
and was stopped after 50 minutes to give the CI check the machine. Only the two 800 MHz runs at slow_hot
and fast_cold had finished. The trim searches at ss, 1.08 V, 85 C at 400 and 800 MHz and the whole
circuit there are rows of CI (``pout_400_slow_hot`` and ``upconvert_slow_hot``), and the runs on the
device's own branch (design notes, Gm device widened for output power, commits b443084 and a82f8b2,
128 steps a period and the earlier gate-offset start) give the rest of the column below. Each cell gives
the trim code and the figures in dBm, dBc and mW, transistors with the array extracted, mismatch off.

.. list-table::
   :header-rows: 1

   * - Condition
     - 200 MHz: code, Pout, HD7, HD9
     - 400 MHz: code, Pout, HD3, HD5, image, LO leakage
     - 800 MHz: code, Pout, power, LO leakage
     - Arm trough (mA)
   * - slow_hot
     - not run on this device
     - 461, +1.12, image -80.5 (branch run, 128 steps)
     - 139, +0.57, 26.1, -68.8 (commit 0ffa520)
     - 0.425 at 800 MHz
   * - fast_cold
     - not run on this device
     - not run on this device
     - 492, +3.94, 37.3, -82.5 (commit 0ffa520)
     - 0.117 at 800 MHz
   * - fast_low, slow_bcs, fast_wcs
     - not run on this device
     - not run on this device
     - not run on this device
     -

At slow_hot and 800 MHz HD7 and HD9 read -40.8 and -41.0 dBc and the image -70.4 dBc, and at fast_cold
-42.3, -41.7 and -81.0 dBc. Output power at 800 MHz is +0.57 dBm at slow_hot, against -0.80 dBm with the
40 um device, and +3.94 dBm at fast_cold. The arm trough at fast_cold, 0.117 mA, is the lowest, and its
bound is stated in the design notes (Arm trough at ff, 1.32 V, -20 C). Every cell of this device
was run afterwards, under Whole circuit on the final design.

Whole circuit on the final design
---------------------------------

The whole-circuit benches ran at every condition on the final design: the 100 um by 0.2 um gm device,
the triode servo, the permanent leg of four and a half units with the DAC of larger upper steps (design
notes, Bank words 1 and 0 at 100 MHz), the chokes started at their running mean (design notes, Chokes
started at their running mean), and the seeds that the searches on that array found. Transistors with
the array extracted, mismatch off, on commit 26a478a with the documents of this record uncommitted, one
condition a process side by side::

    AITLO8_PROBE_CAP=10 python -m aitlo8.crossed --bench tx200 tx400 tx800 --condition fast_cold --jobs 3

and the same for slow_hot, fast_low, slow_bcs and fast_wcs. A first try, ``python -m aitlo8.crossed
--bench tx200 tx400 tx800 --jobs 8``, ran only two conditions at a time and was stopped after six minutes
without a figure, so that all five could share the cores. Every search ended in three probes. The
fifteen runs took 5563 CPU-seconds (93 CPU-minutes) and about 20 minutes of wall time on eight cores.
Each cell gives the trim code and the figures in dBm, dBc and mW, and the arm trough belongs to cell 0.

.. list-table::
   :header-rows: 1

   * - Condition
     - 200 MHz: code, Pout, HD7, HD9
     - 400 MHz: code, Pout, HD3, HD5, image, LO leakage
     - 800 MHz: code, Pout, power, LO leakage
     - Least arm trough (mA)
   * - slow_hot
     - 747, +0.98, -47.7, -45.5
     - 465, +1.12, -80.8, -88.2, -72.6, -84.0
     - 142, +0.57, 26.1, -74.4
     - 0.424 at 800 MHz
   * - fast_cold
     - 858, +4.62, -42.2, -46.4
     - 694, +4.52, -81.3, -84.8, -66.8, -63.5
     - 523, +3.95, 37.3, -69.7
     - 0.117 at 800 MHz
   * - fast_low
     - 881, +2.14, -44.0, -45.3
     - 693, +2.10, -81.0, -87.9, -66.3, -62.3
     - 410, +1.54, 27.3, -66.9
     - 0.380 at 800 MHz
   * - slow_bcs
     - 756, +2.58, -45.8, -45.3
     - 477, +2.57, -80.8, -87.7, -79.0, -71.8
     - 294, +2.03, 26.2, -78.0
     - 0.197 at 400 MHz
   * - fast_wcs
     - 794, +2.87, -44.4, -46.7
     - 602, +2.93, -80.4, -84.5, -64.6, -60.3
     - 394, +2.37, 36.7, -62.1
     - 0.306 at 800 MHz

Output power holds at least 0 dBm at every condition and LO, and the least, +0.57 dBm at slow_hot and
800 MHz, is row upconvert_slow_hot of CI; +0.98 dBm at 200 MHz and +1.12 dBm at 400 MHz there follow.
That is above the project's aim of +0.5 dBm at the worst condition. HD7 and HD9 at 200 MHz read
-42.2 dBc or less, 4.2 dB inside the specification's -38 dBc, at fast_cold (HD7). HD3, HD5 and the image
at 400 MHz lie at -64.6 dBc or less with mismatch off. At 800 MHz, where the specification gives no
harmonic limit, HD7 and HD9 read -39.8 and -40.1 dBc at slow_bcs, inside the band's aim of -38 dBc.

LO leakage with mismatch off reads -62.0 dBc or less in every cell but one, fast_wcs at 400 MHz, which
reads -60.3 dBc, 0.3 dB inside the project's aim of -60 dBc. On the array with four permanent units
(commit 5563113, the same commands with ``--condition fast_low slow_bcs fast_wcs fast_cold --jobs 12``,
``--condition slow_hot`` at 200 MHz and a ``signoff sim`` of tx400 and tx800 at slow_hot) that cell read
-59.1 dBc at code 601. The table of that run was not written into this record; the figures that its
text gave (output power at slow_hot +0.98, +1.12 and +0.57 dBm, HD7 at fast_cold and 200 MHz -42.2 dBc,
HD7 and HD9 at slow_bcs and 800 MHz -39.9 and -40.1 dBc) agree with the run above within 0.2 dB. The
start errors that set this figure are unchanged (design notes, Chokes started at
their running mean), and the 1.2 dB that the cell moved came with the new array and its code, not with a
repair of the start.

The arm's mean on-current over the run lies from 2.594 mA (slow_hot, 800 MHz) to 3.076 mA (fast_cold,
200 MHz), because the baseband swing shifts the mean of a square-law arm; the operating-point deck,
which holds the arm current at its bias, reads -0.72 % to +0.74 % of the target at the five conditions
(Results above). The least trough, 0.117 mA at fast_cold, is above the bound of 0.1 mA that the design
notes state (Arm trough at ff, 1.32 V, -20 C).

What was not run
----------------

The whole-circuit tables under Whole circuit, Whole circuit on the present design and Whole circuit on
the wider gm device are earlier designs and starts, kept as their record; the table under Whole circuit
on the final design holds every cell of the final design. Mismatch was off in every run here.
