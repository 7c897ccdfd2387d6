Crossed corners
===============

aitlo8 is signed off at three locked corners: tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, resistors and
capacitors wcs) and fast (ff, 1.32 V, 85 C, resistors and capacitors bcs). The specification allows any
supply from 1.08 V to 1.32 V and any temperature from -20 C to 85 C, and the kit's passive corners move
apart from its transistor corners, so the locked corners do not combine every worst case. Each block's
shortest bench is therefore also run at five crossed conditions, outside CI.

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
of the answer, the probe of its range end included.

Benches
-------

Each block is judged on its shortest bench that carries a row.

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
===================  ===================  ===============================================================

Results
-------

The divider, loop, startup and filter rows of the table below come from
``make crossed CROSSED_BENCHES="divider loop startup noise filter"``, which took 371 CPU-seconds and
265 s of wall time on two cores, with every block from its schematic. The noise row comes from
``make crossed CROSSED_BENCHES="noise" JOBS=3`` (296 CPU-seconds, 118 s of wall time on three cores)
after the noise deck was changed to start the divider on its cycle (see Findings). The trim rows come
from the searches listed under Trim searches. The noise and trim runs simulate the delay array from its
extracted layout and every other block from its schematic. The locked column gives the range over tt,
slow and fast from ``signoff sim signoff/aitlo8.toml divider filter loop startup noise --corner
tt,slow,fast``.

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
     - 81.5 to 89.0
     - 83.9
     - 83.9
     - 82.5
     - 83.6
     - 81.3
     - held
   * - startup (us)
     - at most 20
     - 5.4 to 13.0
     - 10.4
     - 6.6
     - 5.5
     - 6.8
     - 10.3
     - held
   * - noise_35m (dBc/Hz), stretch
     - at most -140
     - -156.4 to -154.6
     - -156.3
     - -154.5
     - -155.3
     - -156.2
     - -154.8
     - held
   * - filter_200 (dB)
     - at least 7.6
     - 10.9 to 12.1
     - 12.1
     - 10.9
     - 10.9
     - 10.9
     - 12.1
     - held
   * - duty100 of trim100 (%)
     - 43.60 to 43.70
     - 43.644 to 43.662
     - 43.661
     - 43.657
     - 43.659
     - 43.658
     - 43.645
     - held
   * - step100 of trim100 (%)
     - at most 0.1
     - 0.054 to 0.060
     - 0.044
     - 0.055
     - 0.055
     - 0.049
     - 0.057
     - held
   * - weakest_duty100 of trim100 (%)
     - at most 43.0
     - 33.68 to 41.41
     - 37.56
     - 40.28
     - 41.69
     - 38.29
     - 37.46
     - held
   * - duty800 of trim800 (%)
     - 43.60 to 43.70
     - 43.646 to 43.664
     - 43.642
     - 43.610
     - 43.643
     - 43.627
     - 43.660
     - held
   * - step800 of trim800 (%)
     - at most 0.1
     - 0.073 to 0.090
     - 0.071
     - 0.092
     - 0.065
     - 0.076
     - 0.080
     - held
   * - code0_duty800 of trim800 (%)
     - at least 44.3
     - 45.40 to 49.46
     - 45.78
     - 49.58
     - 48.64
     - 47.41
     - 48.51
     - held

A divider figure of 4.8 GHz is the top of its sweep, so the ring may divide faster still. The trim rows
are judged against the limits of the rows duty100_fast_cold, step100_fast_cold, weakest_100_fast_cold,
duty800_slow_hot, step800_slow_hot and code0_800_slow_hot, which hold the trims at the two binding
crossed conditions in CI. The locked column of the trim rows comes from ``signoff sim
signoff/aitlo8.toml dutytrim --corner C`` at tt, slow and fast with the triode servo (see the design
notes, Trim over the whole range).

Trim searches
-------------

The ten searches ran through ``make crossed CROSSED_BENCHES="trim100 trim800" JOBS=4``, two conditions
at a time with both searches of a condition in parallel, for example::

    signoff sim build/crossed/aitlo8_crossed.toml trim100 trim800 --corner fast --at temp=-20 \
        --at vdd=1.32 --samples 0 -j 2 --out build/crossed/fast_cold

