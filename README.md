# aitlo8

aitlo8 is a hard macro for a frequency-agile radio transmitter on IHP SG13G2. It is an eight-path
polyphase switched-gm upconverter for LO frequencies from 100 to 800 MHz that delivers 0 dBm into
100 Ohm differential. The eight paths cancel every LO harmonic except 8k ± 1. The LO duty cycle is
trimmed near 43.65 %, where the surviving 7th and 9th harmonics are equal and lowest, and a switched
RC filter at the output supplies the rest of the harmonic margin. Every block is hand-written SPICE on
the kit's sg13_lv devices, resistors and capacitors, and the delay array is drawn in Magic.

```
 ckp,ckn  +---------+ ph0..7 +-------------+ lo0..7 +-------------+ outp,outn
 (4 fLO)->| divider |------->| delay_array |------->|  mixer x 8  |----+----> 50 Ohm and choke
          +---------+        +------^------+        +--^-------^--+    |      to vdd, each side
                          s[4:0] ---+ vdac             |       |   +---v----+
                             +------+---+    bb0..7 ---+ vbias |   | filter |<-- f[4:0]
                 d[4:0] ---->|   dac    |                 +----+----+  +--------+
                             +----^-----+       ibias --->| replica |
                                  | vservo                +---------+
                             +----+-----+
                             |  servo   |
                             +----------+
```

A static latch ring divides the clock at 4 fLO into eight 50 % phases 45 degrees apart. Each phase
passes a delay stage whose rising edge is slowed by a bank of triode PMOS devices on vdac: a permanent
leg of four and a half units and five binary-weighted switched legs. A servo holds one triode unit at
the resistance of an rppd reference, and its output is the foot of the ladder DAC; the duty of a code
still moves with supply and temperature, so the trim is found at the supply and temperature at which
the part transmits (datasheet, Trim procedure). The DAC sets vdac between the servo output and a
diode-connected replica of the bank, with its taps graded for equal steps of the delay up to tap 16
and steps 1.4 times as large above, so that the span of D covers the step of 11/9 from bank word 1 to
word 0. The eight LO phases switch eight split-switch mixer cells whose gm devices carry the baseband
phases, and a replica loop holds the arm current at M K ibias = 2.7 mA.

## Results

The figures below come from the whole run `bash .ci/run` (which runs `signoff run` on
`signoff/aitlo8.toml` and `signoff/delay_array.toml`) on a clean clone of commit e5348f3 on 2026-12-22,
which ended SIGNOFF PASS for both configurations. The check on commit 59e9894, which changes comments
and documents only, gave every figure the same.
Every transistor bench simulates the delay array extracted from its layout (capacitance only, the merged
netlist of `layout/extract.tcl`) and the other blocks from their SPICE netlists. The model rows come from
the Python model, whose parameters come from block runs of the model bench at the same corner. Worst is
the worst value over the corners tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V,
85 C), or over the eight mismatch samples at tt where a row has samples. `doc/datasheet.rst` holds the
same run as a datasheet.

