Model sweeps
============

Written by ``python3 -m aitlo8.sweeps all`` (``make model-sweeps``) on commit 0bfa9c5, from the duty
laws in ``aitlo8/duty_laws.csv`` and the loads and spreads benches of the sweep configuration. Nothing
here is a CI figure. A failure of a sweep is listed at the end of its section, not dropped.

Duty over every code
--------------------

The duty of each of the 1024 codes comes from the law fitted to the delay-stage runs of the laws bench,
and HD7 and HD9 of the trimmed code come from the Fourier law of that duty with ideal edges behind the
output load of the band. The law's rms error at the probed codes is given beside it.

.. csv-table::
   :header: corner, LO MHz, duty range %, dead codes, nearest code, duty %, step %, largest step %, gaps, HD7 dBc, HD9 dBc, law rms %

   fast, 100, 49.79 to 42.09, 0, 996 (S 0 D 4), 43.665, 0.059, 0.062, 0, -42.1, -44.5, 0.037
   fast, 800, 48.36 to 5.05, 71, 450 (S 17 D 2), 43.663, 0.091, 0.369, 0, -41.6, -44.0, 0.033
   slow, 100, 49.18 to 37.70, 0, 911 (S 3 D 15), 43.662, 0.050, 0.094, 0, -43.4, -45.8, 0.080
   slow, 800, 45.25 to 5.01, 166, 13 (S 31 D 13), 43.646, 0.119, 0.462, 0, -42.7, -44.7, 0.061
   tt, 100, 49.62 to 41.34, 0, 979 (S 1 D 19), 43.662, 0.048, 0.065, 0, -42.8, -45.2, 0.078
   tt, 800, 47.38 to 5.09, 81, 304 (S 22 D 16), 43.665, 0.051, 0.250, 1, -42.0, -44.5, 0.046

Failures: slow 800 MHz: no code meets the 0.1 % step, the nearest steps 0.119 %; tt 800 MHz: 1 pairs of words leave a gap, no overlap.

HD7 and HD9 over the band
-------------------------

Between 100 and 800 MHz the rising delay of each code is taken as a time that moves from its 100 MHz fit
to its 800 MHz fit in proportion to log fLO. Edges are ideal, so at 200 MHz these figures put HD7 6 to
7.5 dB higher and HD9 about 2 dB lower than the model bench, which uses the measured edges and the
drain feedback (CI run on commit 99025b0).

.. csv-table::
   :header: corner, LO MHz, code, duty %, step %, pole / fLO, HD7 dBc, HD9 dBc

   tt, 100, 979, 43.662, 0.048, 1.70, -42.8, -45.2
   tt, 200, 823, 43.639, 0.045, 1.56, -43.4, -45.3
   tt, 400, 593, 43.649, 0.046, 1.95, -41.7, -43.8
   tt, 800, 304, 43.665, 0.051, 1.80, -42.0, -44.5
   slow, 100, 911, 43.662, 0.050, 1.55, -43.4, -45.8
   slow, 200, 664, 43.655, 0.054, 1.42, -43.8, -46.1
   slow, 400, 283, 43.668, 0.070, 1.80, -42.1, -44.6
   slow, 800, 13, 43.646, 0.119, 1.68, -42.7, -44.7
   fast, 100, 996, 43.665, 0.059, 1.88, -42.1, -44.5
   fast, 200, 870, 43.659, 0.062, 1.72, -42.5, -44.9
   fast, 400, 633, 43.635, 0.062, 2.13, -41.3, -43.1
   fast, 800, 450, 43.663, 0.091, 1.93, -41.6, -44.0

Failures: slow 800 MHz: no code meets the 0.1 % step, the nearest steps 0.119 %.

Image and LO leakage over mismatch draws
----------------------------------------

200 draws of eight cells (seed 1) at 400 MHz and tt, with the spreads of 8 transistor samples of the spreads bench: arm offset sigma 25.2 uA at 2.76 mA, cell gain sigma 0.28 %, sigma of the pulse centres 3.01 ps. Gains and centres are taken against the mean of their own sample. The pulses have ideal edges at 43.65 %, and the baseband at the gates is 0.25 V through the coupling of the model bench at tt.

.. csv-table::
   :header: figure, mean dBc, worst dBc, draws above -40 dBc

   image, -50.3, -43.0, 0
   lo_leak, -44.0, -36.3, 14
   hd3, -54.6, -45.7, 0
   hd5, -61.6, -52.8, 0
