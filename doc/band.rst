Band runs
=========

CI runs the whole circuit at the four bench LOs (100, 200, 400 and 800 MHz), but you can set any LO from
100 to 800 MHz. The band runs trim and run the whole circuit at 150, 300 and 600 MHz, between the bench
LOs, at tt (tt, 1.2 V, 27 C) and at slow_hot (ss, 1.08 V, 85 C, resistors and capacitors wcs), the
expected worst condition for output power. They stay outside CI. Every figure here comes from the
transistors, with the delay array extracted from its layout (capacitance only) and the other blocks
from their SPICE netlists, with mismatch off.

Running the band
----------------

You run the band with::

    AITLO8_NGSPICE_SLOTS=2 make band

The target calls ``python -m aitlo8.band run``. It writes ``build/band/aitlo8_band.toml``, which includes
``signoff/aitlo8.toml`` and adds the command benches band150, band300 and band600, and runs one
``signoff sim`` for each condition, for example::

    signoff sim build/band/aitlo8_band.toml band150 band300 band600 --corner slow --at vdd=1.08 \
        --at temp=85 --samples 0 -j 2 --out build/band/slow_hot

Nothing is written under ``signoff/``, because CI runs every configuration there. Each band bench
derives a seed for the trim search from the committed duty laws and seeds, runs the search on the
delay-stage deck within its cap of ten probes (five before commit 0ffa520), and then runs the whole circuit at the code found, as
tx400 does (``benches.transmitter``), with the filter code from the filter rule of the datasheet. The
target writes ``doc/band_results.csv``, whose first lines name the runs. ``--condition`` and ``--lo``
rerun a subset, and the rows of the other runs stay in the file with their run lines. The figures are
judged against the aims of the band, at least 0 dBm of output power and at most -38 dBc for HD7 and
HD9, and the target exits non-zero on a miss or a failed run.

Seeds
-----

``aitlo8/duty_laws.csv`` holds the duty laws of tt, slow and fast at 100 and 800 MHz at their own
temperatures. The seed at another LO is derived in four steps:

1. The corner's laws at 100 and 800 MHz are joined as the model's band sweep joins them, with the rising
   delay of each code taken as a time that moves in proportion to log fLO.
2. At a condition without a law of its own, each end law's resistance term is scaled so that the law
   gives the trim found there by the crossed-corner searches. At slow_hot these are code 917 at
   43.652 % at 100 MHz and code 139 at 43.663 % at 800 MHz (crossed-corner record, Trim searches).
3. At each bench LO the law misses the committed seed code of the corner (``aitlo8/codes.py``) by a
   duty, and that miss, joined in log fLO, is added back. At a scaled condition only the part that the
   scaling at the ends does not take up is added.
4. Of the bank words that reach 43.65 % in the corrected law, the seed takes the one where the target
   lies farthest from either end of D, so that an error of a few DAC steps stays inside the word. The
   fall per DAC step, which sets the search's first estimate, comes from the seed rows of the corner at
   the bench LOs, joined in log fLO.

A search spends one probe on the seed and three on the codes around its first estimate, so it ends
within the cap when that estimate lands within about one DAC step.

The delay-stage probe at 150 MHz takes its largest time step from the rule in ``aitlo8/decks.py``:
2.44 ps from 200 MHz up and 4.88 ps at 100 MHz as before, and below 200 MHz a step that grows with the
LO period (3.25 ps at 150 MHz). At tt, code 911 at 150 MHz read 43.65078 % at that step (68 CPU-s) and
43.64963 % at a 0.5 ps step with reltol = 1e-5 (472 CPU-s), 0.0012 % apart, within the 0.006 % that the
probe must hold. These two runs were made by hand on the delay-stage deck of the band150 run on commit
af9666e.

Results on the final design
---------------------------