| Row | Limit | tt | slow | fast | Worst | Status |
|---|---|---|---|---|---|---|
| duty100: delay stages at 100 MHz, duty of the code found | 43.60 to 43.70 % | 43.655 | 43.671 | 43.638 | 43.671 | met |
| step100: DAC step there | at most 0.1 % | 0.077 | 0.054 | 0.058 | 0.077 | met |
| duty800: delay stages at 800 MHz | 43.60 to 43.70 % | 43.628 | 43.669 | 43.653 | 43.628 | met |
| step800: DAC step there | at most 0.1 % | 0.074 | 0.083 | 0.073 | 0.083 | met |
| code0_800: duty of code 0 at 800 MHz | at least 44.3 % | 48.13 | 45.56 | 49.54 | 45.56 | met |
| weakest_100: duty of code 1023 at 100 MHz | at most 43.0 % | 39.58 | 34.48 | 41.81 | 41.81 | met |
| hd7_200: HD7 at 200 MHz, trimmed | at most -38 dBc | -44.1 | -47.3 | -43.0 | -43.0 | met |
| hd9_200: HD9 at 200 MHz, trimmed | at most -38 dBc | -46.0 | -46.0 | -46.1 | -46.0 | met |
| hd3_400: HD3 at 400 MHz, 8 samples | at most -40 dBc | -50.2 worst sample |  |  | -50.2 | met |
| hd5_400: HD5 at 400 MHz, 8 samples | at most -40 dBc | -55.6 worst sample |  |  | -55.6 | met |
| image_400: image at 400 MHz, 8 samples | at most -40 dBc | -47.5 worst sample |  |  | -47.5 | met |
| lo_leak_400: LO leakage at 400 MHz, 8 samples | at most -40 dBc | -51.5 worst sample |  |  | -51.5 | met |
| pout_400: output power at 400 MHz | at least 0 dBm | 3.30 | 2.44 | 3.02 | 2.44 | met |
| power_800: supply power at 800 MHz | at most 50 mW | 31.8 |  |  | 31.8 | met |
| upconvert_tt: output power at 800 MHz, tt | at least 0 dBm | 2.74 |  |  | 2.74 | met |
| upconvert: output power at 800 MHz | at least 0 dBm | 2.74 | 1.91 | 2.44 | 1.91 | met |
| loop_pm: replica loop phase margin | at least 60 deg | 80.3 | 90.0 | 78.9 | 78.9 | met |
| startup: replica bias settled after a 1 us ramp | at most 20 us | 10.4 | 15.6 | 6.3 | 15.6 | met |
| servo_pm: triode servo loop phase margin at code 0 | at least 60 deg | 72.0 | 74.4 | 70.6 | 70.6 | met |
| noise_35m: output noise at 35 MHz offset, `.noise` estimate (stretch) | at most -140 dBc/Hz | -154.2 | -155.4 | -153.8 | -153.8 | met |
| model_hd7: HD7 at 200 MHz, model (stretch rows, no limit) |  | -44.3 | -47.1 | -43.1 |  | printed |
| model_hd7_error: model against transistors, HD7 at 200 MHz (goals) | at most 2 dB | 0.21 | 0.26 | 0.09 | 0.26 | met |
| oip3_100: OIP3 at 100 MHz, model (stretch) | at least +10 dBm | 14.9 | 12.3 | 16.4 | 12.3 | met |
| model_gm: arm transconductance that the model reads | at least 8.3 mS | 13.90 | 12.54 | 13.29 | 12.54 | met |
| sequencer_bench: failed checks of the sequencer bench | 0 | 0 |  |  | 0 | met |
| sequencer_reset: unknown outputs after reset, Icarus | 0 | 0 |  |  | 0 | met |
| flow_violations: routing violations, stock flow | 0 | 0 |  |  | 0 | met |
| flow_setup: worst setup slack, slow and fast, 5 % derate | at least 0 ns | 1.722 |  |  | 1.722 | met |
| flow_hold: worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.112 |  |  | 0.112 | met |
| vdac_settle: vdac settling after a full-scale code change, ss, 1.08 V, 85 C | at most 2250 ns |  | 1261 |  | 1261 | met |
| duty800_slow_hot: 800 MHz trim at ss, 1.08 V, 85 C | 43.60 to 43.70 % |  | 43.641 |  | 43.641 | met |
| step800_slow_hot: its DAC step | at most 0.1 % |  | 0.060 |  | 0.060 | met |
| code0_800_slow_hot: code 0 at 800 MHz there | at least 44.3 % |  | 45.87 |  | 45.87 | met |
| upconvert_slow_hot: output power at 800 MHz there | at least 0 dBm |  | 0.57 |  | 0.57 | met |
| pout_400_slow_hot: output power at 400 MHz there | at least 0 dBm |  | 1.12 |  | 1.12 | met |
| duty100_fast_cold: 100 MHz trim at ff, 1.32 V, -20 C | 43.60 to 43.70 % |  |  | 43.624 | 43.624 | met |
| step100_fast_cold: its DAC step | at most 0.1 % |  |  | 0.078 | 0.078 | met |
| weakest_100_fast_cold: code 1023 at 100 MHz there | at most 43.0 % |  |  | 40.68 | 40.68 | met |
| overlap100: bank word 0 at D = 0 above word 1 at D = 31 at 100 MHz, in DAC steps of word 1 | at least 1 step | 4.36 | 6.22 | 4.10 | 4.10 | met |
| cutjump800: largest fall from a word's cut to the next word's D = 0 at 800 MHz, words within four of the trimmed word (CI check on commit 6f3645f) | at most 0.1 % | 0.007 | -0.052 | 0.060 | 0.060 | met |
| lo_leak_clean: LO leakage at 400 MHz, mismatch off | at most -60 dBc | -67.7 |  |  | -67.7 | met |
| lo_leak_clean_800: LO leakage at 800 MHz, mismatch off | at most -60 dBc | -76.5 |  |  | -76.5 | met |
| divider_fmax: highest clock that divides by four | at least 4.0 GHz | 4.8 | 4.0 | 4.8 | 4.0 | met |
| filter_200: attenuation at 7 fLO, 200 MHz code | at least 7.6 dB | 11.4 | 12.0 | 10.8 | 10.8 | met |
| delay_spread: rising-edge delay spread of the eight extracted units (`signoff/delay_array.toml`) | at most 1 ps | 0.278 |  |  | 0.278 | met |

