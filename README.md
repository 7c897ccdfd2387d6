# aitlo8

aitlo8 is a hard macro for a frequency-agile radio transmitter on IHP SG13G2. It is an eight-path
polyphase switched-gm upconverter for LO frequencies from 100 to 800 MHz that delivers 0 dBm into
100 Ohm differential. The eight paths cancel every LO harmonic except 8k ± 1. The LO duty cycle is
trimmed near 43.65 %, where the surviving 7th and 9th harmonics are equal and lowest, and a switched
RC filter at the output supplies the rest of the harmonic margin. Every block is hand-written SPICE on
the kit's sg13_lv devices, resistors and capacitors.

```
 ckp,ckn  +---------+ ph0..7 +-------------+ lo0..7 +-------------+ outp,outn
 (4 fLO)->| divider |------->| delay_array |------->|  mixer x 8  |----+----> 50 Ohm and choke
          +---------+        +------^------+        +--^-------^--+    |      to vdd, each side
                          s[4:0] ---+ vdac             |       |   +---v----+
                             +------+---+    bb0..7 ---+ vbias |   | filter |<-- f[4:0]
                 d[4:0] ---->|   dac    |                 +----+----+  +--------+
                             +----------+       ibias --->| replica |
                                                          +---------+
```

A static latch ring divides the clock at 4 fLO into eight 50 % phases 45 degrees apart. Each phase
passes a delay stage whose rising edge is slowed by a bank of triode PMOS devices on vdac, and the
ladder DAC sets vdac as a fraction of the triode overdrive. The eight LO phases switch eight split-switch
mixer cells whose gm devices carry the baseband phases, and a replica loop holds the arm current at
M K ibias = 2.7 mA.

## Results