The six runs were made again on the final design: the 100 um by 0.2 um gm device, the triode servo with
a permanent leg of four and a half units and the DAC with larger upper steps (design notes, Bank words 1
and 0 at 100 MHz), the duty laws refitted on that array and the chokes started at their running mean,
with ``AITLO8_PROBE_CAP=10 python -m aitlo8.band run --jobs 6`` on commit a0156c7 (the step of ``make
band``, run by hand beside the crossed runs after one ``make layout``; the uncommitted changes of that
run were documents only), transistors with the array extracted, mismatch off. The seeds at slow_hot
took the crossed calibration of the searches on the same array (codes 921 and 142, crossed record, Trim
searches). From those the seeds at 150, 300 and 600 MHz lie 2 to 9 codes from the answers at slow_hot,
and up to 4 at tt. The pole is that of the filter code at the run's capacitance corner, in units of
fLO. CPU time is the trim search and the whole circuit (its start runs included), as the bench prints
them; the six runs took 44 CPU-minutes (15 in the searches, 29 in the whole circuit) with up to eight
ngspice runs at once.

.. list-table::
   :header-rows: 1

   * - Condition
     - LO
     - Filter code (pole)
     - Seed, code found (S, D)
     - Duty, step
     - Probes
     - Output power
     - HD7, HD9
     - HD3, HD5
     - Image, LO leakage
     - Supply power
     - CPU
     - Result
   * - tt
     - 150 MHz
     - 19 (1.60 fLO)
     - 882, 881 (4, 17)
     - 43.659 %, 0.078 %
     - 3
     - +3.51 dBm
     - -45.4, -46.1 dBc
     - -84.4, -86.0 dBc
     - -67.9, -63.6 dBc
     - 26.8 mW
     - 144 s, 400 s
     - met
   * - tt
     - 300 MHz
     - 8 (1.67 fLO)
     - 717, 721 (9, 17)
     - 43.659 %, 0.080 %
     - 4
     - +3.24 dBm
     - -43.2, -45.4 dBc
     - -84.3, -91.9 dBc
     - -69.7, -64.9 dBc
     - 27.7 mW
     - 126 s, 280 s
     - met
   * - tt
     - 600 MHz
     - 3 (1.75 fLO)
     - 464, 468 (17, 20)
     - 43.626 %, 0.093 %
     - 5
     - +3.02 dBm
     - -43.1, -42.5 dBc
     - -86.6, -87.5 dBc
     - -73.5, -70.6 dBc
     - 30.0 mW
     - 120 s, 231 s
     - met
   * - slow_hot
     - 150 MHz
     - 19 (1.47 fLO)
     - 845, 843 (5, 11)
     - 43.628 %, 0.045 %
     - 4
     - +1.19 dBm
     - -49.1, -45.2 dBc
     - -81.7, -87.6 dBc
     - -70.7, -67.5 dBc
     - 22.1 mW
     - 175 s, 352 s
     - met
   * - slow_hot
     - 300 MHz
     - 8 (1.54 fLO)
     - 621, 612 (12, 4)
     - 43.661 %, 0.048 %
     - 7
     - +0.99 dBm
     - -46.6, -44.6 dBc
     - -84.7, -86.8 dBc
     - -74.4, -75.0 dBc
     - 23.0 mW
     - 198 s, 268 s
     - met
   * - slow_hot
     - 600 MHz
     - 3 (1.63 fLO)
     - 300, 291 (22, 3)
     - 43.655 %, 0.054 %
     - 7
     - +0.86 dBm
     - -42.3, -41.0 dBc
     - -78.5, -87.8 dBc
     - -86.3, -86.4 dBc
     - 24.8 mW
     - 164 s, 182 s
     - met

The same six runs on commit 998c01a, on the array with four permanent units, gave the same output power
within 0.01 dB and HD7 and HD9 within 0.3 dB, and their rows in ``doc/band_results.csv`` were replaced by
the run above.