The gm device of the mixer is now 100 um by 0.2 um with a 2.4 pF coupling capacitor, so output power
holds 0 dBm at ss, 1.08 V, 85 C: +0.57 dBm at 800 MHz (row upconvert_slow_hot) and +1.12 dBm at 400 MHz (row
pout_400_slow_hot). The triode servo closes the trim at both binding crossed conditions, ss, 1.08 V,
85 C at 800 MHz and ff, 1.32 V, -20 C at 100 MHz, with the step and the end of the range held there too.
With a permanent leg of four and a half units and larger upper DAC steps, bank word 0 at D = 0 lies 4.1
to 6.2 DAC steps above word 1 at D = 31 at 100 MHz (row overlap100), where it lay 0.9 steps below at tt
on the array with four units (design notes, Bank words 1 and 0 at 100 MHz). The wider device raises HD7 at 200 MHz by about 5 dB and lowers HD9 by about 1.5 dB, which leaves HD7
5.0 dB inside the specification's -38 dBc at its worst corner. LO leakage with mismatch off, which a
matched circuit cannot make, reads -67.7 dBc at 400 MHz and -76.5 dBc at 800 MHz now that the bench fits each
gate pair's offset over half a baseband period after the start and starts the chokes at their running
mean (rows lo_leak_clean and lo_leak_clean_800; design notes, Chokes started at their running mean). The model follows the wider device within 0.26 dB at every corner (design notes,
Model on the wider device). Outside CI, the whole circuit holds at least +0.57 dBm at 200, 400 and
800 MHz at five crossed conditions of process, supply, temperature and passives, and at least +0.86 dBm
at 150, 300 and 600 MHz at tt and at ss, 1.08 V, 85 C, with HD7 and HD9 at most -41.0 dBc
(`doc/crossed_corners.rst`, crossed runs on commit 26a478a; `doc/band.rst`, band runs on commit a0156c7;
transistors with the array extracted, mismatch off). LO leakage with mismatch off meets the project's
aim of -60 dBc in every crossed cell, by 0.3 dB at 400 MHz at ff, 1.32 V, 85 C with wcs passives. The
planted faults
were caught: the reversed LO order fails upconvert_tt, the plus gm device of the mixer at five fingers of
twenty moves the model's transconductance below model_gm, the sequencer that forgets its best reading at a
bank change fails sequencer_bench, and the open vdac strap in the layout script fails LVS.

The model's other figures in the same run: HD9 at 200 MHz -43.6, -44.4 and -43.0 dBc at tt, slow and fast (the transistors
give -46.0 to -46.1 dBc), output power at 200 MHz 2.71 dBm at tt (3.29 dBm from tx200 in the same run,
transistors with the array extracted), and noise at fLO + 35 MHz for a 400 MHz LO of -157.4, -157.8 and -156.7 dBc/Hz
against its own carrier. That noise figure holds the arms' noise folded through the switching pulse from
every multiple of fLO (the 1 kOhm sources, the bias resistors and the gm and switch devices) and the
thermal noise of the load, and leaves out the divider and the LO chain. A two-tone run of the whole circuit
at 100 MHz and tt (`make twotone` on commit cc8115a, outside CI, on the 40 um gm device, transistors with
the array extracted) gave OIP3 +15.4 dBm against the model's +15.4 dBm on that device. The sequencer passes
its bench at every corner with walks of 36 to 415 codes, and the flow routes it on a 150 um square die
(370 generic cells in the synthesis of `make rtl-check`).

