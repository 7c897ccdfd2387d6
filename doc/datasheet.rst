aitlo8 datasheet
================

aitlo8 is an eight-path polyphase switched-gm upconverter for a frequency-agile transmitter on IHP
SG13G2. It takes eight baseband phases and a clock at four times the LO, and delivers the upper
sideband at fLO + fbb as a differential current into 2 x 50 Ohm, at 0 dBm or more for LO frequencies from
100 to 800 MHz. The eight paths cancel every LO harmonic except 8k +/- 1. The LO duty cycle is trimmed
to 43.65 %, where the surviving 7th and 9th harmonics are equal at -31.9 dBc before filtering, and a
switched RC filter at the output adds 10.9 to 12.1 dB at 7 fLO for a 200 MHz LO.

.. image:: delay_array_layout.png
   :width: 70 %

The picture shows the drawn delay array, the only block of the macro drawn so far. Its eight units sit
in the mirrored order 0 to 7 to 0 between dummies, so every phase shares one centroid.

Pins
----

=================  =========  ==================================================================
Pin                Direction  Function and range
=================  =========  ==================================================================
bb0 to bb7         input      Baseband phase k, Vbb cos(2 pi fbb t + k 45 deg) about vdd/2, from a
                              1 kOhm source. AC-coupled inside, high-pass corner near 250 kHz.
                              Vbb = 0.25 V gives the rated output.
ckp, ckn           input      Differential clock at 4 fLO, 0 V to vdd, 50 Ohm source, 40 ps edges,
                              400 MHz to 3.2 GHz
ibias              input      Bias current, 100 uA into the pin
s0 to s4           input      Triode bank word S, static CMOS levels (s0 is one unit)
d0 to d4           input      Ladder DAC word D, static CMOS levels
f0 to f4           input      Output capacitor enables, static CMOS levels (f0 is 0.65 pF)
outp, outn         output     Differential current into 50 Ohm and a 470 nH choke (Q 20) to vdd on
                              each side, outside the core
vdd, vss           supply     1.2 V (1.08 V to 1.32 V), ground
=================  =========  ==================================================================

The trim code is c = 32 (31 - S) + D. Code 0 (S = 31, D = 0) enables every triode device with its gate
at the output of the triode servo, the strongest setting, and gives the highest duty. Within a bank word
the duty falls monotonically as D rises, and each bank word overlaps the next weaker one by at least one
DAC step. The servo holds one triode unit at the resistance of an rppd reference, but the duty of a code
still moves with supply and temperature, so a code holds HD7 and HD9 only at the supply and temperature
at which it was found.

Operating conditions
--------------------

The macro is specified for supplies from 1.08 V to 1.32 V and temperatures from -20 C to 85 C. It is
signed off at three corners: tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, resistors and capacitors
wcs) and fast (ff, 1.32 V, 85 C, resistors and capacitors bcs), with eight mismatch samples at tt for
the rows that depend on matching. A trim found at the condition itself also holds at the two crossed
conditions where the triode bank is slowest at 800 MHz (ss, 1.08 V, 85 C) and fastest at 100 MHz (ff,
1.32 V, -20 C), which the results table shows, and at three more crossed conditions outside CI
(``doc/crossed_corners.rst``). Output power at ss, 1.08 V, 85 C, where the gm device gives the least
transconductance, is +0.57 dBm at 800 MHz and +1.12 dBm at 400 MHz (rows upconvert_slow_hot and
pout_400_slow_hot of the CI run below).

Filter code
-----------

The output filter is a binary bank of cap_cmim capacitors on each side, which with the 50 Ohm load forms
a first-order low-pass. Set the filter code f from the LO by the rule of ``aitlo8/filters.py``
(``filters.code``), which every bench uses. The capacitance of one side is the base plus the weight of
each enabled bit:

=============  =========  ======  ======  ======  ======  ======
Corner         Base (pF)  f0      f1      f2      f3      f4
=============  =========  ======  ======  ======  ======  ======
tt             1.326      0.568   1.137   2.426   5.019   10.192
slow (wcs)     1.361      0.632   1.264   2.683   5.533   11.201
fast (bcs)     1.294      0.505   1.009   2.168   4.502   9.163
=============  =========  ======  ======  ======  ======  ======

