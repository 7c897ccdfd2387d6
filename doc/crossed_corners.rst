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

Each trim search costs 1 to 6 CPU-minutes at one condition when its seed lies within a code or two
of the answer.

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
     -
     - 43.646
     - 43.857, code 1023
     - 43.628
     - 43.652
     - 43.654
     - failed at fast_cold
   * - duty800 of trim800 (%)
     - 43.60 to 43.70
     -
     - 43.010, code 0
     - 43.672
     - 43.620
     - 43.685
     - 43.648
     - failed at slow_hot

A divider figure of 4.8 GHz is the top of its sweep, so the ring may divide faster still. The trim rows
are judged against the duty limits of duty100_fast_cold and duty800_slow_hot, which hold the trims at the
crossed temperature ends in CI. The two failed entries are the end codes of the trim range, whose duty
misses the limits.

Trim searches
-------------

Each of the eight searches ran as one ``signoff sim`` call in the form that ``make crossed`` builds,
three at a time on three cores, for example::

    signoff sim build/crossed/aitlo8_crossed.toml trim800 --corner fast --at temp=-20 --at vdd=1.32 \
        --samples 0 -j 1 --out build/crossed/fast_cold-trim800

The code is c = 32 (31 - S) + D. The step is the larger duty change to the two D neighbours in the same
bank word. CPU time is the search's own ngspice time, as the bench prints it.

.. list-table::
   :header-rows: 1

   * - Condition
     - LO
     - Code (S, D)
     - Duty
     - Step
     - Probes
     - CPU
     - Result
   * - slow_hot
     - 100 MHz
     - 903 (3, 7)
     - 43.646 %
     - 0.048 %
     - 5
     - 282 s
     - held
   * - slow_hot
     - 800 MHz
     - 0 (31, 0), the strongest code
     - 43.010 %
     - 0.089 % to code 1
     - separate search
     -
     - failed, no code reaches 43.65 %
   * - fast_cold
     - 100 MHz
     - 1023 (0, 31), the weakest code
     - 43.857 %
     - 0.049 %
     - separate search
     -
     - failed, no code reaches 43.65 %
   * - fast_cold
     - 800 MHz
     - 542 (15, 30)
     - 43.672 %
     - 0.056 %
     - 3
     - 50 s
     - held
   * - fast_low
     - 100 MHz
     - 966 (1, 6)
     - 43.628 %
     - 0.053 %
     - 3
     - 174 s
     - held
   * - fast_low
     - 800 MHz
     - 204 (25, 12)
     - 43.620 %
     - 0.061 %
     - 3
     - 70 s
     - held
   * - slow_bcs
     - 100 MHz
     - 914 (3, 18)
     - 43.652 %
     - 0.047 %
     - 3
     - 196 s
     - held
   * - slow_bcs
     - 800 MHz
     - 99 (28, 3)
     - 43.685 %
     - 0.082 %
     - 3
     - 91 s
     - held
   * - fast_wcs
     - 100 MHz
     - 996 (0, 4)
     - 43.654 %
     - 0.054 %
     - 3
     - 144 s
     - held
   * - fast_wcs
     - 800 MHz
     - 450 (17, 2)
     - 43.648 %
     - 0.068 %
     - 3
     - 65 s
     - held

The two failed entries come from two separate searches on the extracted array at the binding
conditions, which were not repeated here. At slow_hot and 800 MHz the strongest code gives 43.010 %.
At fast_cold and 100 MHz the weakest code gives 43.857 %.

Two searches first stopped on their cap of five probes, because their seeds lay far from the answer.
At fast_cold and 800 MHz the seed of the fast corner (code 450) read 46.025 %, and codes 511 and 539
read 43.914 % and 43.853 %. At fast_low and 800 MHz the same seed read 39.747 %, and codes 198 and 202
to 204 read 43.987 %, 43.745 %, 43.681 % and 43.620 %. Both conditions now have seed rows of their own
in ``aitlo8/codes.py``, taken from these duties, and the table gives the runs from those seeds. The
first fast_low search at 100 MHz ran from the fast corner's seed and found the same code in six probes
and 350 CPU-seconds. The eight searches and their reruns took 29 CPU-minutes in all.

Findings
--------

No block stopped working, and no circuit was changed. The trim missed its duty limits at the two
binding conditions, because the trim range of the bank and DAC is too short there.

At slow_hot and 800 MHz the strongest code (bank word 31, DAC word 0) gives 43.010 %, 0.64 % below
43.65 %. With 0.089 % a DAC step there, that is about seven DAC steps, or about 6 % of the
resistance-dependent rising delay, beyond the strong end of the range. At fast_cold and 100 MHz the
weakest code (bank word 0, DAC word 31) gives 43.857 %, 0.21 % above the target. With 0.049 % a step,
that is about four DAC steps, or about 3 % of that delay, beyond the weak end. The bank and DAC together
would need about 9 % more span in delay to reach both. The other eight condition and LO pairs trim
within 0.03 % of 43.65 % with steps of 0.082 % or less.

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

The searches at slow_hot and 800 MHz and at fast_cold and 100 MHz were not repeated through
``make crossed``. The whole-circuit benches (tx200, tx400, tx800) were not run at the crossed conditions.