The figures below come from schematic simulations in ngspice (no layout is extracted yet), in the
whole run `bash .ci/run` (which runs `signoff run signoff/aitlo8.toml`) on a clean clone of commit
af1ad14 on 2026-12-20. That run ended in SIGNOFF FAIL only because of the pending list: duty100 and
step100, which it found unmet, were not on it yet, and four rows on it (the model's stretch rows) had
nothing failing under them. The next commit mended the list and changed no circuit or bench. The planted
fault was caught. Worst is the worst value over the corners tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and
fast (ff, 1.32 V, 85 C), or over the eight mismatch samples at tt where a row has samples.

| Row | Limit | tt | slow | fast | Worst | Status |
|---|---|---|---|---|---|---|
| duty100: delay stages at 100 MHz, duty of the code found | 43.60 to 43.70 % | 43.730 | 43.671 | 43.657 | 43.730 | unmet, pending |
| step100: DAC step there | at most 0.1 % | 0.096 | 0.085 | 0.118 | 0.118 | unmet, pending |
| duty800: delay stages at 800 MHz | 43.60 to 43.70 % | 43.631 | 42.430 | 43.664 | 42.430 | unmet, pending |
| step800: DAC step there | at most 0.1 % | 0.060 | 0.107 | 0.073 | 0.107 | unmet, pending |
| hd7_200: HD7 at 200 MHz, trimmed | at most -38 dBc | -49.2 | -52.4 | -47.9 | -47.9 | met |
| hd9_200: HD9 at 200 MHz, trimmed | at most -38 dBc | -44.4 | -45.0 | -44.2 | -44.2 | met |
| hd3_400: HD3 at 400 MHz, 8 samples | at most -40 dBc | -54.7 worst sample | | | -54.7 | met |
| hd5_400: HD5 at 400 MHz, 8 samples | at most -40 dBc | -58.8 worst sample | | | -58.8 | met |
| image_400: image at 400 MHz, 8 samples | at most -40 dBc | -47.5 worst sample | | | -47.5 | met |
| lo_leak_400: LO leakage at 400 MHz, 8 samples | at most -40 dBc | -45.4 worst sample | | | -45.4 | met |
| pout_400: output power at 400 MHz | at least 0 dBm | 1.85 | 1.07 | 1.56 | 1.07 | met |
| power_800: supply power at 800 MHz | at most 50 mW | 30.6 | | | 30.6 | met |
| upconvert_tt: output power at 800 MHz, tt | at least 0 dBm | 1.37 | | | 1.37 | met |
| upconvert: output power at 800 MHz | at least 0 dBm | 1.37 | 0.53 | 1.05 | 0.53 | met |
| loop_pm: replica loop phase margin | at least 60 deg | 82.7 | 89.0 | 81.5 | 81.5 | met |
| startup: replica bias settled after a 1 us ramp | at most 20 us | 8.7 | 13.0 | 5.4 | 13.0 | met |
| noise_35m: output noise at 35 MHz offset, `.noise` estimate (stretch) | at most -140 dBc/Hz | -164.2 | -165.1 | -163.4 | -163.4 | met |
| duty800_slow_hot: 800 MHz trim at ss, 1.08 V, 85 C | 43.60 to 43.70 % | | 41.27 | | 41.27 | unmet, pending |
| duty100_fast_cold: 100 MHz trim at ff, 1.32 V, -20 C | 43.60 to 43.70 % | | | 43.679 | 43.679 | met |
| lo_leak_clean: LO leakage at 400 MHz, mismatch off | at most -60 dBc | -68.7 | | | -68.7 | met |

The model rows (model_hd7_*, oip3_100 and the model comparison goals), the sequencer and flow rows are
not built yet. At 400 MHz with mismatch off the image is -90.7 dBc and HD3 -93.6 dBc at tt, so the
sampled figures above are set by mismatch. The arm current at the baseband trough is 0.56 mA or more in
every tx run, and the mean arm on-current at 800 MHz and tt is 2.81 mA against M K ibias = 2.70 mA.

## Tools you need

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. |
| ngspice 45 with OSDI | every simulation |
| IHP SG13G2 in `$PDK_ROOT/ihp-sg13g2` | device models |
| Python 3.11 with venv | the command benches and the unit tests; `make setup` installs NumPy and pytest from `requirements.txt` |

## Getting started

Two commands set everything up on a fresh machine with the tools above:

```
make typical    # trims and runs the whole circuit at typical at 800, 400 and 200 MHz, and prints its figures
make test       # the unit tests of the measurement code
```

`bash .ci/run` does what CI does: it builds from source, runs the tests, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`. To run one bench at one corner, use
`signoff sim signoff/aitlo8.toml BENCH --corner tt`.

## Ports

| Pin | Direction | Description |
|---|---|---|
| bb0 to bb7 | input | baseband phase k, Vbb cos(2 pi fbb t + k 45 deg), from a 1 kOhm source, AC-coupled inside |
| ckp, ckn | input | differential clock at 4 fLO, 0 V to vdd, 50 Ohm source |
| ibias | input | bias current, 100 uA into the pin |
| s0 to s4 | input | triode bank enables, binary weighted (s0 is one unit) |
| d0 to d4 | input | ladder DAC code |
| f0 to f4 | input | output capacitor enables, binary weighted |
| outp, outn | output | differential output current into 2 x 50 Ohm and chokes to vdd outside the core |
| vdd, vss | supply | 1.2 V (1.08 V to 1.32 V), ground |

The trim code is c = 32 (31 - S) + D, where S is the bank word s[4:0] and D the DAC word d[4:0]. Code 0
enables every triode device at the largest overdrive and sits near 50 % duty. Within a bank word the duty
falls as D rises. The filter code for each LO band is in the table below, and the trim search starts from
the bank words in `aitlo8/codes.py`.

| LO band | Filter code f[4:0] | Pole with 50 Ohm |
|---|---|---|
| 100 MHz | 28 | about 1.7 fLO |
| 200 MHz | 15 | about 1.55 fLO |
| 400 MHz | 5 | about 1.95 fLO |
| 800 MHz | 2 | about 1.8 fLO |

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| dutytrim | command | trim search on the delay-stage deck (divider, delay array, DAC, replica, eight mixer cells as the load) at 100 and 800 MHz, the two searches in parallel |
| trim100, trim800 | command | one of those searches alone, for the rows at ss, 1.08 V, 85 C and ff, 1.32 V, -20 C |
| tx200, tx400, tx800 | command | the same search at the bench's LO, then one whole-circuit transient and FFT over one baseband period |
| loop | deck | replica loop gain by Tian's method at the op-amp output, phase margin |
| startup | deck | replica bias after a 1 us supply ramp |
| noise | deck | `.noise` of the output with the LO frozen, at fLO + 35 MHz for a 400 MHz LO, referred to a 0 dBm carrier |

The duty of a phase is the share of the LO period in which its mixer arm current exceeds half its
on-value, and a code counts only if every phase shows exactly one rise and one fall in each of the three
measured LO periods. The search returns the code nearest 43.65 % within the bank word that brackets the
target, and searches the overlapping words only where that code misses by more than 0.05 % or its
step exceeds 0.1 %. The whole-circuit benches start every coupling capacitor with its steady-state charge,
taken from an AC analysis of the gate networks, and turn the baseband phase so that the cells that
conduct at t = 0 carry no differential current, so the chokes start in steady state too. Noise in
ngspice's transient analysis is absent, so the noise figure is an estimate from `.noise` and says so.

## Simulation cost

The figures below are CPU time on one thread at the typical corner, printed by the command benches in
the CI run named in Results, with eight runs sharing the machine's eight cores. The clock cycle is one
cycle of the 4 fLO input clock. The whole-circuit cost includes its AC start-up analysis and its half
baseband period of gate-offset run.

| Bench | Trim search | Whole circuit | Total |
|---|---|---|---|
| dutytrim | 1719 s at 100 MHz (20 probes), 135 s at 800 MHz (5 probes) | none | 30.9 min |
| tx200 | 522 s | 862 s | 23.1 min |
| tx400 | 263 s | 555 s | 13.6 min |
| tx800 | 147 s | 321 s | 7.8 min |

| Deck | CPU per clock cycle |
|---|---|
| delay-stage probe, 100 MHz LO | 5.06 s |
| delay-stage probe, 800 MHz LO | 1.59 s |
| whole circuit, 200 MHz LO | 3.82 s |
| whole circuit, 400 MHz LO | 2.46 s |
| whole circuit, 800 MHz LO | 1.42 s |

The loop, startup and noise decks take a few seconds each. CI prints its wall time at the end of every
run. The run named in Results took 5717 s (95 minutes) of wall time on this machine's eight cores, over
the 30-minute aim and under the 120-minute limit. Its spec check took 87 minutes and the planted fault
8 minutes. The trim searches at the crossed temperature ends then ran both frequencies and started last,
so they now run one search each (benches trim100 and trim800), and dutytrim runs its two searches in
parallel.

## Layout of the repository

| Folder | Holds |
|---|---|
| design/ | one file a block and the top cell aitlo8; `dac_ladder.py` writes `dac.sp` |
| bench/ | the plain decks; `divider_tt.sp` and `delay_array_tt.sp` are the block benches used while designing, in the same form, and are not part of sign-off |
| aitlo8/ | the measurement code (tones, duty, trim search, arm current) and the command benches |
| signoff/ | `aitlo8.toml`, the locked `aitlo8.limits.toml` and `pending` |
| tests/ | unit tests, and `tests/faults` for the planted faults |
| doc/ | `design_review.rst` and `design_notes.rst` |

What is not built or not met yet is listed in `signoff/pending`, which CI prints at the end of every run.