The runs used the netlists of commit 0ce18c9 and the seeds of commit 55b0200, with the delay array
extracted and every other block from its schematic. The code is c = 32 (31 - S) + D. The step is the
larger duty change to the two D neighbours in the same bank word. Each search also probes its end of the range once (code 0 at 800 MHz, code 1023 at
100 MHz), which the probe count leaves out. CPU time is the search's own ngspice time, range end
included, as the bench prints it.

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
     - 919 (3, 23)
     - 43.661 %
     - 0.044 %
     - 4
     - 466 s
   * - slow_hot
     - 800 MHz
     - 161 (26, 1)
     - 43.642 %
     - 0.071 %
     - 3
     - 181 s
   * - fast_cold
     - 100 MHz
     - 976 (1, 16)
     - 43.657 %
     - 0.055 %
     - 3
     - 396 s
   * - fast_cold
     - 800 MHz
     - 490 (16, 10)
     - 43.610 %
     - 0.092 %
     - 5
     - 294 s
   * - fast_low
     - 100 MHz
     - 991 (1, 31)
     - 43.659 %
     - 0.055 %
     - 5
     - 540 s
   * - fast_low
     - 800 MHz
     - 409 (19, 25)
     - 43.643 %
     - 0.065 %
     - 3
     - 174 s
   * - slow_bcs
     - 100 MHz
     - 933 (2, 5)
     - 43.658 %
     - 0.049 %
     - 3
     - 298 s
   * - slow_bcs
     - 800 MHz
     - 289 (22, 1)
     - 43.627 %
     - 0.076 %
     - 3
     - 140 s
   * - fast_wcs
     - 100 MHz
     - 936 (2, 8)
     - 43.645 %
     - 0.057 %
     - 4
     - 451 s
   * - fast_wcs
     - 800 MHz
     - 389 (19, 5)
     - 43.660 %
     - 0.080 %
     - 3
     - 125 s

The seeds of the servo design first came from a sweep of the bank words at the servo's gate voltage on
the sweep deck, and two searches stopped on their cap of five probes. At fast_low and 800 MHz codes 388
and 403 to 405 read 44.742 %, 43.982 %, 43.929 % and 43.870 %, and the search needed codes 408 to 410.
At fast_cold and 800 MHz the search found code 490 after five probes, with code 489 at 43.701 %, so the
nearest code lies 0.040 % from the target there. The seed rows in ``aitlo8/codes.py`` now hold the codes
found, and the table gives the fast_low search at 800 MHz from its new seed.

Findings
--------

With the triode servo (design notes, Trim over the whole range) every trim meets its duty and step
limits at the five conditions, and the range ends keep their margins: code 0 gives 45.78 % or more at
800 MHz, and the weakest code 41.69 % or less at 100 MHz. The tightest figures are the 800 MHz
step at fast_cold, 0.092 %, and the code found there, 0.040 % from 43.65 %.

At fast_low and 100 MHz the bank words 0 and 1 do not overlap. Word 1 reaches 43.659 % at D = 31, and
word 0 reads 43.420 % at D = 1, so about 0.19 % (three to four DAC steps) of duty has no code. The trim
still lands at 43.659 % there, on word 1's last code, whose one neighbour steps by 0.055 %. The servo
holds the triode resistance at a small drain voltage, and at 1.08 V with ff devices the delay follows
the DAC more weakly than at the corners where the ladder was graded. No row covers the overlap at a
crossed condition, so this is recorded and not fixed.

The divider's toggle limit follows the process and the supply, not the temperature or the passives. At
ss and 1.08 V it divides at 4.0 GHz and not at 4.4 GHz, at -20 C and at 85 C and with either passive
corner, and its latch delay at 3.2 GHz is 54.7 ps cold and 55.8 ps hot. Every other condition divides
at 4.8 GHz.

The replica's phase margin stays within 81 to 84 degrees. Its settling time is longest where the
passives are wcs (10.3 us to 13.0 us), because the resistor and capacitor of the vbias filter are then
largest.

The filter follows the capacitor corner alone. With bcs capacitors the 200 MHz pole sits at 1.72 fLO and
the 400 MHz pole at 2.13 fLO, so the 400 MHz band leaves the planned range of 1.5 to 2 fLO at the fast
corner and at every bcs crossing. With wcs capacitors the 200 MHz pole falls to 1.42 fLO. The
attenuation at 7 fLO with the 200 MHz code is at least 10.9 dB everywhere, against the 7.6 dB of the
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
reads -155.1 dBc/Hz at tt, -156.4 dBc/Hz at slow and -154.6 dBc/Hz at fast, and -156.3 to
-154.5 dBc/Hz at the crossed conditions. That is still 14 dB inside the stretch limit. A 40 us transient
at slow moves the figure by 0.01 dB. The deck costs about 75 CPU-seconds at each corner, against about
12 s with the plain operating point.

What was not run
----------------

The whole-circuit benches (tx200, tx400, tx800) were not run at the crossed conditions.
