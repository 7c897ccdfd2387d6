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
fast_low   ff       1.08 V  85 C    bcs          fast
slow_bcs   ss       1.08 V  -20 C   bcs          slow_bcs, of the crossed set
fast_wcs   ff       1.32 V  85 C    wcs          fast_wcs, of the crossed set
=========  =======  ======  ======  ===========  ================================

Every run names its corner and gives both the supply and the temperature with ``--at``. A row with a
temperature of its own, such as duty800_slow_hot, would otherwise add a run at that temperature.

The two passive crossings need corners that the locked limits do not define. The run writes them into
``build/crossed/aitlo8_crossed.toml``, which includes ``signoff/aitlo8.toml`` and adds the corners
slow_bcs and fast_wcs. Nothing is written under ``signoff/``, because CI runs every configuration there.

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

Each trim search costs about 10 to 30 CPU-minutes at one condition.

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

The table below comes from ``make crossed CROSSED_BENCHES="divider loop startup noise filter"``, which
took 371 CPU-seconds and 265 s of wall time on two cores. The locked column gives the range over tt, slow
and fast from ``signoff sim signoff/aitlo8.toml divider filter loop startup noise --corner tt,slow,fast``.
Every figure is from the schematic.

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
     - -165.1 to -163.4
     - -164.1
     - -164.4
     - -163.7
     - -156.2
     - -163.7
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
     - not run yet
     - not run yet
     - not run yet
     - not run yet
     - not run yet
     - not run yet
   * - duty800 of trim800 (%)
     - 43.60 to 43.70
     -
     - not run yet
     - not run yet
     - not run yet
     - not run yet
     - not run yet
     - not run yet

A divider figure of 4.8 GHz is the top of its sweep, so the ring may divide faster still. The trim rows
are judged against the duty limits of duty100_fast_cold and duty800_slow_hot, which hold the trims at the
crossed temperature ends in CI.

Findings
--------

No block stopped working and no row was missed, so no circuit was changed.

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

The noise figure at slow_bcs is 8 dB higher than elsewhere because of the deck, not the condition. The
noise deck's operating point leaves the divider on its metastable point, with true and complement latch
outputs equal, at the three locked corners and at four of the five conditions. Cells 1, 3, 5 and 7
conduct there. Cells k and k + 4 then share each baseband
pin, and the noise of the 1 kOhm sources cancels at the differential output. At slow_bcs the ring settles
on its cycle with cells 0 to 3 conducting, and that noise reaches the output. In a copy of the deck
whose slave latches are tied to their cycle by 1 MOhm, the figure reads -155.1 dBc/Hz at tt,
-156.4 dBc/Hz at slow and -163.4 dBc/Hz at fast, still 15 dB inside the stretch limit.

What was not run
----------------

The trim searches (trim100 and trim800), and with them the duty of the delay array and the DAC, were not
run at any crossed condition. At slow_bcs and fast_wcs they also need an expected bank word for those
corner names in the design's code table, because the search starts from the word of its corner and stops
before its first probe where the table has none. The whole-circuit benches (tx200, tx400, tx800) were not
run at the crossed conditions either.