The base holds the eight mixer drains, the output wiring and the bank's open branches, and each weight
is the capacitor less its open branch. The weights come from the model bench's load deck at all 32
codes (``make filter-bank`` on commit cc55d39, written to ``aitlo8/filter_bank.csv``; transistors, delay
array extracted, mismatch off, 100 um gm device), and they add up to every simulated code within 0.1 fF.
The base grew from 1.08 pF to 1.33 pF at tt with the wider gm device's drains. The filter deck of the CI
run on commit 6c33a01 reads 19.00, 10.48, 4.32 and 2.46 pF at tt for the codes of 100, 200, 400 and
800 MHz, where the weights give 18.96, 10.48, 4.32 and 2.46 pF.

The rule takes the pole with 50 Ohm, 1/(2 pi 50 Ohm C), at typical capacitance. It keeps only the codes
whose pole lies between 1.5 and 2 times fLO, and of those it takes the one nearest a target ratio. The
target runs linear in log fLO through the typical poles of the bench codes: 1.68 fLO at 100 MHz (code
28), 1.52 at 200 MHz (15), 1.84 at 400 MHz (5) and 1.62 at 800 MHz (2), so the bench codes hold at their
own LOs, and so do the band runs' codes (19 at 150 MHz, 8 at 300 MHz, 3 at 600 MHz), which the larger
base left unchanged. The table gives the rule over the band, with the pole's ratio to fLO at each end of
every range.

.. include:: filter_rule.rst

At typical capacitance the pole stays between 1.50 and 1.95 fLO over the whole band. Over the capacitor
corners it spans 1.37 to 2.11 fLO, because cap_cmim moves by 10 % either way and a code step is up to
26 % of the capacitance above 300 MHz. Holding 1.5 to 2 fLO at both corners needs a typical pole within
1.65 to 1.81 fLO, which the bank reaches only over part of the band, and the bench codes of 200 and 400 MHz
leave that window too (1.39 fLO at slow and 2.01 fLO at fast). Below the window the filter costs output
power, about 0.2 dB at 1.4 fLO against 1.5 fLO, and above it HD7 and HD9 lose attenuation, about 0.6 dB at
2.2 fLO against 2 fLO.

Trim procedure
--------------

The duty trim is found for each part and LO band, at the supply and temperature at which the part will
transmit, by the trim sequencer (``rtl/``), which you place in the test logic beside the macro. A code
found at 1.2 V and 27 C and held fails -38 dBc on HD7 and HD9 at 200 MHz at ss, 1.08 V, -20 C (design
notes, A code held away from its trim condition: tx200 at ss on commit 6f704fa, transistors with the
array extracted). Set the filter code to 0 for the trim, so that the 7th and 9th harmonics reach the
tester with the same weight. The sequencer then applies code 0, waits 4.5 us for vdac to settle, and
raises request. Measure the larger of HD7 and HD9 at the output, put it on the power word in steps of
0.1 dB above -45 dBc (255 for anything above -19.5 dBc), and raise strobe. Hold the word while strobe is
high. The sequencer captures the word through a two-flop synchroniser, drops request, and moves to the
next code once strobe has fallen. It walks toward lower duty, leaves each bank word at the cut point of
a committed table and enters the next word at D = 0. The table is written from the duties of the
transistors at both ends of each cut at the typical, slow and fast corners at 100 and 800 MHz, so at
those conditions the next word starts no more than a DAC step below the last code walked, and the walk
falls by no more than a DAC step where it changes word. It keeps the code of least power, stops after
four rising readings in a word or at the last code, applies the best code and raises done. Store that
code and restore the filter code of the band.

=================  =========  ==================================================================
Sequencer port     Direction  Function
=================  =========  ==================================================================
clk                input      100 MHz, the only clock
reset_n            input      Asynchronous, active low; clears request and done and applies code 0
start              input      Synchronous to clk; starts a trim from code 0 in any state
strobe             input      From the tester, asynchronous; passes two flops before use
power[7:0]         input      Power word, stable while strobe is high
request            output     A code is applied and settled; measure it
s[4:0], d[4:0]     output     Bank word S and DAC word D of the applied code
done               output     The best code is applied; held until the next start or reset
=================  =========  ==================================================================

The sequencer's wait (parameter SETTLE_CYCLES, 450 cycles) covers twice vdac's settling after a
full-scale code change at ss, 1.08 V, 85 C, which row ``vdac_settle`` holds.

Results
-------

