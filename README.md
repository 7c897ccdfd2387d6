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

RESULTS_TABLE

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
| dutytrim | command | trim search on the delay-stage deck (divider, delay array, DAC, replica, eight mixer cells as the load) at 100 and 800 MHz |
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
run. CI_WALL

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