## Tools you need

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. |
| ngspice 45 with OSDI | every simulation |
| Magic 8.3 | draws the delay array from `layout/delay_array.tcl` and writes its merged extraction |
| IHP SG13G2 in `$PDK_ROOT/ihp-sg13g2` | device models, Magic's technology set-up |
| Python 3.11 with venv | the command benches, the model and the unit tests; `make setup` installs NumPy, pytest and matplotlib from `requirements.txt` |
| Icarus Verilog 13 | the sequencer's self-checking bench and reset test |
| Verilator 5 and Yosys with `read_slang` | `make rtl-check`, lint and synthesis check of the sequencer |
| OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2 | `make flow` and the `flow` bench |
| `$PYTHON_EXE` with the klayout module | `make plot`, the layout picture |

## Getting started

Two commands set everything up on a fresh machine with the tools above:

```
make typical    # draws the array, trims and runs the whole circuit at typical at 800, 400 and 200 MHz
make test       # the unit tests of the measurement code and the array's placement
```

The model's full sweeps and the two-tone run are make targets outside CI, whose results are recorded in
`doc/`: `make model-laws` fits the duty laws at every corner and writes `aitlo8/duty_laws.csv`,
`make model-sweeps` writes `doc/model_sweeps.rst`, and `make twotone` runs two tones through the whole
circuit at 100 MHz (its result is in the design notes). `make band` trims and runs the whole circuit at
150, 300 and 600 MHz at tt and at ss, 1.08 V, 85 C (`doc/band.rst`), and `make filter-bank` measures the
filter bank's capacitance for the filter rule (`doc/filter_rule.rst`). `make converge` writes the configuration of the fixed-code whole-circuit benches at each time step (design notes, Time step of the whole circuit). `make flow` takes the trim sequencer through the
stock OpenROAD flow, and `make rtl-check` lints and synthesises it and checks its cut table against the
cut record. `make cut-record` reads every bank word's cut on the delay-stage deck at tt, slow and fast at
100 and 800 MHz and writes the cut record `aitlo8/cut_duties.csv` and from it the cut table. `python3 -m aitlo8.datasheet --run build/signoff/aitlo8 --array build/signoff/delay_array --label
"..."` draws the datasheet's curves and writes its results table from a sign-off run and the sweeps.

`bash .ci/run` does what CI does: it builds the Python environment, the dac netlist check, the layout and
the sequencer's lint and synthesis check from source, runs the tests, runs `signoff run` on every configuration in `signoff/`, prints
`signoff/pending`, and ends with its CPU time and wall time. To run one bench at one corner, use
`signoff sim signoff/aitlo8.toml BENCH --corner tt` after `make layout`. `make crossed` runs the block
benches at the crossed corners of `doc/crossed_corners.rst`, and `CROSSED_BENCHES="tx200 tx400 tx800"`
adds the whole circuit there. Each of these targets redraws the array first, so start them one after the other, or run `python -m aitlo8.crossed` and `python -m aitlo8.band run` by hand after one `make layout`. Every ngspice run of a command bench takes one of as many slots as the
machine has cores (`AITLO8_NGSPICE_SLOTS` sets fewer), so parallel benches share the cores.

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
enables every triode device with its gate at the servo output, the strongest setting, and sits near 50 %
duty. Within a bank word the duty falls as D rises, by 0.049 % to 0.078 % a step at 100 MHz and 0.060 %
to 0.084 % at 800 MHz at the codes found at the locked corners and the crossed conditions (CI check on
commit e5348f3, crossed record on commit 98f0408), and at the locked corners one bank word is worth 5 to
24 DAC steps there (duty laws). Each bank word overlaps the
next weaker one by at least one DAC step. The weakest pair, words 1 and 0 at 100 MHz, overlaps by 2.6
steps at ff, 1.08 V, 85 C, the least of the conditions run (row overlap100, and the crossed record's
Findings). The trim search starts from the codes in `aitlo8/codes.py`.

