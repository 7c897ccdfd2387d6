Model sweeps
============

Written by ``python3 -m aitlo8.sweeps all`` (``make model-sweeps``) on commit 98f0408 with uncommitted changes, from the duty
laws in ``aitlo8/duty_laws.csv`` and the loads and spreads benches of the sweep configuration. Nothing
here is a CI figure. A failure of a sweep is listed at the end of its section, not dropped.

Duty over every code
--------------------

The duty of each of the 1024 codes comes from the law fitted to the delay-stage runs of the laws bench,
and HD7 and HD9 of the trimmed code come from the Fourier law of that duty with ideal edges behind the
output load of the band. The law's rms error at the probed codes is given beside it.

.. csv-table::
   :header: corner, LO MHz, duty range %, dead codes, nearest code, duty %, step %, largest step %, gaps, HD7 dBc, HD9 dBc, law rms %

   fast, 100, 49.92 to 41.80, 0, 990 (S 1 D 30), 43.649, 0.083, 0.104, 0, -42.0, -44.1, 0.046
   fast, 800, 49.61 to 5.24, 54, 527 (S 15 D 15), 43.653, 0.066, 0.427, 0, -42.1, -44.3, 0.043
   slow, 100, 49.30 to 34.48, 0, 853 (S 5 D 21), 43.648, 0.083, 0.190, 0, -43.4, -45.5, 0.077
   slow, 800, 45.68 to 5.19, 202, 47 (S 30 D 15), 43.802, 0.099, 0.488, 0, -41.5, -47.0, 0.100
   tt, 100, 49.76 to 39.58, 0, 966 (S 1 D 6), 43.648, 0.060, 0.127, 0, -42.7, -44.8, 0.065
   tt, 800, 48.16 to 5.02, 107, 363 (S 20 D 11), 43.630, 0.078, 0.466, 0, -42.8, -44.5, 0.035

Failures: slow 800 MHz: the nearest code gives 43.802 %.

HD7 and HD9 over the band
-------------------------

Between 100 and 800 MHz the rising delay of each code is taken as a time that moves from its 100 MHz fit
to its 800 MHz fit in proportion to log fLO. Edges are ideal, so at 200 MHz these figures put HD7 6 to
7.5 dB higher and HD9 about 2 dB lower than the model bench, which uses the measured edges and the
drain feedback (CI run on commit 99025b0).

.. csv-table::
   :header: corner, LO MHz, code, duty %, step %, pole / fLO, HD7 dBc, HD9 dBc

   tt, 100, 966, 43.648, 0.060, 1.68, -42.7, -44.8
   tt, 200, 767, 43.668, 0.084, 1.52, -42.9, -45.5
   tt, 400, 567, 43.638, 0.090, 1.84, -41.9, -43.8
   tt, 800, 363, 43.630, 0.078, 1.62, -42.8, -44.5
   slow, 100, 853, 43.648, 0.083, 1.53, -43.4, -45.5
   slow, 200, 675, 43.654, 0.072, 1.39, -43.7, -45.9
   slow, 400, 390, 43.641, 0.081, 1.70, -42.5, -44.4
   slow, 800, 47, 43.802, 0.099, 1.52, -41.5, -47.0
   fast, 100, 990, 43.649, 0.083, 1.85, -42.0, -44.1
   fast, 200, 896, 43.648, 0.058, 1.68, -42.5, -44.6
   fast, 400, 740, 43.629, 0.063, 2.01, -41.5, -43.1
   fast, 800, 527, 43.653, 0.066, 1.73, -42.1, -44.3

Failures: none.

Image and LO leakage over mismatch draws
----------------------------------------

200 draws of eight cells (seed 1) at 400 MHz and tt, with the spreads of 8 transistor samples of the spreads bench: arm offset sigma 26.8 uA at 2.71 mA, cell gain sigma 0.24 %, sigma of the pulse centres 3.05 ps. Gains and centres are taken against the mean of their own sample. The pulses have ideal edges at 43.65 %, and the baseband at the gates is 0.25 V through the coupling of the model bench at tt.

.. csv-table::
   :header: figure, mean dBc, worst dBc, draws above -40 dBc

   image, -50.3, -43.3, 0
   lo_leak, -45.9, -38.2, 5
   hd3, -54.6, -45.6, 0
   hd5, -61.6, -52.8, 0
