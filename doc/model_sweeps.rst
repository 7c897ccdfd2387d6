Model sweeps
============

Written by ``python3 -m aitlo8.sweeps all`` (``make model-sweeps``) on commit fb6ed9d with uncommitted changes, from the duty
laws in ``aitlo8/duty_laws.csv`` and the loads and spreads benches of the sweep configuration. Nothing
here is a CI figure. A failure of a sweep is listed at the end of its section, not dropped.

Duty over every code
--------------------

The duty of each of the 1024 codes comes from the law fitted to the delay-stage runs of the laws bench,
and HD7 and HD9 of the trimmed code come from the Fourier law of that duty with ideal edges behind the
output load of the band. The law's rms error at the probed codes is given beside it.

.. csv-table::
   :header: corner, LO MHz, duty range %, dead codes, nearest code, duty %, step %, largest step %, gaps, HD7 dBc, HD9 dBc, law rms %

   fast, 100, 49.90 to 41.31, 0, 986 (S 1 D 26), 43.643, 0.058, 0.082, 1, -42.1, -44.1, 0.055
   fast, 800, 49.55 to 5.16, 65, 545 (S 14 D 1), 43.637, 0.072, 0.334, 0, -42.3, -44.2, 0.027
   slow, 100, 49.27 to 33.53, 0, 849 (S 5 D 17), 43.654, 0.059, 0.159, 0, -43.3, -45.6, 0.072
   slow, 800, 45.53 to 5.26, 222, 72 (S 29 D 8), 43.652, 0.125, 0.487, 0, -43.0, -45.2, 0.100
   tt, 100, 49.76 to 38.90, 0, 946 (S 2 D 18), 43.636, 0.056, 0.106, 0, -42.8, -44.7, 0.057
   tt, 800, 48.08 to 5.14, 117, 359 (S 20 D 7), 43.643, 0.086, 0.432, 0, -42.6, -44.6, 0.040

Failures: fast 100 MHz: 1 pairs of words leave a gap, no overlap; slow 800 MHz: no code meets the 0.1 % step, the nearest steps 0.125 %.

HD7 and HD9 over the band
-------------------------

Between 100 and 800 MHz the rising delay of each code is taken as a time that moves from its 100 MHz fit
to its 800 MHz fit in proportion to log fLO. Edges are ideal, so at 200 MHz these figures put HD7 6 to
7.5 dB higher and HD9 about 2 dB lower than the model bench, which uses the measured edges and the
drain feedback (CI run on commit 99025b0).

.. csv-table::
   :header: corner, LO MHz, code, duty %, step %, pole / fLO, HD7 dBc, HD9 dBc

   tt, 100, 946, 43.636, 0.056, 1.68, -42.8, -44.7
   tt, 200, 766, 43.643, 0.070, 1.52, -43.2, -45.2
   tt, 400, 611, 43.647, 0.077, 1.84, -41.8, -43.9
   tt, 800, 359, 43.643, 0.086, 1.62, -42.6, -44.6
   slow, 100, 849, 43.654, 0.059, 1.53, -43.3, -45.6
   slow, 200, 572, 43.664, 0.076, 1.39, -43.6, -46.1
   slow, 400, 251, 43.637, 0.095, 1.70, -42.5, -44.4
   slow, 800, 72, 43.652, 0.125, 1.52, -43.0, -45.2
   fast, 100, 986, 43.643, 0.058, 1.85, -42.1, -44.1
   fast, 200, 862, 43.646, 0.062, 1.68, -42.6, -44.6
   fast, 400, 716, 43.644, 0.055, 2.01, -41.3, -43.3
   fast, 800, 545, 43.637, 0.072, 1.73, -42.3, -44.2

Failures: slow 800 MHz: no code meets the 0.1 % step, the nearest steps 0.125 %.

Image and LO leakage over mismatch draws
----------------------------------------

200 draws of eight cells (seed 1) at 400 MHz and tt, with the spreads of 8 transistor samples of the spreads bench: arm offset sigma 26.8 uA at 2.71 mA, cell gain sigma 0.24 %, sigma of the pulse centres 3.01 ps. Gains and centres are taken against the mean of their own sample. The pulses have ideal edges at 43.65 %, and the baseband at the gates is 0.25 V through the coupling of the model bench at tt.

.. csv-table::
   :header: figure, mean dBc, worst dBc, draws above -40 dBc

   image, -50.4, -43.3, 0
   lo_leak, -45.9, -38.2, 5
   hd3, -54.7, -45.7, 0
   hd5, -61.7, -52.9, 0