The table below comes from the CI run (``bash .ci/run``) on a clean clone of commit e5348f3 on
2026-12-22, on the final design, which ran ``signoff run`` on ``signoff/aitlo8.toml`` and
``signoff/delay_array.toml`` and ended SIGNOFF PASS for both.
"Transistors, array extracted" means the delay array simulated from its extracted layout (capacitance only) and every other
block from its SPICE netlist. The model rows come from the Python model in ``aitlo8/model.py``, whose
parameters come from block simulations at the same corner. Samples are eight fixed-seed mismatch
samples at tt. Noise in ngspice's transient analysis is absent, so both noise figures are estimates: the
noise row from ``.noise`` with the LO frozen, the model's from ``.noise`` of the arm folded through the
switching.

.. include:: datasheet_table.rst

Between the bench LOs
---------------------

The whole circuit was also trimmed and run at 150, 300 and 600 MHz with the filter code of the rule
above, outside CI (``make band``, ``doc/band.rst``; transistors, array extracted, mismatch off). On the
final design (commit a0156c7) every run meets 0 dBm and -38 dBc:

=================  ========  ===========  =========  =========  ===============
Condition          LO (MHz)  Pout (dBm)   HD7 (dBc)  HD9 (dBc)  LO leakage (dBc)
=================  ========  ===========  =========  =========  ===============
tt                 150       +3.51        -45.4      -46.1      -63.6
tt                 300       +3.24        -43.2      -45.4      -64.9
tt                 600       +3.02        -43.1      -42.5      -70.6
ss, 1.08 V, 85 C   150       +1.19        -49.1      -45.2      -67.5
ss, 1.08 V, 85 C   300       +0.99        -46.6      -44.6      -75.0
ss, 1.08 V, 85 C   600       +0.86        -42.3      -41.0      -86.4
=================  ========  ===========  =========  =========  ===============

LO leakage here is with mismatch off, so it shows what the bench's start leaves, not the yield.

Over the range
--------------

The whole circuit was run at 200, 400 and 800 MHz at five crossed conditions of process, supply,
temperature and passives (``doc/crossed_corners.rst``, Whole circuit on the final design, commit 26a478a;
outside CI, transistors with the array extracted, mismatch off). Output power is at least +0.57 dBm (ss, 1.08 V, 85 C, 800 MHz), HD7 and HD9 at 200 MHz
at most -42.2 dBc, and HD3, HD5 and the image at 400 MHz at most -64.6 dBc at every condition. The
block benches (same record, Results, commits cc55d39 and 98f0408) hold every row at the same conditions, and the trim reaches 43.65 % within 0.03 % with a
step of at most 0.084 % at 100 and 800 MHz.

Main curves
-----------

The curves below were drawn on the final design, the 100 um by 0.2 um gm device and the permanent leg of
four and a half units, with
``python3 -m aitlo8.datasheet`` from the CI run named under Results, the duty laws and the model sweeps.

.. image:: datasheet_duty.png

Duty against trim code at 100 and 800 MHz at each corner. The dots are the model's duty law, fitted to
the circles, which are the delay-stage runs of the transistors in the run of the laws bench that wrote
``aitlo8/duty_laws.csv`` on the array with four and a half permanent units (design notes, Bank words 1
and 0 at 100 MHz).

.. image:: datasheet_harmonics.png

Trimmed HD7 and HD9 against the LO frequency. The lines are the Fourier law of the trimmed duty with
ideal edges behind the output load of each band, from the duty laws and the load runs of the model
sweeps (``make model-sweeps``, ``doc/model_sweeps.rst``). At 200 MHz the circles (HD7) and squares
(HD9) are the transistors and the crosses the model bench's HD7, from the CI run named under Results.
At 150, 300 and 600 MHz the circles and squares are the band runs of ``doc/band.rst`` on the final
design (blue for tt, red for ss, 1.08 V, 85 C). The model bench uses the measured pulse shape and the
drain feedback of the cells, and follows the transistors at 200 MHz within a few tenths of a dB. The
ideal-edge law puts HD7 up to about 4 dB above the transistors (most at slow) and HD9 within about
1 dB of them, as read from the curves.

.. image:: datasheet_spectrum.png

Output spectrum of the whole circuit at 400 MHz LO, tt, with mismatch off, over one baseband period,
from the tx400 run of the CI run above (transistors, array extracted).