Every run meets the band's aims. Output power is at least +0.86 dBm at slow_hot (600 MHz) and +3.02 dBm
at tt, HD7 and HD9 read -41.0 dBc or less (HD9 at slow_hot and 600 MHz), and HD3, HD5 and the image lie
at -67.9 dBc or less with mismatch off. LO leakage with mismatch off reads -63.6 dBc or less, and at
slow_hot and 600 MHz -86.4 dBc against -47.5 dBc on the first design, because the gate offsets are now
fitted over half a baseband period and the chokes start at their mean. HD7 and HD9 at 300 and 600 MHz
are computed at 1/128 of the LO period and may read 0.4 to 1.1 dB low (design notes, Time step of the
whole circuit). The transistor points are on the datasheet's harmonics curve.

First results
-------------

The table gives each run of the first band record. These runs were made on the delay array and DAC
from before the triode servo (design notes, Trim over the whole range) and on the 40 um gm device, so
neither their codes nor their output power are those of the final design, which is under Results on the
final design. The pole is that of the filter code at the run's capacitance corner, in units of
fLO. CPU time is the trim search and the whole circuit (its start runs included), as the bench prints
them.

.. list-table::
   :header-rows: 1

   * - Condition
     - LO
     - Filter code (pole)
     - Seed, code found (S, D)
     - Duty, step
     - Probes
     - Output power
     - HD7, HD9
     - HD3, HD5
     - Image, LO leakage
     - Supply power
     - CPU
     - Result
   * - tt
     - 150 MHz
     - 19 (1.64 fLO)
     - 908, 911 (3, 15)
     - 43.651 %, 0.047 %
     - 4
     - 1.86 dBm
     - -53.9, -44.6 dBc
     - -82.6, -86.4 dBc
     - -72.7, -62.0 dBc
     - 26.4 mW
     - 314 s, 566 s
     - met
   * - tt
     - 300 MHz
     - 8 (1.74 fLO)
     - 716, 719 (9, 15)
     - 43.651 %, 0.049 %
     - 4
     - 1.73 dBm
     - -44.8, -44.0 dBc
     - -84.7, -88.6 dBc
     - -81.1, -69.4 dBc
     - 27.5 mW
     - 203 s, 428 s
     - met
   * - tt
     - 600 MHz
     - 3 (1.91 fLO)
     - 432, 434 (18, 18)
     - 43.634 %, 0.060 %
     - 4
     - 1.63 dBm
     - -41.6, -42.6 dBc
     - -82.9, -87.8 dBc
     - -72.7, -53.2 dBc
     - 29.8 mW
     - 157 s, 278 s
     - met
   * - slow_hot
     - 150 MHz
     - 19 (1.50 fLO)
     - 778, 782 (7, 14)
     - 43.662 %, 0.043 %
     - 5
     - -0.45 dBm
     - -57.7, -43.8 dBc
     - -81.6, -86.8 dBc
     - -71.5, -58.0 dBc
     - 22.1 mW
     - 357 s, 416 s
     - missed, output power
   * - slow_hot
     - 300 MHz
     - 8 (1.60 fLO)
     - 431, 438 (18, 22)
     - 43.656 %, 0.044 %
     - 5
     - -0.53 dBm
     - -47.5, -43.4 dBc
     - -83.7, -88.6 dBc
     - -75.9, -74.6 dBc
     - 23.1 mW
     - 345 s, 358 s
     - missed, output power
   * - slow_hot
     - 600 MHz
     - 3 (1.77 fLO)
     - 11, 15 (31, 15)
     - 43.646 %, 0.056 %
     - 5
     - -0.54 dBm
     - -41.9, -41.3 dBc
     - -78.2, -87.9 dBc
     - -72.0, -47.5 dBc
     - 24.9 mW
     - 292 s, 247 s
     - missed, output power

The tt rows and the slow_hot row at 150 MHz come from ``make band`` on commit af9666e. The slow_hot rows
at 300 and 600 MHz come from ``python -m aitlo8.band run --condition slow_hot --lo 300 600`` on commit
bab3fb6, after the fix under Findings. The fix changes only the fall per DAC step of the seed. Replayed
on the duties that the four other searches probed, it finds the same codes, in four probes at slow_hot
and 150 MHz rather than five, so their whole-circuit runs would be the same. The six runs took 66 CPU-minutes (28 in
the searches, 38 in the whole circuit), two ngspice processes at a time.