The filter code follows a rule for every LO from 100 to 800 MHz (`aitlo8/filters.py`, which every bench
uses): of the codes whose pole with 50 Ohm lies between 1.5 and 2 fLO at typical capacitance, the one
nearest a target ratio that runs through the bench codes. The datasheet's Filter code section and
`doc/filter_rule.rst` give the code for each LO with the pole's ratio to fLO at the capacitor corners.

| LO | Filter code f[4:0] | Pole with 50 Ohm, typical |
|---|---|---|
| 100 MHz | 28 | about 1.7 fLO |
| 200 MHz | 15 | about 1.56 fLO |
| 400 MHz | 5 | about 1.95 fLO |
| 800 MHz | 2 | about 1.8 fLO |

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| dutytrim | command | trim search on the delay-stage deck (divider, delay array, DAC and servo, replica, eight mixer cells as the load) at 100 and 800 MHz, the two searches in parallel, and the duty of code 0 at 800 MHz and of code 1023 at 100 MHz |
| trim100, trim800 | command | one of those searches alone, for the rows at ss, 1.08 V, 85 C and ff, 1.32 V, -20 C |
| overlap | command | duty of S = 1 at D = 30 and 31 and of S = 0 at D = 0 on the delay-stage deck at 100 MHz, each code in its own run, and the overlap of the two words in DAC steps of word 1; `--words` reads other pairs of bank words outside CI |
| cuts | command | for each bank word within four of the corner's seed word at 800 MHz, the duty of its cut code in the committed cut table and of D = 0 of the next weaker word on the delay-stage deck, each code in its own run, and the largest fall from the one to the other; `--words` reads other words, or `all`, outside CI |
| tx200, tx400, tx800 | command | the same search at the bench's LO, then one whole-circuit transient and FFT over one baseband period; outside CI, `--code N` probes code N once in place of the search, and `--steps-per-lo K` and `--reltol X` set the whole circuit's step and reltol |
| loop | deck | replica loop gain by Tian's method at the op-amp output, phase margin |
| startup | deck | replica bias after a 1 us supply ramp |
| arm_op | deck | one mixer cell on the replica's bias with its switch on and its drains at vdd - 0.05 V: arm current against M K ibias, fundamental of the arm current under a 0.24 V gate swing, the current at the bottom of that swing and the coupling division at 25 MHz; prints figures, no row |
| noise | deck | `.noise` of the output with the LO frozen, at fLO + 35 MHz for a 400 MHz LO, referred to a 0 dBm carrier |
| divider | deck | clock sweep from 400 MHz and 3.2 to 4.8 GHz with the delay unit's input inverters as the load; highest clock that divides by four |
| filter | deck | AC of the top cell with the clock held and the output load; pole and attenuation at 7 fLO for each band's code |
| model | command | block runs at the corner (replica bias, one arm's gate sweep, the gate network's transfer and `.noise`, DAC taps and triode unit, output load of each band at every tone it computes, three delay-stage codes at 200 MHz, and at the code the model's duty law picks gate-offset runs at the describing-function swing of the baseband and a cosine and a sine run on both drains), then the model: trimmed HD7 and HD9 at 200 MHz, OIP3 at 100 MHz, noise at 35 MHz offset and the arm's transconductance under the baseband's swing |
| servo_loop | deck | triode servo loop gain at code 0, with the switch tree, vdac and the drawn array as its load, phase margin |
| vdac_settle | deck | DAC and extracted array at ss, 1.08 V, 85 C: vdac settling after full-scale code changes, against the sequencer's wait |
| sequencer | command, no corners | the sequencer in Icarus with its committed cut table, driven from the model's duty curves at every corner at 100 and 800 MHz with long asynchronous strobes, and the reset test |
| flow | command, no corners | the sequencer through the stock OpenROAD flow for ihp-sg13g2, then worst setup and hold slack at the slow and fast standard-cell corners with a 5 % derate, and the routing violations |
| spread | deck, in `signoff/delay_array.toml` | rising-edge delay from ph to lo of the eight extracted units, from divider-sized drivers into two switch gates and 20 fF each |

The duty of a phase is the share of the LO period in which its mixer arm current exceeds half its
on-value, and a code counts only if every phase shows exactly one rise and one fall in the measured LO
period, which starts 2.5 ns after the clock. The search starts at the expected code, jumps along the
measured duty law, and returns the code nearest 43.65 % among the probed codes whose step to both D
neighbours meets 0.1 %. It takes at most 8 probes at 100 MHz and 5 elsewhere, and fails past that.
The make targets outside CI (`make crossed`, `make band`) allow 10 probes, enough for a seed two bank
words away. The
whole-circuit benches start every coupling capacitor with its steady-state charge, taken from an AC
analysis of the gate networks, and turn the baseband phase so that the cells that conduct at t = 0 carry
no differential current, so the chokes start with no differential current. A first run over 20 ns and
half a baseband period fits the offset that the first LO edges leave on each gate pair, carried back to
t = 0 with the gate network's time constant, and reads how far the chokes' current at t = 0 exceeds
their mean while the LO runs. The measured run starts with those offsets removed and with each choke at
its running mean, through a source beside the choke that stops just after t = 0. The
window starts 20 ns after the clock. Noise in ngspice's transient analysis is absent, so the noise figure is an estimate from `.noise`
and says so.

## Simulation cost

The figures below are CPU time on one thread at the typical corner, printed by the command benches in
the CI check on commit e5348f3, with up to eight runs sharing the machine's eight cores. The clock cycle is
one cycle of the 4 fLO input clock. A trim probe covers 2.5 ns of settling and one measured LO period
(9 clock cycles at 100 to 400 MHz, 13 at 800 MHz). The whole-circuit cost includes its AC start-up
analysis and its gate-offset run, which settles for 20 ns and then spans half a baseband period.

| Bench | Trim search | Whole circuit | Total |
|---|---|---|---|
| dutytrim | 210 s at 100 MHz (3 probes and code 1023), 91 s at 800 MHz (3 probes and code 0) | none | 5.0 min |
| overlap | 153 s for its 3 codes at 100 MHz, each in its own run | none | 2.5 min |
| cuts (CI check on commit 6f3645f) | 311 s for its 18 codes at 800 MHz, each in its own run (279 s and 298 s at slow and fast) | none | 5.2 min |
| tx200 | 155 s | 478 s | 10.5 min |
| tx400 | 85 s | 302 s | 6.5 min |
| tx800 | 77 s | 240 s | 5.3 min |
| tx800 at ss, 1.08 V, 85 C (row upconvert_slow_hot) | 60 s | 174 s | 3.9 min |
| tx400 at ss, 1.08 V, 85 C (row pout_400_slow_hot) | 79 s | 193 s | 4.5 min |
| model | three codes at 200 MHz and five pulse runs at the code found, with the block decks | none | 8.0 min |

| Deck | CPU per clock cycle |
|---|---|
| delay-stage probe, 100 MHz LO | 5.85 s |
| delay-stage probe, 200 MHz LO | 5.73 s |
| delay-stage probe, 400 MHz LO | 3.16 s |
| delay-stage probe, 800 MHz LO | 1.74 s |
| whole circuit, 200 MHz LO, 1/512 of the period | 2.11 s |
| whole circuit, 400 MHz LO | 1.17 s |
| whole circuit, 800 MHz LO | 0.75 s |

The probe's time step is limited to 4.88 ps at 100 MHz and 2.44 ps above, which holds the duty within
0.006 %, and the searches take three probes where the first circuit's took up to twenty. The whole
circuit's step is limited to 1/512 of the LO period up to 200 MHz, which holds HD7 at 200 MHz within
0.2 dB of a 2048-step run and costs 5 % to 12 % more than 1/128, and to 1/128 above (design notes, Time
step of the whole circuit). The transients
run on ngspice's default sparse solver, which costs 10 % to 20 % more a clock cycle than KLU did in the
previous run (6.18 s and 1.78 s a cycle for the 100 MHz probe and the 200 MHz whole circuit), because KLU
stopped the fast-corner probe at its first step (design notes). The merged extraction of the array
costs about as much as its schematic, where Magic's netlist with one device a finger cost 2.8 times as
much. The loop, startup, divider, filter and vdac_settle decks take seconds to a minute each, the noise
deck about 75 s in the check on commit 9a9f9ab, the sequencer bench 3.7 s of simulation, and the flow 207 s of
CPU and 225 s of wall time on two cores.

The run named in Results took 13246 s (221 CPU-minutes) of CPU and 1815 s (30 minutes) of wall time on
this machine's eight cores, with nothing else running. That is over the aim of 200 CPU-minutes, and inside
the aim of 30 minutes and the bound of 60 minutes. Its spec check took 1525 s, its three planted faults
243 s and the array's own configuration under a minute. The check on commit 59e9894 ran the same decks
in 11210 s (187 CPU-minutes) and 1522 s (25 minutes), so the CPU time of one design moves by about 15 %
from check to check on this machine. The check on commit 6f3645f, with the cuts bench and row cutjump800 (887 CPU-seconds over the three corners), took 11286 s (188 CPU-minutes) and 1571 s (26 minutes). The check on commit 985dcce, which changed documents only, took 11000 s (183 CPU-minutes) and 1482 s (25 minutes). The check on commit f3e45d4 ran the same
benches without the overlap bench in 426 CPU-minutes and 65 minutes, and every deck in the table above cost about twice as many CPU-seconds a
clock cycle there (11.82 s against 5.85 s for the 100 MHz probe, 3.88 s against 2.11 s for the 200 MHz
whole circuit), so most of the difference is the machine that ran the check, not the design. The
permanent leg and the ladder change no run's clock cycles, and the row overlap100 adds three runs of
three probes at 100 MHz, 414 CPU-seconds over the three corners. Nothing was found to save them, and the
CPU time stands in ``signoff/pending``. Every ngspice run of
a command bench holds one of eight slots, so the model bench's own pool never runs beside sign-off's eight
jobs with more processes than cores.

## Layout of the repository

| Folder | Holds |
|---|---|
| design/ | one file a block and the top cell aitlo8; `dac_ladder.py` writes `dac.sp` from `dac_grading.csv`, which `dac_ladder.py --sweep` writes from a delay sweep of the array |
| layout/ | `delay_array.tcl`, the Magic script that draws the array (`make layout` writes `build/layout/`), `extract.tcl`, which writes the merged extraction that sign-off simulates (`build/pex/`), and `plot.py` (`make plot` writes `doc/delay_array_layout.png`) |
| bench/ | the plain decks; `delay_array_tt.sp` is the deck of the array's own row in `signoff/delay_array.toml` |
| aitlo8/ | the measurement code (tones, duty, trim search, arm current), the sign-off environment (`environment.py`) and the delay-stage probe with its search (`probe.py`) below the command benches (`benches.py`), the ngspice runner with its slots (`ngspice.py`), `crossed.py` for `make crossed`, `converge.py` for `make converge`, the filter rule (`filters.py`, with the bank law `filter_bank.csv`), the band runs (`band.py`), the model (`model.py`, its bench `modelbench.py` and its duty laws `duty_laws.csv`), the sweeps (`sweeps.py`), the cut bench and cut record (`cuts.py`, with the record `cut_duties.csv`), the two-tone run (`twotone.py`) and the datasheet's curves (`datasheet.py`) |
| rtl/ | the trim sequencer and its cut table, which `python3 -m tb.cut_points` writes from the cut record |
| tb/ | the sequencer's self-checking bench, its reset test and `run.py`, which runs both |
| flow/ | the sequencer's stock OpenROAD flow: `flow.py`, its `config.mk`, SDC and report scripts |
| signoff/ | `aitlo8.toml`, the locked `aitlo8.limits.toml`, `delay_array.toml` and `pending` |
| tests/ | unit tests, and `tests/faults` for the planted faults |
| doc/ | `datasheet.rst` with its curves and results table, `model_sweeps.rst`, `design_review.rst`, `design_notes.rst`, `crossed_corners.rst`, `band.rst` with `band_results.csv`, `filter_rule.rst` and the layout picture |

What is not built or not met yet is listed in `signoff/pending`, which CI prints at the end of every run.