Results on the wider gm device
------------------------------

The band was run again on the design with the 100 um by 0.2 um gm device, the mended gate-offset start
and the whole circuit's new time step (``python -m aitlo8.band run --jobs 3`` on commit 0ffa520 with
``AITLO8_NGSPICE_SLOTS=5``, beside a CI check on the same machine). The run was stopped after 50 minutes
to give the CI check the machine, so three of its six runs have figures and the other three have none:
tt at 150 MHz was in its whole-circuit run, and slow_hot at 150 and 300 MHz were still in their searches.
``doc/band_results.csv`` was not rewritten and still holds the runs of the table above. Every seed came
within four codes of the answer.

.. list-table::
   :header-rows: 1

   * - Condition, LO
     - Code (seed), duty
     - Pout (dBm)
     - HD7, HD9 (dBc)
     - HD3, HD5, image (dBc)
     - LO leakage, mismatch off (dBc)
     - Power (mW)
   * - tt, 300 MHz
     - 693 (692), 43.654 %
     - 3.23
     - -43.2, -45.4
     - -84.6, -88.3, -73.4
     - -68.0
     - 27.7
   * - tt, 600 MHz
     - 465 (461), 43.639 %
     - 3.02
     - -43.2, -42.6
     - -85.1, -88.6, -76.7
     - -79.9
     - 30.0
   * - slow_hot, 600 MHz
     - 238 (237), 43.644 %
     - 0.86
     - -42.2, -41.0
     - -77.7, -87.3, -77.8
     - -70.6
     - 24.8

Output power at slow_hot and 600 MHz is +0.86 dBm, against -0.54 dBm with the 40 um device, and every
harmonic, the image and the LO leakage meet the project's aims there. HD7 and HD9 at 300 and 600 MHz are
computed at 1/128 of the LO period and read 0.4 to 1.1 dB low (design notes, Time step of the whole
circuit). The other three runs, and these three again, are under Results on the final design.

Findings
--------

On the final design every run meets the band's aims (Results on the final design). The findings below
were made on the first results, whose design is named there.

HD7 and HD9 meet -38 dBc at every LO and condition run, and HD3, HD5 and the image lie below -70 dBc with
mismatch off. The margin is smallest at 600 MHz, where HD9 reads -41.3 dBc at slow_hot and HD7
-41.6 dBc at tt, because the pole sits near 1.9 fLO at tt there. On the final design the least margin is
again at 600 MHz, HD9 at -41.0 dBc at slow_hot.

On the first design output power missed 0 dBm at slow_hot at all three LOs, by 0.45 to 0.54 dB. From tt to slow_hot it falls
by 2.2 to 2.3 dB. The filter's pole at the wcs capacitance takes about 0.2 dB of that (1.69 against
1.45 dB of loss at 150 MHz), the mean arm current falls from 2.90 to 2.72 mA at 300 MHz and from 2.84 to
2.61 mA at 600 MHz (0.6 to 0.7 dB), and the rest is the transconductance at that current at 85 C and
1.08 V. This is the shortfall that the plan names under "Output power over the range", and the design
notes give its cause and the cures.

LO leakage read -47.5 dBc at slow_hot and 600 MHz with mismatch off, against -53.2 dBc at tt, which
left little room for mismatch at the top of the band. That was the bench's start: on the final design
the same runs read -86.2 and -70.5 dBc.

The first slow_hot searches at 300 and 600 MHz ran out of their five probes (commit af9666e, no figures).
Their seeds took the fall per DAC step from the slow law, 0.066 % and 0.099 %, where the probes measured
0.043 % and 0.054 %, so the first estimate fell two DAC steps short. The seeds now take the fall from the
seed rows, and both searches end in five probes.
