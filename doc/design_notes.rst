Design notes
============

Each note records a design failure met while building the circuit, its cause and its fix. Figures are
from schematic simulations at the typical corner unless a note says otherwise.

Mixer arm length
----------------
At L = 0.13 um the gm device's current moved by 2.9 % between the replica drain (vdd - 0.15 V) and the
mixer drain (vdd). L = 0.2 um cuts this to 2.0 % to 2.3 % over the three corners, measured on the loop
bench, and also raises the current at a given gate voltage. The budget of 1 % is still missed. A longer
gm device or a smaller gap would meet it, at the cost of gate capacitance or op-amp offset sensitivity.

Replica op-amp input stage
--------------------------
An NMOS pair with a plain PMOS mirror load put both input devices in triode, because the inputs sit only
0.15 V below vdd, and the first stage gave 19 dB. A folded-cascode first stage with its output taken from
an NMOS mirror gives 58 dB.

Replica bias mirror length
--------------------------
With 2 um by 1 um NMOS units the 1:1 bias copy was 10.8 % high, because the two drains differ by
0.32 V. Units of 1 um by 4 um bring the error to 0.4 % at tt and about 2 % at the corners.

Replica reference mirror
------------------------
At 0.15 V of drain-source voltage the feed PMOS sits at the edge of saturation, and a plain diode mirror
delivered 4 % to 35 % less than its ratio. The reference PMOS drain is now held at the same 0.15 V by a
cascode, and that node is the op-amp's reference input. The gap first came out at 0.142 V, because the
cascode and the level shift run at different drain voltages. The level-shift resistor was raised from
15 kOhm to 15.8 kOhm to centre it.

Replica compensation
--------------------
A 4 kOhm nulling resistor left the loop gain flat near -7 dB up to 300 MHz. At 2.4 kOhm, close to 1/gm of
the output device, the loop gain rolls off cleanly with at least 14.5 dB of gain margin.

Loop-gain probe
---------------
The sign-off tool includes a block only where the deck instantiates it by name, and the loop deck first
probed an inner subcircuit of the replica block, so the block was left out of the run. The replica now
has the op-amp output (drive) and the replica gate (gate) as separate ports. The top cell joins them, and
the loop deck opens the join with its probe.

Divider clock receiver
----------------------
With two receiver stages the clock at the slow corner was a 0.05 V to 0.96 V triangle at 3.2 GHz, and the
ring missed edges. A third, larger stage restores full swing. The cross-coupled pair that aligns the two
receivers also held the first stage back, so the toggle limit at slow was near 3.7 GHz. Halving the pair
and enlarging the first two stages raised it to 4.0 GHz.

Divider keepers
---------------
With 0.6 um by 0.3 um keepers the clocked stacks fought the keepers, the slow-corner latch delay grew
cycle by cycle and the ring skipped an edge. Minimum keepers fixed it.

Divider duty
------------
A weak first output buffer skewed the phase duty by up to 3 % at slow. A 1 um by 0.5 um stage into a
4 um by 2 um stage keeps every phase within 0.5 % of 50 % at every corner.

Divider start in simulation
---------------------------
The operating point of the latch ring lands on its symmetric metastable state, and the noiseless
transient stays there. Every bench that runs the divider sets a state on the ring's cycle with ``.ic``.
The circuit itself needs no reset, because a 20 mV offset on one latch starts the ring.

Baseband start
--------------
A baseband cosine switched on from its mean leaves each coupling capacitor with an offset of about
Vbb sin(phase) / (2 pi fbb R C), because the steady state of the high-pass carries a quadrature charge.
With the 250 kHz corner this polyphase offset is near -34 dBc at 400 MHz by that estimate, and it is
upconverted to fLO like the signal. The first whole-circuit run grew the cosine under a raised-cosine
envelope over two baseband periods with the clock held. The same estimate applied to that envelope
leaves the offset only about 10 dB lower, and the run showed a second fault: the chokes carried the
baseband current of the four conducting cells when the clock started, and that current decayed with
L/R = 9.4 ns into the window. Its spectral leakage set a floor near -50 dBc around the carrier, and the
LO leakage read -47.5 dBc at 800 MHz and tt.

The whole-circuit benches now start in steady state instead. An AC analysis gives each gate's
baseband phasor, and each gate starts at its operating point plus the real part of that phasor. The
baseband phase is turned until the four cells that conduct at t = 0 carry no differential current, so
the chokes start empty. The first LO edges still leave a few millivolts of offset on each gate pair,
because the source nodes of the arms that were off at the operating point sit at a level that depends
on the baseband. A run of half a baseband period measures that offset on every pair and removes it from
the start values. At 800 MHz and tt the LO leakage read -35.8 dBc with the AC start alone and -61.5 dBc
with the offset removed (``signoff sim signoff/aitlo8.toml tx800 --corner tt
--samples 0``).

Output power
------------
With 0.22 V of baseband at the pins the 800 MHz output was +0.36 dBm at tt, which leaves no room for the
fast corner. The baseband amplitude is now 0.25 V, which gives +1.37 dBm with a trough current of
0.60 mA, so the arm still conducts through the whole baseband period.

Duty at the switch threshold
----------------------------
The delay array was first sized with the duty read at vdd/2 of the LO line, where code 0 gave 45.0 % at
800 MHz at slow. Read at half the arm current, as the trim reads it, the same code gives 42.4 %, because
the switch turns on and off well away from vdd/2 on the slow corner's 49 ps edges, so no code reaches
43.65 % at 800 MHz at slow (``signoff sim signoff/aitlo8.toml tx800 --corner slow``). Two attempts are
recorded.

1. Delay inverter NMOS 8 um at L = 0.18 um (the design as it stands). At tt the 800 MHz trim lands at
   43.64 % with a step of 0.054 % to 0.080 %, and at slow code 0 gives 42.4 %.
2. Delay inverter NMOS 4 um, which slows every falling edge of the delay node. Code 0 at 800 MHz rose to
   46.1 % at slow and 45.2 % at ss, 1.08 V, 85 C, but the 800 MHz target then needs more resistance-
   dependent delay, and the step between neighbouring DAC codes at tt grew to 0.094 % to 0.122 %, over
   the 0.1 % limit at nearly every code near the target.

The step at 800 MHz is 1.1 % of the resistance-dependent delay at the chosen code, so it stays under
0.1 % only while that delay is under about 115 ps, and the bank cannot also cover the slow corner's
weaker triode devices at the top of the band. The design keeps attempt 1, and the slow-corner rows of the
800 MHz trim stay on the pending list until the bank's range and step are reworked together.

DAC replica unit
----------------
The ladder was first sized on a triode unit of 0.15 um by 0.5 um, and the delay array then settled on
0.44 um by 0.5 um, so the replica no longer matched the bank. ``design/dac_ladder.py`` now holds the
final unit, and CI regenerates ``dac.sp`` and fails if it differs from the committed file.

Start state of the coupling deck
--------------------------------
The AC analysis that gives the gates' start values first found its operating point with ``.nodeset`` on
the divider, which ngspice treats as a hint only, and it settled with all four master latches high, so
cells 1, 3, 5 and 7 conducted instead of 4 to 7. The conducting cells are now taken from the divider's
start state, which the whole-circuit run forces with ``.ic``.

Operating-point warnings
------------------------
At the fast corner ngspice prints "singular matrix" for a mixer gate node before it starts gmin
stepping, and then finds the operating point. The command benches first treated that warning as a
failed run. They now fail on errors, aborted runs, iteration limits and "timestep too small", and pass
the recovered warning.

Simulation cost
---------------
The first delay-stage probe at 100 MHz took 7 minutes for 50 ns. Most of the time was spent loading the
PSP devices, about 5 ms per Newton iteration for the whole deck, with five iterations per accepted time
point at reltol = 1e-4. The decks now run at the default reltol with Gear integration, the probe limits
its step to 1/64 of the LO period, and the DAC tree uses NMOS switches alone, because every tap lies
below 0.3 V where the PMOS half of a transmission gate never conducts. That removed 62 devices.

CI time
-------
The first whole run took about 100 minutes of wall time on eight cores, against the 30-minute aim and
the 120-minute limit. Most of it was the trim search at 100 MHz, where one probe of 4.25 LO periods
costs about 80 s, and the two runs of dutytrim at the crossed temperature ends, each of which ran both
searches and started last. The rows at those ends now read the benches trim100 and trim800, which run
one search each, and dutytrim runs its two searches in parallel.

Trim range and step, third attempt
----------------------------------
The first circuit missed the 800 MHz trim at slow, because code 0 gave 42.4 % there, and the duty step at
100 MHz, because its ladder stepped the triode resistance by 1.1 % and the delay on the 100 MHz bank word
moves 1.1 to 1.7 times as fast as that resistance. The third attempt reworked the delay array and the
DAC together.

The sizes were chosen on a sweep deck that drives the delay array from eight phase drivers sized like
the divider's output buffer, loads it with eight mixer cells and the replica, forces vdac, and steps the
bank word and vdac once every two LO periods of 4 ns. It reads the rising minus falling delay from each
phase to its arm current, which sets the duty at every LO frequency. The runs were made by hand and
are not kept, and ``design/dac_ladder.py --sweep`` builds the same deck for the ladder's grading. At
code 0 it agreed with the delay-stage probe at 800 MHz and tt within 1 ps. A point read right after a large step from a strong to a
weak setting came out up to 46 ps short, so the sweep orders its points from strong to weak.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Reason and effect on the sweep deck
   * - Delay PMOS 13 um to 20 um
     - Its 200 Ohm was a third of the strongest bank's resistance. The strongest code's skew at slow
       fell from 57.6 ps to 22.8 ps.
   * - Delay NMOS 8 um to 5 um
     - The slower fall of the delay node takes 50 to 80 ps off every code's skew, which raises code 0
       at 800 MHz at every corner.
   * - Permanent leg of four units, unit length 0.5 um to 0.7 um
     - Adjacent bank words differ by 5/4 at most, and the weakest code still reaches 43.65 % at
       100 MHz at ff, 1.32 V, -20 C.
   * - Ladder graded in delay
     - ``design/dac_ladder.py --sweep`` sweeps vdac on bank word 1 at tt, slow and fast and fits the
       fixed skew on words 0 to 2. The taps give equal steps of the resistance-dependent delay at fast,
       where that delay is steepest against the triode resistance (log slope 1.66, against 1.48 at tt
       and 1.29 at slow). The span in delay came out within 1 % of the same at all three corners,
       because the ladder divides the replica's overdrive.

A first grading at 1.0 % a step gave duty steps of 0.10 % at 800 MHz at fast (codes 496 to 498 read
42.97, 42.87 and 42.77 % on the delay-stage probe, schematic) and 0.053 % at 100 MHz at tt. The ladder
now steps 0.8 % of that delay, 1.28 times over its 31 steps. On the extracted array, dutytrim then gives
the following (``signoff sim signoff/aitlo8.toml dutytrim --corner tt,slow,fast``, step to the worse D
neighbour).

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 MHz code, duty, step
     - 800 MHz code, duty, step
   * - tt
     - 982, 43.668 %, 0.051 %
     - 327, 43.676 %, 0.059 %
   * - slow
     - 914, 43.646 %, 0.046 %
     - code 99 expected; codes 96 to 98 read 43.875, 43.790 and 43.707 %
   * - fast
     - 996, 43.660 %, 0.054 %
     - 450, 43.663 %, 0.068 %

The slow search at 800 MHz ran out of its five probes in that run, because its seed lay 25 codes away.
The seeds in ``aitlo8/codes.py`` now come from these runs.
With the seed from that run the slow search finds code 99 at 43.620 % with a step of 0.086 % in three
probes (``signoff sim signoff/aitlo8.toml trim800 --corner slow --at temp=-20``).

On the extracted array the trim misses at the two binding crossed conditions, because the range of the
bank and DAC is too short. At ss, 1.08 V, 85 C and 800 MHz the strongest code (bank word 31, DAC word 0)
gives 43.010 %, 0.64 % below 43.65 %. At 0.089 % a DAC step that is about seven steps, or about 6 % of
the resistance-dependent rising delay, past the strong end. At ff, 1.32 V, -20 C and 100 MHz the weakest
code (bank word 0, DAC word 31) gives 43.857 %, about four steps or 3 % of that delay past the weak end.
The bank and DAC together need about 9 % more span in delay. A longer ladder span would widen both ends
but coarsen every step, and the 800 MHz step at slow is already 0.086 % against the 0.1 % limit. On the
sweep deck a 30 um delay PMOS took 35 ps off code 0 at ss, 1.08 V, 85 C and added 93 ps to the weakest
code at ff, 1.32 V, -20 C, but it loads the delay node so that the fixed skew falls by roughly 50 ps,
which would raise the 800 MHz step at slow to about 0.12 % by the same arithmetic (estimated, not
simulated on the probe). The crossed rows ``duty800_slow_hot`` and ``duty100_fast_cold`` therefore stay
unmet and pending, with this attempt as the third. The other eight crossed condition and LO pairs trim
within 0.03 % of the target with steps of at most 0.082 % (``doc/crossed_corners.rst``).

Wiring of the drawn array
-------------------------
On the extracted array code 0 at 800 MHz at slow reads 45.01 %, against 46.38 % on the schematic (the
delay-stage probe deck with the earlier time step, run by hand on Magic's netlist). With the converged
probe and the merged netlist, dutytrim reads 45.16 % there in the CI run named in the README. The wiring adds 17 ps of skew there, mostly the join of
each unit's two halves (32 fF on drive1) and the bank node (28 fF). The 0.86 % left above 44.3 % in the CI
run is the margin of the slow corner.

Trim over the whole range, triode servo
---------------------------------------
The third attempt trimmed at the three locked corners but not at ss, 1.08 V, 85 C at 800 MHz or at
ff, 1.32 V, -20 C at 100 MHz. At a fixed code the rising skew grew from 60.5 ps to 87.4 ps between
-20 C and 85 C at ss (code 0, 800 MHz, where 43.65 % needs 79.4 ps), and fell from 791 ps to 614 ps
between 85 C and -20 C at ff (the weakest code, 100 MHz, where 43.65 % needs 635 ps). The cause is the
mobility of the triode bank at full overdrive, and with the range rows' margins (code 0 at least
44.3 % at 800 MHz, the weakest code at most 43.0 % at 100 MHz) the bank and DAC lacked about 1.23 times
of conductance span.

Three ways were weighed against the 800 MHz step, which is r s800 (79.4 ps + \|fixed skew\|) / 1250 ps and
was already 0.086 % at slow and 0.089 % at ss, 1.08 V, 85 C with the ladder at 0.8 % a step.

* A wider ladder gains range at both ends but coarsens every step in proportion. The step allows at
  most 0.1 / 0.089 = 1.12 times, which leaves no margin and does not reach 1.23.
* A fall path that tracks temperature holds the code-0 skew at 800 MHz, but it lengthens the fixed skew
  and so t_res, which raises the 800 MHz step, and it cannot add the 86 ps that the weakest code needs
  at 100 MHz at ff and -20 C.
* A servo holds one triode unit at the resistance of a kit resistor and feeds its gate voltage to the
  foot of the ladder, so the bank stops following temperature, supply and process, and follows the
  rppd corner instead.

The servo was chosen. The sweeps below used a copy of the deck of ``design/dac_ladder.py --sweep`` on
the extracted array (eight phase drivers, eight mixer cells, vdac forced, the rising skew read at 4 ns
periods), with the triode unit's resistance at 50 mV read at each vdac.

Triode devices
~~~~~~~~~~~~~~
Code 0 puts the ladder's foot, now the servo output, on the bank gates, so the servo can only weaken the
bank. The triode devices (bank units, permanent leg and the DAC's replica) are therefore twice as wide
(unit 0.88 um by 0.7 um). With the wider units the unit reads 14.4 kOhm at vdac = 0 and 16.6 kOhm at
0.1 V at ss, 1.08 V, 85 C. The sweep on the extracted array with the wider units also gave the
resistance that each range end needs.

.. list-table::
   :header-rows: 1

   * - Condition
     - Unit at code 0 for 71.25 ps (44.3 % at 800 MHz)
     - Unit on word 0 for 700 ps (43.0 % at 100 MHz)
   * - ss, 1.08 V, -20 C
     - at most 22.2 kOhm
     -
   * - ss, 1.08 V, 85 C
     - at most 25.0 kOhm
     -
   * - ff, 1.32 V, 85 C
     -
     - at least 15.2 kOhm, before the ladder's span
   * - ff, 1.32 V, -20 C
     -
     - at least 13.8 kOhm, before the ladder's span

At the same resistance at 50 mV the cold array gives the larger skew at both ends, because its gate
then sits higher, and at low overdrive the bank leaves the linear region earlier during the edge. The
binding pair is then
ss and -20 C for code 0 and ff and 85 C for the weakest code, which are the locked corners, and the
locked slow corner pairs ss with wcs rppd (about 1.20 times the bcs value at the temperatures of slow
and fast). At ff, 85 C and bcs the servo's unit must then lie between 22.2 kOhm / 1.20 = 18.5 kOhm and
15.2 kOhm / 1.16 = 13.1 kOhm, where 1.16 is the unit's resistance span from the ladder's foot to its top
tap there. That window is 1.41 times wide. The reference chosen below puts the unit at about 14.9 kOhm
there and at about 20.6 kOhm at slow, 8 % inside the code-0 bound.

Servo
~~~~~
``design/servo.sp`` passes equal currents through an rppd reference (42 um by 0.5 um, about 21 kOhm at
tt) and through one triode unit, and a two-stage op-amp drives the unit's gate until both drops are
equal. The currents come from a rhigh resistor, whose corner moves with the reference's, so the drop
stays between 0.13 V and 0.29 V and follows mostly the supply. The DAC ladder hangs between the servo output and the replica node, so every tap
divides the overdrive that is left above the servo. Gate voltage of the servo and replica node, from
the operating point of the servo, replica and ladder (``design/dac_ladder.py``'s ladder deck, schematic):

.. list-table::
   :header-rows: 1

   * - Condition
     - Servo output
     - Replica node
   * - tt
     - 0.368 V
     - 0.816 V
   * - slow (ss, 1.08 V, -20 C, wcs)
     - 0.295 V
     - 0.637 V
   * - ss, 1.08 V, 85 C, wcs
     - 0.225 V
     - 0.689 V
   * - ss, 1.08 V, 85 C, bcs
     - 0.110 V
     - 0.668 V
   * - fast (ff, 1.32 V, 85 C, bcs)
     - 0.407 V
     - 1.006 V
   * - ff, 1.32 V, -20 C, bcs
     - 0.508 V
     - 0.958 V
   * - ff, 1.32 V, -20 C, wcs
     - 0.600 V
     - 0.973 V

The gate keeps 0.110 V above vss at ss, 1.08 V, 85 C with the resistor at its low corner.

At code 0 the servo drives vdac's 13 pF through the switch tree. ``bench/servo_loop.sp`` (row
``servo_pm``) opens the join between the op-amp output and the replica unit's gate and reads the loop
gain by Tian's two-run method, with the DAC at code 0, the vdac line and the extracted array on the
output. With the netlists of commit 0ce18c9, which the hand-back commit keeps (``signoff sim
signoff/aitlo8.toml servo_loop --corner C``, schematic servo and DAC, extracted array), it gives the
figures below, each run in about 8 s of wall time:

.. list-table::
   :header-rows: 1

   * - Condition
     - Phase margin
     - Crossover
     - Loop gain at DC
     - Input difference
     - Supply current
   * - tt
     - 71.9 deg
     - 2.6 MHz
     - 43.2 dB
     - 3.1 mV
     - 47.6 uA
   * - slow
     - 74.4 deg
     - 1.6 MHz
     - 39.8 dB
     - 3.4 mV
     - 27.7 uA
   * - fast
     - 70.6 deg
     - 4.2 MHz
     - 46.2 dB
     - 3.7 mV
     - 84.2 uA
   * - ss, 1.08 V, 85 C (``--at temp=85``)
     - 70.4 deg
     - 1.3 MHz
     - 36.2 dB
     - 6.9 mV
     - 35.9 uA
   * - ff, 1.32 V, -20 C (``--at temp=-20``)
     - 75.3 deg
     - 6.2 MHz
     - 50.1 dB
     - 2.0 mV
     - 67.4 uA

The supply current holds the servo, the ladder and the DAC's replica. With the first switch tree of
0.5 um the margin was 81.4 to 86.2 degrees, because the narrower tree hid more of vdac's capacitance
from the output.

The ladder was regraded by ``design/dac_ladder.py --sweep`` between the servo output and the replica
node. Its top tap now sits at 0.161 of that span, and the fit of the fixed skew on words 0 to 2 reads
-119 to -143 ps, because those words run the bank far from its linear region. The step at the 800 MHz
code did not grow with it (0.071 % to 0.090 % below), because that word runs near the linear region.
The first grading sweep ran to 0.4 of the span and lost the pulse on word 1 at slow above 0.40 V (a
skew of more than 0.7 of the sweep's period), so the sweep now stops at 0.28 of the span.

Results
~~~~~~~
On the extracted array every locked trim row holds, and both crossed rows are met. The locked corners
come from ``signoff sim signoff/aitlo8.toml dutytrim --corner C`` (slow on commit e866288, tt and fast on
commit ba92404, with the same netlists), the crossed conditions from the crossed runs of
``make crossed CROSSED_BENCHES="trim100 trim800" JOBS=4`` on the same netlists, with every block but the
array from its schematic. Each dutytrim run cost 6.5 to 8.3 CPU-minutes (three probes a search and one
range end each).

.. list-table::
   :header-rows: 1

   * - Condition
     - 100 MHz code, duty, step
     - 800 MHz code, duty, step
     - Code 0 at 800 MHz
     - Code 1023 at 100 MHz
   * - tt
     - 948, 43.644 %, 0.054 %
     - 357, 43.659 %, 0.080 %
     - 48.09 %
     - 39.07 %
   * - slow
     - 869, 43.651 %, 0.055 %
     - 99, 43.664 %, 0.090 %
     - 45.40 %
     - 33.68 %
   * - fast
     - 989, 43.662 %, 0.060 %
     - 521, 43.646 %, 0.073 %
     - 49.46 %
     - 41.41 %
   * - ss, 1.08 V, 85 C
     -
     - 161, 43.642 %, 0.071 %
     - 45.78 %
     -
   * - ff, 1.32 V, -20 C
     - 976, 43.657 %, 0.055 %
     -
     -
     - 40.28 %

The other crossed conditions are in the crossed corners document. The 800 MHz step stays the binding
figure, 0.090 % at slow and 0.092 % at ff, 1.32 V, -20 C, where no row holds it. vdac settles in 1096 ns
at ss, 1.08 V, 85 C (row ``vdac_settle``), and the drawn array with the wider units passes DRC and LVS
(``signoff run signoff/delay_array.toml``, SIGNOFF PASS). Its spread bench first kept its old vdac of
0.15 V, where the wider bank is far stronger than at any trim, and read 0.285 ps. It now sets vdac at half
its reference unit's gate voltage (0.42 V at tt, bank word 2), where the 100 MHz trim at typical sits
with the servo (code 948 reads 0.416 V), and reads 0.311 ps against the 1 ps of row ``delay_spread``.

Design failures of the servo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
* The first servo ran 15 to 20 uA a branch. With the reference long enough for the range, 0.4 V to
  0.9 V then fell across the replica unit, which left the linear region, so its gate followed the
  current rather than the reference and sat lowest at the fast corner. The branch current is now about
  9 uA at tt from a rhigh bias resistor.
* The op-amp's replica-side input device sat 40 mV above its tail and in triode, because the output
  PMOS needed a low first-stage level, and the two inputs differed by 13 mV at tt. A narrower input
  pair and a wider output device hold the first stage 0.14 V or more above the tail, and the inputs now
  differ by 2 to 7 mV (``servo_loop.error_mv``).
* With the 0.5 um switch tree vdac took 3186 ns to settle from D = 0 to D = 31 at ss, 1.08 V, 85 C,
  and had not settled by the end of the 4 us run (time constant 571 ns), because the servo lifts the
  taps by 0.2 V to 0.5 V and the NMOS switches lose gate drive. The tree switches are now 2 um wide,
  and vdac settles in 1096 ns (time constant 180 ns), inside row vdac_settle, so the sequencer's wait of
  4.5 us stays (``signoff sim signoff/aitlo8.toml vdac_settle --corner slow --at temp=85``, netlists of
  commit 0ce18c9, schematic DAC and servo, extracted array).

Duty laws and the sequencer with the servo
------------------------------------------
``make model-laws JOBS=1`` refitted the duty laws of the servo design (one corner at a time, because
the laws bench runs three probes at once). The rms error at the probed codes is 0.061 %, 0.071 % and
0.075 % at 100 MHz and 0.030 %, 0.119 % and 0.041 % at 800 MHz at tt, slow and fast. The law sees only
D = 0 codes and the seed code in each run, so inside a word it can miss: at tt and 800 MHz its nearest
code is 304 (S 22, D 16) where the search finds 357 (S 20, D 5), and at slow and 800 MHz its steps
exceed 0.1 % everywhere, while the transistors step by 0.090 % at code 99.

The servo moves every code, so the seeds at 200 and 400 MHz at the locked corners, which tx200, tx400
and the model bench start from, were found again. Each search ran alone with the probe and search of the
trim benches (a configuration under build/ that includes ``signoff/aitlo8.toml``), first from the laws'
nearest code, which missed by up to two bank words inside a word's D range, and then from the probed
duties. The seed rows now hold the codes found: 810 (S 6, D 10) at 43.650 %, 628 (S 12, D 20) at
43.660 % and 875 (S 4, D 11) at 43.634 % at 200 MHz at tt, slow and fast, and 572 (S 14, D 28) at
43.648 %, 314 (S 22, D 26) at 43.626 % and 719 (S 9, D 15) at 43.646 % at 400 MHz, with steps of
0.051 % to 0.067 %. From these seeds the whole-circuit benches at tt with mismatch off
(``signoff sim signoff/aitlo8.toml tx200 --corner tt --samples 0``, and the same for tx400 and tx800,
commit 801dc8a, transistors with the array extracted) found the same codes in three probes and give
HD7 -49.3 dBc and HD9 -44.8 dBc at 200 MHz, output power 1.85 dBm and LO leakage -68.2 dBc at 400 MHz,
and output power 1.37 dBm and 31.6 mW at 800 MHz. tx200 and tx400 at slow and fast (commit 46631c5)
also found their seeds' codes in three probes, with HD7 -52.7 and -48.0 dBc, HD9 -45.0 and -44.7 dBc at
200 MHz and output power 1.07 and 1.56 dBm at 400 MHz. tx800 at slow and fast and every run with
mismatch were not made.

The new laws widen the trim range at tt and 100 MHz to 49.75 % down to 39.09 %. The sequencer bench's
directed run that puts the minimum 0.2 % below the weakest code moved the whole power law by 4.76 %
there, so code 0 read as 54.5 %, on the far side of the law's symmetry at 50 %, the power rose from the
first codes on and the walk latched code 0 (``sequencer_bench`` gave one failure). That run now takes
the corner whose range of duty is narrowest (fast, 8.3 %), and the bench passes with no failure
(``signoff sim signoff/aitlo8.toml sequencer``). The cut table in ``rtl/cut_points.svh`` was written
again from the new laws, and the sequencer's wait of 4.5 us stays, because vdac now settles in 1096 ns.

Trim nets beside the joins
--------------------------
The first drawing of the array put the trim nets s0_n to s4_n on tracks next to the join tracks. Each
join switched its neighbouring trim net through about 6 fF. The minimum-size bit inverters hold those
nets only weakly, so the glitch moved the resistance of the enabled triode switches, and the extracted
rising-edge spread was 27.7 ps. The trim nets now run on their own bus above the halves, and each join
lies between two supply shields of equal width, which brought the spread to 0.3 ps. Spreading each
half's columns evenly over its width and widening the join pitch to 1 um cut the extracted delay at the
row's setting from 1160 ps to 911 ps (845 ps on the schematic).

Extracted netlist of the array
------------------------------
Magic's netlist of the array has one device per finger (1081 MOS, 119 of them dummies), which made the
delay-stage probe cost 2.8 times as much CPU per clock cycle as a netlist with merged fingers, more than
CI's CPU budget can carry. ``layout/extract.tcl`` therefore merges the fingers of each device into one
instance with ``m``, with their junction areas and perimeters summed exactly, because Magic's own
``ext2spice merge`` multiplies the first finger's areas and is up to 70 % off on single nodes. Dummies
with every terminal on one net are dropped, and every wiring capacitor is kept (1826 fF, all of
Magic's). The result has the schematic's 202 devices. At 800 MHz at tt and 85 C it finds the same code
with the same duty (43.6843 %) as Magic's netlist, at 1.01 s rather than 2.81 s of CPU per clock cycle
(``signoff sim signoff/aitlo8.toml trim800 --corner tt``). The GDS must be read with its cells
flattened, because the nwell lies in the top cell and a hierarchical read loses every p device.

Divider toggle bench
--------------------
The divider's block bench first changed the clock with ``alterparam`` and ``reset``, and each reset
reloaded the kit's models, so a nine-point sweep took 4.5 minutes. The bench now alters the clock
sources between runs and loads each phase with a copy of the delay unit's input inverter, which gives the
same latch delay within 0.01 ps as the real array. At the default reltol the ring skipped a clock at
4.0 GHz at ss, 1.08 V, 85 C in the simulation only. At reltol = 1e-4 and 1e-5 it divides there and
fails at 4.2 GHz, so the bench keeps reltol = 1e-4.

Probe time step
---------------
The delay-stage probe first ran at the default reltol with its step limited to 1/64 of the LO period.
Against a run at reltol = 1e-5 it read the duty 0.11 % high at 100 MHz, 0.07 % at 200 MHz, 0.19 % at
400 MHz and 0.06 % at 800 MHz (first circuit's array, tt). Long steps between edges let edge times drift
by up to 10 ps, and the error does not shrink monotonically with the step. A step limit of 4.88 ps at
100 MHz and 2.44 ps above holds the duty within 0.006 %. The probe now waits 2.5 ns, because the first
period at 800 MHz reads 0.025 % high, and then measures one period. The first circuit's duty steps at
100 MHz were judged on the biased probe, and with the converged probe its word 2 stepped by 0.098 % to
0.108 %.

Between the bench LOs the step limit is 2.44 ps from 200 MHz up and grows with the LO period below, to
4.88 ps at 100 MHz. At 150 MHz and tt (3.25 ps) code 911 read 43.65078 %, against 43.64963 % at 0.5 ps
and reltol = 1e-5, on the extracted array (band run on commit af9666e).

Whole-circuit start
-------------------
With mismatch off at tt, the 800 MHz spectrum of the first circuit fell from -59.3 dBc at fLO + 2 fbb to
-71.1 dBc ten bins away, and the LO leakage read -61.5 dBc. One hand run of the tx800 deck (code 226 of
the first circuit's array, started 40 LO periods ahead, with windows taken from the one waveform)
measured how far that floor falls. A 16-period start (20 ns) lowers it to -72.5 and -83.3 dBc at those
two places and the leakage to -62.5 dBc. From 24 periods the floor lies below -86 dBc across the ten
bins, and the leakage falls to -65.6 to -67.4 dBc, its systematic level. The benches now start 20 ns
ahead of the window, which costs nothing at 800 MHz because the gate-offset run was halved to 8
periods. At 400 MHz and tt that start gives LO leakage -69.05 dBc, image -86.9 dBc and HD3 -88.6 dBc,
against -83.6, -78.0 and -81.3 dBc with a 10 ns start.

Time step of the whole circuit
------------------------------
The whole-circuit decks limited their step to 1/128 of the LO period (39 ps at 200 MHz) at the default
reltol with Gear integration, although the delay-stage probe needed 2.44 ps to hold the duty within
0.006 % (Probe time step). Near 43.65 % HD7 moves about 1.1 dB per 0.1 % of duty, and the model's HD7
goal at 200 MHz is judged against tx200, so tx200 was rerun at fixed codes with finer steps and with
reltol = 1e-4. The runs used the bench's fixed-code mode, which probes the given code's duty once on the
delay-stage deck in place of the search, and the configuration that ``make converge`` writes under
``build/converge``. Each run was ``signoff sim build/converge/aitlo8_converge.toml BENCH --corner CORNER
--samples 0``, where bench tx200_628_k512, for example, runs ``python3 -m aitlo8 tx 200 --code 628
--steps-per-lo 512``. All are transistors with the array extracted and mismatch off. The codes are 628 at
slow and 810 at tt, which CI's searches returned in the CI run on commit a40790a, and the fast seed 875,
whose HD7 at 128 steps (-48.05 dBc) matches that run's -48.0 dBc at fast. The duty is the probe's and
does not depend on the whole circuit's step. Whole CPU counts the AC start analysis, the gate-offset run
and the whole-circuit run, and the step and reltol given apply to the last two. The CPU figures come
from runs sharing the machine with other work, so they scatter by about 10 %.

.. list-table:: tx200 at fixed codes
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 12 12

   * - Corner and code
     - Steps a period
     - reltol
     - HD7 (dBc)
     - HD9 (dBc)
     - Pout (dBm)
     - LO leakage (dBc)
     - Image (dBc)
     - Whole CPU (s)
     - CPU a clock cycle (s)
   * - slow, 628
     - 128
     - default
     - -52.70
     - -44.98
     - 0.800
     - -67.1
     - -74.3
     - 482
     - 2.71
   * - slow, 628
     - 256
     - default
     - -52.36
     - -44.86
     - 0.799
     - -67.8
     - -76.2
     - 452
     - 2.54
   * - slow, 628
     - 512
     - default
     - -51.95
     - -44.91
     - 0.800
     - -66.8
     - -75.7
     - 538
     - 3.02
   * - slow, 628
     - 1024
     - default
     - -51.79
     - -44.87
     - 0.800
     - -66.9
     - -75.8
     - 909
     - 5.11
   * - slow, 628
     - 2048
     - default
     - -51.75
     - -44.86
     - 0.800
     - -66.9
     - -75.8
     - 1675
     - 9.41
   * - slow, 628
     - 128
     - 1e-4
     - -51.89
     - -44.73
     - 0.799
     - -66.8
     - -75.4
     - 1106
     - 6.21
   * - slow, 628
     - 512
     - 1e-4
     - -51.88
     - -44.79
     - 0.800
     - -66.7
     - -75.9
     - 1062
     - 5.96
   * - tt, 810
     - 128
     - default
     - -49.33
     - -44.78
     - 1.692
     - -64.4
     - -75.2
     - 503
     - 2.82
   * - tt, 810
     - 512
     - default
     - -49.33
     - -44.71
     - 1.690
     - -64.3
     - -75.8
     - 527
     - 2.96
   * - fast, 875
     - 128
     - default
     - -48.05
     - -44.73
     - 1.497
     - -58.5
     - -67.6
     - 589
     - 3.31
   * - fast, 875
     - 512
     - default
     - -47.85
     - -44.19
     - 1.492
     - -58.5
     - -67.1
     - 626
     - 3.51
   * - fast, 875
     - 1024
     - default
     - -47.59
     - -43.91
     - 1.491
     - -58.5
     - -67.1
     - 1162
     - 6.53
   * - fast, 875
     - 2048
     - default
     - -47.55
     - -43.91
     - 1.491
     - -58.6
     - -67.2
     - 2060
     - 11.57
   * - fast, 875
     - 512
     - 1e-4
     - -47.62
     - -44.03
     - 1.492
     - -58.4
     - -67.1
     - 1674
     - 9.41

The duty read 43.660 % at slow, 43.650 % at tt and 43.634 % at fast. The runs at slow and tt at 128
steps and at slow at 512 steps are commit e2ddad1, where 128 steps was the bare bench. The slow runs at
256 and 1024 steps and the tt run at 512 steps are commit 6b6c158, slow at reltol = 1e-4 and 128 steps is
0183d0b, and slow at 2048 steps and at 512 steps with reltol = 1e-4 are 280074d. The fast runs are commit
806d527 with the change to 512 steps below not yet committed, and their step was given explicitly. These
commits differ only in the configuration's generator.

At slow, HD7 rose by 0.95 dB from 128 to 2048 steps and stayed within 0.2 dB of the 2048-step answer
from 512 steps on, and reltol = 1e-4 read within 0.15 dB of that answer at 128 and at 512 steps. HD9
moved by at most 0.25 dB there. The change per halving did not shrink at first (0.34 dB from 128 to 256
steps, 0.41 dB from 256 to 512), so 256 steps left HD7 0.60 dB from the 2048-step answer. At tt HD7 did
not move between 128 and 512 steps. At fast HD7 rose by 0.49 dB and HD9 by 0.82 dB from 128 to 2048
steps, and 512 steps left them 0.30 and 0.28 dB below the 2048-step answer, where 1024 steps and 512
steps with reltol = 1e-4 left them within 0.12 dB.

The ngspice step control already took a median step of 16 ps inside the window at 128 steps, well under
the 39 ps limit, so the limit bound only between edges, and 512 steps cost 5 % to 12 % more at 200 MHz.
From 512 steps on the limit binds almost everywhere, and each halving nearly doubles the cost. Reltol =
1e-4 cost 2.2 to 2.8 times as much as 128 steps at the default reltol.

The bench resamples the waveform to 128 points a period by linear interpolation before its FFT. A hand
check on the waveforms of the slow runs, not kept, found that this reads HD7 0.1 dB higher at 1024 and
2048 steps than 2048 points a period do, by linear and cubic interpolation alike, and 0.01 dB higher at
128 steps. The resampling is left as it is, because its error is a third of the 0.3 dB aim.

.. list-table:: tx400 and tx800 at tt, seed codes
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 12 12

   * - LO and code
     - Steps a period
     - HD7 (dBc)
     - HD9 (dBc)
     - HD3 (dBc)
     - Pout (dBm)
     - LO leakage (dBc)
     - Image (dBc)
     - Whole CPU (s)
     - CPU a clock cycle (s)
   * - 400 MHz, 572
     - 128
     - -42.44
     - -43.69
     - -84.0
     - 1.855
     - -68.2
     - -75.2
     - 360
     - 1.85
   * - 400 MHz, 572
     - 512
     - -42.03
     - -43.07
     - -85.8
     - 1.851
     - -69.6
     - -77.5
     - 524
     - 2.70
   * - 800 MHz, 357
     - 128
     - -42.39
     - -42.36
     - -83.2
     - 1.371
     - -48.9
     - -73.1
     - 311
     - 1.37
   * - 800 MHz, 357
     - 512
     - -41.32
     - -41.33
     - -83.6
     - 1.364
     - -48.7
     - -72.4
     - 598
     - 2.65
   * - 800 MHz, 357
     - 1024
     - -41.28
     - -41.29
     - -83.6
     - 1.364
     - -48.7
     - -72.4
     - 997
     - 4.41

The 400 MHz and 800 MHz runs are ``signoff sim build/converge/aitlo8_converge.toml tx800_357_k512
--corner tt --samples 0`` and so on, on commit 4208100, except the 1024-step run on commit 806d527 with
the change below not yet committed and its step given explicitly. Their codes are the tt seeds of the
search, and their duty read 43.648 % and 43.659 %. At 800 MHz HD7 and HD9 rose by 1.1 dB from 128 to 512
steps and by 0.04 dB more at 1024. At 400 MHz they rose by 0.4 and 0.6 dB, and HD3, the image and the
LO leakage fell by 1.4 to 2.3 dB, all far inside their rows.

The whole-circuit decks now limit their step to 1/512 of the LO period up to 200 MHz and 1/128 above
(``decks.transmitter_steps_per_lo``). That holds HD7 and HD9 at 200 MHz within 0.2 dB of the 2048-step
answer at slow, where HD7 and HD9 are held to the specification's limit and the model's HD7 is judged,
and within 0.30 dB at fast, at the edge of the aim. The error has the same sign at slow and fast, so
512 steps read HD7 and HD9 at 200 MHz up to 0.3 dB low. 1024 steps would hold 0.04 dB at fast, at about
twice the whole circuit's CPU at 200 MHz. The two-tone run at 100 MHz and the band run at 150 MHz use
1/512 as well. Against tx200 at 512 steps, the model's HD7 in the CI run on commit a40790a (-49.5, -51.0
and -48.5 dBc at tt, slow and fast) is off by 0.2, 0.9 and about 0.7 dB, where the comparison with 128
steps gave 0.19, 1.66 and 0.49 dB. Against the 2048-step answers it is off by 0.7 dB at slow and about
1.0 dB at fast.

A step of 1/512 at every LO would cost CI about 75 CPU-minutes, counted from the whole-circuit CPU of that
CI run at tt (469, 443 and 355 s at 200, 400 and 800 MHz, 244 s for tx800 at ss, 1.08 V, 85 C) and the
ratios measured above (1.05, 1.12 and 1.06 at 200 MHz at tt, slow and fast, 1.46 at 400 MHz and 1.93 at
800 MHz, both at tt).

.. list-table:: Added CPU of CI's whole-circuit runs at 512 steps
   :header-rows: 1
   :widths: 40 12 16 16

   * - Runs
     - Count
     - CPU at 128 steps (s)
     - Added at 512 steps (s)
   * - tx200 at tt, slow and fast
     - 3
     - 1407
     - 107
   * - tx400 at tt, slow and fast, and 8 mismatch samples at tt
     - 11
     - 4873
     - 2227
   * - tx800 at tt, slow and fast, and the planted fault's three corners
     - 6
     - 2130
     - 1970
   * - tx800 at ss, 1.08 V, 85 C
     - 1
     - 244
     - 226
   * - Total
     - 21
     - 8654
     - 4530

That is 24 % more than the 309 CPU-minutes of that CI run. Almost all of it comes from 400 and
800 MHz, where no harmonic row is held and the rows that are (output power, HD3, HD5, image and LO
leakage at 400 MHz) moved by less than their margins, so the finer step is kept to 200 MHz and below,
at about 2 CPU-minutes. Note that HD7 and HD9 at 300 to 800 MHz, which the datasheet and the band
record print without a limit, read 0.4 to 1.1 dB low at 1/128 of the period.

Arm trough
----------
The trough measure judged each sample against a tenth of the window's peak, so an arm swinging from
0.545 mA to 5.57 mA over the baseband period read 0 mA. Each LO period is now judged against its own
peak, and a unit test holds a 10:1 envelope.

Frozen state of the noise deck
------------------------------
The noise deck's plain operating point put the divider on its metastable point (true equal to
complement), with cells 1, 3, 5 and 7 conducting. Each baseband pin then drives two conducting gates, so
the source noise cancelled at the output and the figure read about 9 dB low (-164.2 dBc/Hz at tt). The
deck now takes its operating point from a 20 us ``optran`` transient that starts from the cycle state
as an ``.ic``, and fails unless cells 4 to 7 conduct and the gates have settled on vbias. It reads
-155.1 dBc/Hz at tt (``signoff sim signoff/aitlo8.toml noise --corner tt,slow,fast``). Nodesets on the
phase and LO lines, a higher iteration limit and ngspice's other gmin stepping all still landed on the
metastable point.

Model harmonics
---------------
The first model read HD7 from the Fourier law of the trimmed duty behind the filter, and at tt it gave
-43.4 dBc against -49.4 dBc from the transistors (tx200, code 826). Three steps closed the gap, each on
the delay-stage runs of code 826 at 200 MHz and tt, made by hand and not kept.

1. The arm current of the probe, read through its own Fourier series, gives HD7 = -34.3 dBc and
   HD9 = -30.3 dBc before the filter, because its rising edge takes 194 ps and its falling edge 49 ps.
   A trapezoid with those edge times gives -31.7 and -31.7 dBc, 2.6 dB off on HD7, because the edges are
   not straight and HD7 sits near its null.
2. The pulse that carries the baseband is not the arm current. With the gates started 10 mV above and
   below vbias, their difference over 20 mV gives the transconductance pulse, whose duty is 0.12 %
   lower (43.54 % against 43.66 %) and whose HD7 is -36.1 dBc. An arm swept at DC against its switch's
   gate voltage and replayed on the LO waveform gave 44.12 % instead, because the edges are not
   quasi-static.
3. The drains see the wanted voltage, and the cells' output conductance, switched by the same LO,
   mixes it back. Only the eighth harmonic of the summed conductance survives the eight paths, and it
   lands on 7 fLO - fbb and 9 fLO + fbb. With the conductance pulse from a run with the drains 20 mV
   lower, this term moves HD7 by -2.4 dB and HD9 by -1.3 dB.

The model bench now runs the gate-offset and drain-offset runs at the code that its duty law picks, and
builds each pulse from its measured edge spectra, so that the duty law moves the falling edge while the
edges keep their shape. ``tests/test_model.py`` checks the drain term against a sum of the eight cells in
the time domain. The first runs of the bench gave HD7 -49.5, -51.2 and -48.5 dBc at tt, slow and fast,
against -49.4, -52.8 and -48.1 dBc from tx200 (``signoff sim signoff/aitlo8.toml model --corner tt``,
and the same at slow and fast).

Duty law of the model
---------------------
A single power of the bank resistance, R(D) / (P + S), fitted to eight delay-stage codes spread over the
range, left an rms error of 0.14 % to 0.17 % at 100 MHz and put word 0's D = 0 code 0.23 % low at tt, so
the law showed gaps between the low bank words that the transistors do not have (``make model-laws``,
first run). The delay follows the DAC more steeply than the triode resistance at 50 mV, because the
bank devices leave the linear region during a slow edge. The law now has one exponent for R(D) and one
for P + S, which brings the rms error to 0.04 % to 0.08 % at 100 MHz and 0.03 % to 0.06 % at 800 MHz. A
series resistance for the switches and the delay PMOS was tried and did not help.

Trim power word
---------------
The trim sequencer first compared the sum of HD7 and HD9 behind the filter. The filter takes more off HD9
than HD7, so the least sum lies near 43.45 %, about four DAC steps below the duty rows, and the sum is so
flat there that one step moves it by 0.02 dB. The tester now reads the larger of HD7 and HD9 with the
filter bank off, whose least value lies at 43.65 % and which moves by about 0.5 dB a step.

Sequencer stop rule
-------------------
The sequencer first counted a reading as rising when it lay above the best so far. Each bank word is
entered at D = 0, above the duty where the walk left the last word, so at 100 MHz the first readings of
every new word lay above the best, and the walk stopped near 46.4 % at every corner. A rise now counts
against the word's previous reading, and the count restarts at each bank change.

vdac settling
-------------
The sequencer's wait was first 2 us, sized from 11.6 pF behind about 14 kOhm (162 ns). The settling bench
measured a time constant of 355 ns for a rising full-scale change at ss, 1.08 V, 85 C, and 2078 ns to
settle within a tenth of the end code's step (``signoff sim signoff/aitlo8.toml vdac_settle --corner
slow --at temp=85``). The wait is now 450 cycles (4.5 us), and row ``vdac_settle`` holds the settling to
half of it.

Shared probe
------------
The model bench runs several codes of one delay-stage probe in parallel threads, and the probe numbered
its decks with a counter that two threads could read at once, so one deck could overwrite another. The
number is now taken under a lock.

Extraction order
----------------
``layout/extract.tcl`` wrote the merged devices and wiring capacitors in Magic's order, which changes from
one build of the layout to the next, and the whole-circuit figures moved by up to about 0.1 dB between
builds with the same content (two-tone runs on two builds differed by 0.02 to 0.09 dB in IM3). The script
now orients every merged device by the sorted pair of its drain and source nets and writes devices and
capacitors in sorted order under fresh numbers, so two builds give the same file.

vdac wire load
--------------
The top cell carried wire loads on the LO lines and the outputs but none on vdac, although the plan puts
one there. It now has 50 fF for about 250 um of line from the DAC to the array, and the delay-stage
probe and the settling bench carry the same load. Against the 13.2 pF on vdac it moves no figure
measurably.

Two-tone test at 100 MHz
------------------------
``make twotone`` trims at 100 MHz and drives each baseband phase with two tones in series, at 3.125 and
4.6875 MHz. It starts each gate from its operating point plus both tones' AC phasors, with each tone
turned so that the conducting cells carry none of its current, removes the gate offsets with a fit of
offset plus a scaled copy of the predicted two-tone waveform, and takes the FFT over 64 LO periods after
20 ns. At tt with mismatch off (commit cc8115a, code 982, filter code 28, before the two changes above), tones of
0.125 V give -3.81 dBm each and IM3 of -38.35 and -38.48 dBc, so OIP3 is +15.4 dBm. Tones of 0.0625 V
give -49.73 and -50.00 dBc and OIP3 +15.3 dBm, a slope of 2.97. The model bench gives OIP3 +15.4 dBm at
tt from the arm's third-order term (``signoff sim signoff/aitlo8.toml model --corner tt``). Each run
costs about 12 CPU-minutes. With tones in bins 2 and 3 the fifth-order product 3 f1 - 2 f2 falls in the
LO bin, so the summary labels that bin as holding both.

LO leakage over mismatch draws
------------------------------
``make model-sweeps`` draws 200 sets of eight cells with the arm spreads of eight transistor samples. The
arm-to-arm offset of the on-current has a sigma of 25 uA, above the 15 uA of the plan, and the model puts
the LO leakage at 400 MHz at -44.0 dBc on average, with 14 of 200 draws above -40 dBc (worst -36.3 dBc,
``doc/model_sweeps.rst``). The eight transistor samples of row ``lo_leak_400``, which draw their own mismatch, reach -45.3 dBc at
worst, and a distribution as wide as the model's would keep all eight below that in only about 0.5 % of
sets of eight, so the model probably overstates the leakage. The cause has not been found. If the model
is right, the part loses about 7 % at the limit without an offset trim, and a larger gm device or an
offset trim would lower that. Neither is built.

Solver of the transients
------------------------
The transients ran with KLU, which was 5 % to 15 % faster. After the 50 fF vdac wire load was added, the
delay-stage probe at the fast corner stopped at its first time step for code 875 at 200 MHz and code
1023 at 100 MHz and -20 C ("timestep too small" at a ladder tap, after a singular matrix at the DAC's
replica node during the operating point). The same decks ran with ngspice's default sparse solver, with
gmin at 1e-15, with rshunt at 1e12 or with reltol at 1e-4. The decks now use the default solver, which
every run before KLU used, and pay its CPU time.

Band seeds
----------
The first band runs at ss, 1.08 V, 85 C ran out of their five probes at 300 and 600 MHz (``make band`` on
commit af9666e). Each seed read 0.30 % and 0.21 % above 43.65 %, and its fall per DAC step, taken from
the slow corner's duty law, was 0.066 % and 0.099 %, where the probes measured 0.043 % and 0.054 %. The
first estimate therefore stopped two DAC steps short, and the search needed a second round. The laws fit
the falls poorly away from the codes that the laws bench probed. The seeds now take the fall from the
seed rows at the bench LOs, joined in log fLO (0.050 % and 0.071 %), and both searches end in five probes
(commit bab3fb6). Five is still the whole cap there, so a duty law fitted at 85 C would add margin.

Output power at ss, 1.08 V, 85 C over the band
----------------------------------------------
The band runs give -0.45, -0.53 and -0.54 dBm at 150, 300 and 600 MHz at ss, 1.08 V, 85 C, against 1.63 to
1.86 dBm at tt (``doc/band.rst``). The mean arm current falls from 2.84 to 2.90 mA at tt to 2.61 to
2.72 mA, which costs 0.6 to 0.7 dB. The filter pole at the wcs capacitance costs 0.2 dB more than at
typical, and the rest, 1.3 to 1.5 dB, is the lower transconductance at that current at 85 C and 1.08 V.
It was not mended here, because the cure lies in the bias and the mixer cells: more arm current (the
supply power is 22 to 25 mW there and 26 to 30 mW at tt, against the 50 mW limit at 800 MHz) or a
replica that holds the arm at the mixers' drain voltage. A filter code moved towards 2 fLO would gain
only about 0.2 dB.

Filter pole over the capacitor corners
--------------------------------------
The filter rule keeps the pole between 1.5 and 2 times fLO at typical capacitance across the band, but
not at both capacitor corners. cap_cmim moves by 10 % either way, so the window holds at both corners only
for a typical pole within 1.65 to 1.81 fLO, a span of 10 %, while one code step changes the capacitance
by up to 26 % above 300 MHz. The bench codes leave that span too: 200 MHz sits at 1.56 fLO at typical, as
planned, and 1.42 fLO at wcs, and 400 MHz at 1.95 fLO and 2.13 fLO at bcs. Over the band the pole spans
1.37 to 2.18 fLO at the corners (``doc/filter_rule.rst``). Holding the window at both corners needs finer
codes at the top of the band (an LSB of about 0.2 pF) and a different 200 MHz code, which the locked
rows were signed off without, so the bank is unchanged.

Output power over the range
---------------------------
At ss, 1.08 V, 85 C (slow_hot of the crossed conditions) the circuit of commit 8facd8a missed 0 dBm at
400 and 800 MHz. The gm device then ran at a high overdrive, and at 85 C its transconductance at a fixed
arm current is lowest, so more current buys little there and a wider device buys more. Every figure in
the table below comes from a whole-circuit run at slow_hot (``signoff sim
build/crossed/aitlo8_crossed.toml tx800 --corner slow --at temp=85 --at vdd=1.08 --samples 0``, and the
same for tx400), transistors with the array extracted and mismatch off. The first and last rows are
commits 8facd8a and 53b12d6, and the rows between them were working states that are not kept. At
800 MHz the trim stops at code 0, 42.94 % to 43.09 %, because the trim range ends there (Trim range and
step, third attempt).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Circuit
     - Pout 800 MHz (dBm)
     - Pout 400 MHz (dBm)
     - LO leakage 800 MHz (dBc)
     - Arm mean at 800 MHz against 2.7 mA
   * - gm device 40 um by 0.2 um, single-device mirrors (commit 8facd8a)
     - -0.86
     - -0.35
     - -48.2
     - 2.643 mA, -2.1 %
   * - 60 um by 0.2 um, coupling capacitor 2.9 pF, shielded mirrors
     - +0.01
     - +0.59
     - -43.1
     - 2.671 mA, -1.1 %
   * - 80 um by 0.2 um, 1.9 pF
     - +0.23
     -
     - -40.3
     - 2.617 mA, -3.1 %
   * - 60 um by 0.2 um, 1.9 pF
     - -0.12
     -
     - -43.6
     - 2.640 mA, -2.2 %
   * - as above, K centred at the mixer drain, 800 MHz filter capacitor 1.0 pF
     - +0.15
     -
     - -43.7
     - 2.597 mA, -3.8 %
   * - 60 um by 0.16 um, 1.9 pF, K centred at the mixer drain (commit 53b12d6, withdrawn as below)
     - +0.30
     - +0.82
     - -45.6
     - 2.661 mA, -1.4 %

An operating-point deck of one arm (replica, gm device and switch, drain at vdd - 0.15 V, hand runs
on the schematic, not kept) put the fundamental of the arm current under a 0.24 V gate swing at
2.11 mA for 40 um by 0.2 um at slow_hot, 2.38 mA for 60 um, 2.49 mA for 72 um and 2.55 mA for 80 um.
Raising the arm current by 11 % and 22 % (K = 1.5 and 1.65) at 60 um gave only 2.44 mA and 2.48 mA, so
the current was left at M K ibias. The whole circuit gave about 85 % of the deck's gain in dB.

The 80 um device was dropped for its LO leakage. With mismatch off the leakage at 800 MHz is a clean
tone at fLO that grows with the gm device, -48.2, -43.6 and -40.3 dBc at 40, 60 and 80 um by 0.2 um,
and -46.0 dBc at tt for 60 um, while at 400 MHz it stays near -67 to -73 dBc. A shorter device gives
the same gain with less gate, and 60 um by 0.16 um gave both more power and less leakage than 60 um by
0.2 um. Its larger DIBL is taken up by the replica's feed (Replica bias at the crossed corners). The
1.0 pF filter capacitor moved the 800 MHz pole from 1.62 to about 1.85 fLO at wcs and gained about
0.3 dB, but it breaks the binary weighting of the bank and moves the 200 MHz pole, so it was not kept.
The filter deck at tt, slow and fast on the working state with 60 um by 0.2 um (``signoff sim
signoff/aitlo8.toml filter --corner tt,slow,fast``, schematic) gave a filter_200 attenuation of 10.8
to 12.1 dB against 10.9 to 12.1 dB before, and the 800 MHz pole at 1.73, 1.62 and 1.86 fLO.

The coupling capacitor of each arm stays at 1.9 pF, about 15 times the gate of the wider device. At
2.9 pF the start-up of the bias after the supply ramp took 18.2 us at slow against 13.0 us, because
vbias charges sixteen larger gate networks through their 270 kOhm resistors. A hand run with the old
mixer cells and the new replica gave 12.9 us, and the new cells with 1.9 pF gave 13.0 us.

Replica bias at the crossed corners
-----------------------------------
The single-device NMOS copies of ibias followed their drain voltages. The reference copy's drain sits
at the PMOS reference gate, about vdd - 0.55 V, while the diode sits at its gate voltage, so the copy
moved with the supply and the corner. On an operating-point deck of the replica and eight cells with
their switches held on and every mixer drain at the replica drain level (hand runs on the schematic at
the three locked corners and the five crossed conditions, not kept) the arm current read -1.6 % at ss
and 1.08 V against +1.8 % to +2.4 % at ff and 1.32 V, and an ideal 100 uA copy brought all eight
conditions within -0.35 % to +0.23 %. In commit 53b12d6 every copy was a stack of the 4 um long unit
and a shield of eight times its W/L with both gates on ibias. Longer single devices (8 um) made it worse, -2.7 % to
+3.1 %, and a shield of the unit's own size gave -4.6 % to +0.3 %. With the shield the arm current
reads -0.7 % to +0.8 % at all eight conditions with the mixer drains at vdd - 0.05 V.

That level is where the mixer drains sit while they conduct at 0 dBm. At slow_hot and 800 MHz the drain
of cell 0's plus arm swings from 0.95 V to 1.22 V over the baseband period as the output follows the
wanted tone, and weighted by the arm current its mean lies about 0.04 V under vdd. The replica holds its
own drain at vdd - 0.15 V, and between the two levels the DIBL of the gm device adds about 1.7 % (60 um
by 0.16 um). The feed device xpout was therefore 1.85 % narrower than 27 reference units. With every
mixer drain at vdd the arm current reads +0.1 % to +1.7 % (arm_ma of the loop bench at the eight
conditions on commit 53b12d6, from ``signoff sim signoff/aitlo8.toml loop startup --corner
tt,slow,fast`` and ``make crossed CROSSED_BENCHES="loop startup"``). The same runs give a phase margin
of 79.5 to 89.5 degrees and a start-up of 5.3 to 13.0 us.

Arm current of the whole-circuit benches
----------------------------------------
The tx benches print arm_mean_ma, the mean over the baseband period of the median on-current of each
LO pulse of cell 0, against M K ibias. That figure is not the replica's error. Two effects of the
circuit move it by more than the 1 % budget, and they move it differently at each LO:

1. The baseband swings the gate by 0.24 V, and the curvature of the gm device raises the mean current
   over the baseband period. On the operating-point deck that adds 5 % at slow_hot and 13 % at tt for
   60 um by 0.2 um.
2. The trim slows the rising edge of the LO, so the arm current climbs for about 40 % of its pulse
   before it levels off. At 800 MHz the median falls on that climb. A hand run of the tx800 deck at tt
   with the baseband at rest (60 um by 0.2 um, array extracted) read a median of 2.460 mA, 8.9 % under
   2.7 mA, while the level at the end of each pulse was 2.67 mA.

On commit 53b12d6 at slow_hot the figure reads 2.752 mA at 200 MHz, 2.728 mA at 400 MHz and 2.661 mA
at 800 MHz, a spread of 3.4 % over one condition, so no bias holds all three within 1 %. The replica
is therefore centred on the operating-point deck as above, and the tx figures at every condition are
recorded in the crossed corners document. A figure that judges the replica needs the arm's level at
the end of its pulse with the baseband at rest, which the tx benches do not print.

Locked corners after the change
-------------------------------
The whole-circuit rows at the locked corners were run again on commit 53b12d6 with ``signoff sim
signoff/aitlo8.toml tx800 tx400 --corner tt,slow,fast --samples 0`` (transistors, array extracted,
mismatch off). The earlier figures are those of the CI run on commit 99025b0 in the README.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Before (tt, slow, fast)
   * - pout_400 (dBm)
     - at least 0
     - 2.92
     - 2.07
     - 2.71
     - 1.85, 1.07, 1.56
   * - upconvert (dBm)
     - at least 0
     - 2.45
     - 1.62
     - 2.21
     - 1.38, 0.62, 1.06
   * - power_800 (mW)
     - at most 50
     - 32.0
     -
     -
     - 31.6
   * - lo_leak_clean (dBc)
     - at most -60
     - -74.9
     -
     -
     - -70.6

The row upconvert_slow_hot reads +0.30 dBm from the crossed run of tx800 at slow_hot on the same
commit. The 200 MHz rows (hd7_200, hd9_200) and the rows with eight mismatch samples at 400 MHz were
not run again. HD7 and HD9 at 200 MHz read -44.4 dBc or less at the five crossed conditions on the
same commit (crossed corners document). Note that ``signoff sim`` with these corners also starts tx800
at tt and 85 C for the temperature of the new row, as it does for duty800_slow_hot.

Gm device withdrawn
-------------------
The sign-off run of the merged design on commit e20ab3c (``bash .ci/run`` on a clean clone, triode servo
with the 60 um by 0.16 um gm device and the shielded replica mirrors) failed the model's agreement goal
at slow. The model read HD7 at 200 MHz as -49.83 dBc against -51.85 dBc from tx200 at the same code
628, 2.02 dB apart against the 2 dB goal, while tt and fast agreed within 0.2 dB. With the servo and
the 40 um by 0.2 um device the model bench reads -51.04 dBc at slow (``signoff sim signoff/aitlo8.toml
model --corner slow`` on commit 4e122b1) against -52.7 dBc from tx200, 1.66 dB apart. The wider, shorter
device therefore moves the transistors' HD7 in a way that the model does not follow, and the cause was
not found. The mixer and the replica of commit 8facd8a are kept, so the shielded mirrors went with the
device, because their feed was centred for its DIBL. Output power at ss, 1.08 V, 85 C and 800 MHz then
stays below 0 dBm, and row upconvert_slow_hot stands in the pending list with the attempts above as its
record. The wider device can return once the model holds it within 2 dB, and the shielded mirrors with
a feed centred for the device that is kept.


Seeds after a circuit change
----------------------------
The trim seeds of ``aitlo8/codes.py`` follow the circuit they were found on. On the sign-off run of
commit e20ab3c the 800 MHz search at ss, 1.08 V, 85 C ran out of its five probes, because its seed
(code 161) came from the servo design with the 40 um gm device and the 60 um device moved the answer
to about code 136 (codes 160 and 131 read 43.617 % and 43.980 %). The seed returned to code 161 with
the 40 um device. The 200 and 400 MHz seeds of the crossed conditions, derived from the duty laws
scaled to the crossed trims, missed by a word or more in five of ten searches (crossed corners
document, Whole circuit on the present design), and those rows now hold the codes that the searches
asked for. A seed must be renewed from a search whenever the delay array, the DAC, the servo or the
mixer's gm device changes.

CI cost of the servo design
---------------------------
The sign-off run on commit a40790a took 309 CPU-minutes and 45 minutes of wall time, against 187 and
26 on commit 99025b0. The new rows add about 8 CPU-minutes. The rest is a cost per clock cycle 1.4 to
2.1 times higher on the delay-stage probe and the whole circuit (README, Simulation cost), which came
in with the servo, the wider triode devices and the wider DAC switches. Those parts were not timed
apart, so the cause and a cure remain open. The run stays inside the bound of 60 minutes and over the
aim of 240 CPU-minutes.

Gate offsets over half a baseband period
----------------------------------------
fLO is exactly 32 fbb, and half a baseband period turns every bb_k into bb_(k+4), which swaps the plus
and minus arm of every cell and outp with outn. A matched circuit's differential output therefore holds
only odd harmonics of fbb, and with mismatch off any tone at fLO comes from the bench's start or its
numerics. The whole-circuit bench fitted each gate pair's offset from the means of LO periods 1 to 7 of
a run of 8.25 LO periods, 79 degrees of baseband arc, inside the 20 ns that the start needs. At 800 MHz
and tt that left -48.9 dBc of LO leakage.

A hand copy of that gate run at 800 MHz, extended to 64 LO periods with the outputs saved, shows the
cause (the deck of the run below on commit 11f1756, code 357, a hand run that is not kept). Weighted by each cell's LO phase, the eight
offsets add to 28.7 mV at -94 degrees in the old fit, while every span of half a baseband period from
the 8th LO period on reads 33.4 to 30.9 mV at -86 degrees. The old removal therefore missed by about
7 mV, and the real run kept a residue of 7.1 mV in its window, which reads as the -48.9 dBc.

The gate run now lasts settle_periods(fLO) plus 16 LO periods, and the fit takes the 16 LO-period means
after the settling. Over exactly half a baseband period an offset and the baseband sine are well apart,
and the means remove the LO ripple. The means are integrated exactly between the period boundaries,
because a sum over the samples inside each period leaves a bias of the LO ripple times the share of a
step that it misses at either end.

Fitting a constant offset over the new span gave -59.9 dBc at 800 MHz and -63.7 dBc at 400 MHz, which
is worse than before at 400 MHz. The offset decays through the gate network (1.9 pF and 270 kOhm), so by
the centre of the span, 30 ns at 800 MHz, 40 ns at 400 MHz and 60 ns at 200 MHz, it has lost 4.5 % to
9 % of the value that the start must remove. The coupling deck therefore reads each gate network's
time constant from its response at 300 kHz, where the real and imaginary parts of the differential
gate's response stand in the ratio of 2 pi f tau. It reads 649 and 657 ns at tt, and the 800 MHz
offsets fall by 6 % over 40 ns in the long run, which agrees. The fit takes the offset as decaying with
that time constant and returns its value at t = 0. On the long run every span of 16 LO periods from
the 8th period on then gives the same offsets within 0.07 mV.

Runs
~~~~
Each row is ``signoff sim signoff/aitlo8.toml tx800 --corner tt --samples 0 --out
build/signoff/start_tx800_tt_STATE`` and the same for tx400 and tx200, on the schematic with the
extracted delay array and mismatch off. The tx800 run also starts the whole circuit at tt and 85 C for
row upconvert_slow_hot, and that run is listed too. Before is commit 11f1756, the constant offset is
commit fd4cf9b and the decaying offset is commit cf46f29, the design as it stands. The trim codes are
810, 572, 357 and 360, the same in every state. CPU is the whole-circuit part, coupling deck, gate run
and measured run, on a machine shared with other runs, and CPU a cycle divides it by each state's own
count of clock cycles (Cost, below).

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 11 11 11 11 10

   * - Run
     - LO leakage (dBc)
     - Pout (dBm)
     - HD7 (dBc)
     - HD9 (dBc)
     - Image (dBc)
     - CPU (s)
     - CPU a cycle (ms)
   * - 200 MHz, before
     - -64.42
     - 1.692
     - -49.33
     - -44.78
     - -75.16
     - 482.8
     - 2712
   * - 200 MHz, decaying offset
     - -71.79
     - 1.692
     - -49.31
     - -44.78
     - -74.64
     - 654.4
     - 2896
   * - 400 MHz, before
     - -68.17
     - 1.855
     - -42.44
     - -43.69
     - -75.22
     - 407.9
     - 2102
   * - 400 MHz, constant offset
     - -63.72
     - 1.855
     - -42.43
     - -43.68
     - -78.78
     - 517.6
     - 2006
   * - 400 MHz, decaying offset
     - -79.96
     - 1.855
     - -42.43
     - -43.69
     - -75.01
     - 522.9
     - 2027
   * - 800 MHz, before
     - -48.87
     - 1.371
     - -42.39
     - -42.36
     - -73.13
     - 313.5
     - 1387
   * - 800 MHz, constant offset
     - -59.86
     - 1.371
     - -42.39
     - -42.36
     - -74.06
     - 432.4
     - 1343
   * - 800 MHz, decaying offset
     - -70.14
     - 1.371
     - -42.39
     - -42.36
     - -74.15
     - 403.9
     - 1254
   * - 800 MHz at 85 C, before
     - -44.83
     - 0.447
     - -42.11
     - -41.83
     - -74.13
     - 286.1
     - 1266
   * - 800 MHz at 85 C, constant offset
     - -59.87
     - 0.446
     - -42.11
     - -41.82
     - -75.23
     - 407.0
     - 1264
   * - 800 MHz at 85 C, decaying offset
     - -74.07
     - 0.446
     - -42.11
     - -41.83
     - -74.92
     - 439.4
     - 1365

The 200 MHz run with the constant offset was not made. Output power, HD7 and HD9 stay within 0.02 dB,
and the image stays between -73 and -79 dBc. Row lo_leak_clean_800 now holds the 800 MHz leakage at tt
to -60 dBc beside lo_leak_clean at 400 MHz.

What is left at 800 MHz
~~~~~~~~~~~~~~~~~~~~~~~
A hand copy of the 800 MHz run on commit cf46f29, extended to 64 LO periods (not kept), reads the LO
leakage over windows that start later. It falls from -60.7 dBc at 8 LO periods through -70.1 dBc at 16 to -85.3 dBc
at 24, about 9.4 dB each 10 ns, the chokes' L/R, and beyond that the residual gate offsets, 0.2 mV
weighted, hold it between -73 and -77 dBc. The output common mode rises 69 mV above vdd within 4 LO
periods and settles with the same time constant, because the chokes start with the current of the four cells that conduct
at the operating point instead of the running mean. A second hand copy that started each choke at its
running mean, through a current source beside the choke that steps to zero just after t = 0, read -79
to -82 dBc from windows starting at 4 to 20 LO periods. The bench does not start the chokes that way,
because it meets -60 dBc with 10 dB to spare.

Cost
~~~~
The gate run grows from 8.25 LO periods to settle_periods(fLO) plus 16.25, so each whole-circuit run
takes more clock cycles of the 4 fLO clock.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - LO
     - Cycles before
     - Cycles now
     - Added
     - Added CPU a run at the CI rates of the README
   * - 200 MHz
     - 178
     - 226
     - 48
     - 126 s at 2.63 s a cycle
   * - 400 MHz
     - 194
     - 258
     - 64
     - 146 s at 2.28 s a cycle
   * - 800 MHz
     - 226
     - 322
     - 96
     - 151 s at 1.57 s a cycle

CI runs the whole circuit 3 times at 200 MHz (tt, slow, fast), 11 times at 400 MHz (the three corners
and eight mismatch samples at tt) and 7 times at 800 MHz (the three corners, ss at 1.08 V and 85 C, and
the planted fault lo_reversed at three corners). That adds about 3040 CPU seconds, 51 CPU-minutes, to a
CI run. The crossed and band make targets pay the same per run.

No saving was found that pays for it. Three were measured on the 800 MHz hand copies above.

* A shorter whole-circuit settle. With the present start, the window from 8 LO periods reads -60.7 dBc
  of LO leakage and -69.0 dBc of image, against -70.1 and -74.2 dBc from 16. With the chokes started at
  their mean, HD7 still moves by about 0.026 dB every 4 LO periods (-42.52 dBc from 4 periods, -42.41
  from 16, -42.31 from 32). Meanwhile vdac, which drops by 2 mV at the first LO edges, recovers by about
  0.19 mV every 4 LO periods. The two were not separated further. A window moved earlier by 8 LO periods
  would move HD7 by about 0.05 dB, as much as the 0.005 % duty resolution stands for.
* A coarser step in the gate run. At 64 and 32 steps an LO period the offsets move by 0.025 mV at most,
  but ngspice's own steps at the clock edges set the cost, and the run took 165 and 160 CPU seconds
  against 180 s at 128 steps.
* An earlier fit. The decaying fit over LO periods 8 to 24 agrees with the fit over 16 to 32 within
  0.07 mV, so a gate run of 24 LO periods would serve at 800 MHz and save 32 clock cycles a run, but the
  start is not settled at that point, and the fit stays after the settling.

The two-tone bench at 100 MHz, which runs outside CI, keeps its own gate run of 8 LO periods fitted
against the tones' predicted shape.

Gm device widened for output power
----------------------------------
The 40 um by 0.2 um gm device gave -0.80 dBm at 800 MHz at ss, 1.08 V, 85 C (slow_hot), under the
specification's 0 dBm. The arm runs near velocity saturation there, so width buys transconductance at
the fixed arm current and more current buys little. Width was preferred to a shorter device, because
sigma L/L and DIBL grow as L shrinks. The gm device is now 100 um by 0.2 um in twenty 5 um fingers, and
the replica's gm finger is one of them (M = 20). The replica has the shielded NMOS mirrors of commit
53b12d6, and its feed device xpout is 2.0 % narrower than 27 reference units, because the mixer drains
conduct near vdd - 0.05 V, 0.1 V above the replica drain, and the 100 um device draws 2.0 % more current
there. The coupling capacitor grew from 1.9 pF to 2.4 pF. Output power at slow_hot is +0.57 dBm at
800 MHz and +1.12 dBm at 400 MHz, so row upconvert_slow_hot is met and has left the pending list. The
model's HD7 agreement at slow does not hold on this device (Harmonics and the model on the wider device
below). The width was chosen on output power and the arm's trough at ff, 1.32 V, -20 C, and not on the
LO leakage that the whole-circuit bench reads with mismatch off, which a matched circuit cannot make (Output power over the range, and the design review's finding on
the gm device's width).

One arm at its operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench arm_op (``bench/arm_op.sp``) holds one mixer cell on the replica's bias as in the top cell,
with its switch on and both drains at vdd - 0.05 V. It prints the arm's DC current against
M K ibias = 2.7 mA in percent (arm_error_pct), the fundamental of the arm current under a 0.24 V gate
swing (arm_fundamental_ma, from a DC sweep of a source in series with the gate bias, read at 64 angles of
half a period), the current at the bottom of that swing (arm_trough_dc_ma) and the division of the
baseband between the coupling capacitor and the gate at 25 MHz (coupling_division_db). The table gives
the candidates on the schematic, run at tt, slow and fast (``signoff sim signoff/aitlo8.toml arm_op
--corner tt,slow,fast --samples 0``), at slow_hot and fast_cold (``--corner slow --at temp=85 --at
vdd=1.08`` and ``--corner fast --at temp=-20 --at vdd=1.32``) and at fast_low, slow_bcs and fast_wcs
(``build/crossed/aitlo8_crossed.toml`` as ``python -m aitlo8.crossed`` writes it, with the same
``--at`` as that script). The last row is commit b443084, and the other rows were working states on
the bench of commit 1270c44 that are not kept.

.. list-table::
   :header-rows: 1

   * - gm device, coupling, xpout
     - Arm current error, eight conditions (%)
     - Fundamental tt (mA)
     - Fundamental slow_hot (mA)
     - Division slow_hot (dB)
     - Trough fast_cold (mA)
   * - 40 um, 1.9 pF, 162 um, single-device mirrors (commit a40790a)
     - -0.45 to +3.91
     - 2.740
     - 2.127
     - -0.25
     - 0.449
   * - 60 um, 1.9 pF, 162 um
     - +1.06 to +2.35
     - 3.109
     - 2.402
     - -0.34
     - 0.270
   * - 80 um, 1.9 pF, 162 um
     - +1.16 to +2.54
     - 3.359
     - 2.572
     - -0.42
     - 0.175
   * - 100 um, 1.9 pF, 162 um
     - +1.24 to +2.70
     - 3.545
     - 2.694
     - -0.50
     - 0.117
   * - 80 um, 1.9 pF, 159 um
     - -0.63 to +0.76
     - 3.337
     - 2.561
     - -0.42
     - 0.165
   * - 100 um, 1.9 pF, 158.9 um
     - -0.60 to +0.86
     - 3.521
     - 2.683
     - -0.50
     - 0.109
   * - 120 um, 1.9 pF, 158.6 um
     - -0.71 to +0.82
     - 3.664
     - 2.776
     - -0.58
     - 0.076
   * - 100 um, 2.4 pF, 158.7 um (commit b443084)
     - -0.72 to +0.74
     - 3.520
     - 2.682
     - -0.41
     - 0.108

Every device is L = 0.2 um in twenty fingers, and every row but the first has the shielded mirrors. At
the full 27 reference units the wider devices read 1.1 % to 2.7 % high with the drains at vdd - 0.05 V,
which is the DIBL across the 0.1 V between the replica drain and the mixer drains, and a feed narrower
by that mean brings every condition within 1 %. The kept design reads -0.72 % at slow_bcs and +0.74 %
at fast_wcs.

Whole circuit at slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~
The best candidates were run through the whole circuit at slow_hot (``signoff sim signoff/aitlo8.toml
tx800 --corner slow --at temp=85 --samples 0``, and the same for tx400), transistors with the array
extracted and mismatch off. The 80 um and 100 um rows at 1.9 pF were working states on commit 11f1756
that are not kept, and the last row is commit b443084. Against 40 um the whole circuit gains 74 % of
the deck's gain in dB for both widths (fundamental and division together), where the earlier attempts
gave about 85 %.

.. list-table::
   :header-rows: 1

   * - gm device, coupling
     - Pout 800 MHz (dBm)
     - Pout 400 MHz (dBm)
     - Code 800, 400
     - Arm mean 800 MHz (mA)
     - Arm trough 800 MHz (mA)
     - HD7, HD9 800 MHz (dBc)
     - Image 800 MHz (dBc)
     - Supply 800 MHz (mW)
   * - 40 um, 1.9 pF (commit a40790a)
     - -0.80
     -
     - 161
     -
     -
     -
     -
     -
   * - 80 um, 1.9 pF
     - +0.27
     - +0.79
     - 139, 460
     - 2.591
     - 0.502
     - -40.8, -41.0
     - -70.2
     - 26.1
   * - 100 um, 1.9 pF
     - +0.46
     - +1.01
     - 139, 461
     - 2.569
     - 0.424
     - -40.9, -41.0
     - -70.5
     - 26.0
   * - 100 um, 2.4 pF (commit b443084)
     - +0.57
     - +1.12
     - 139, 461
     - 2.596
     - 0.422
     - -40.8, -41.0
     - -70.5
     - 26.1

At 400 MHz the kept design gives HD7 -44.7 dBc, HD9 -42.9 dBc, image -80.5 dBc, an arm mean of
2.655 mA with a trough of 0.423 mA, and 23.6 mW.

Coupling capacitor
~~~~~~~~~~~~~~~~~~
The division on the deck puts the effective gate at about 0.056 pF for 40 um and 0.113 pF for 100 um,
so 1.9 pF lost 0.50 dB of gate swing on the 100 um device at slow_hot. At 2.4 pF the loss is 0.41 dB,
and the whole circuit gained 0.11 dB at 800 MHz. The capacitor charges through its 270 kOhm resistor at
start-up, so the start-up row grew from 13.2 us (100 um, 1.9 pF) to 15.6 us at slow, against 20 us
(``signoff sim signoff/aitlo8.toml loop startup --corner slow,fast --samples 0``, schematic). The
high-pass corner falls from 310 kHz to 246 kHz. A larger capacitor would gain less than 0.1 dB more
and take the start-up towards its limit, so 2.4 pF was kept.

Arm trough at ff, 1.32 V, -20 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At a fixed current and gate swing a wider device runs at a lower overdrive, so its trough falls. tx800
at fast_cold (``signoff sim signoff/aitlo8.toml tx800 --corner fast --at temp=-20 --samples 0`` on the
design of commit b443084) gives an arm trough of 0.117 mA against 0.44 mA with the 40 um device, at code
492 with +3.94 dBm and 37.3 mW. The arm still conducts through its trough. The bound taken is 0.1 mA,
four times the model's arm-current offset of 25 uA, so that the arm stays on in a mismatch sample. The
120 um device reads 0.076 mA on the deck, under that bound, which is why it was not taken.

Locked rows on the kept device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the design of commit b443084 the replica loop's phase margin is 90.0 and 78.9 degrees at slow and
fast, and the start-up takes 15.6 and 6.3 us (schematic). With the array extracted, the filter bench
gives filter_200 at 11.38, 12.01 and 10.78 dB at tt, slow and fast, and the 800 MHz
pole at 1.616 fLO at tt and 1.512 fLO at slow_hot, because the wider drains add to the output node
(``signoff sim signoff/aitlo8.toml filter --corner tt,slow,fast --samples 0``). tx800 at tt gives
+2.74 dBm and 31.8 mW at code 359 with the seed rows below (``signoff sim signoff/aitlo8.toml tx800 --corner tt --samples 0``,
which also ran tt at 85 C for the temperature of row upconvert_slow_hot: +1.85 dBm at code 362). The
whole-circuit rows at the three corners, with mismatch off, against the CI run on commit a40790a:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Before (tt, slow, fast)
   * - upconvert, tx800 (dBm)
     - at least 0
     - 2.74
     - 1.92
     - 2.43
     - 1.37, 0.63, 1.05
   * - pout_400, tx400 (dBm)
     - at least 0
     - 3.30
     - 2.44
     - 3.00
     - 1.85, 1.07, 1.56
   * - hd7_200, tx200 (dBc)
     - at most -38
     - -44.2
     - -47.9
     - -43.2
     - -49.3, -52.7, -48.0
   * - hd9_200, tx200 (dBc)
     - at most -38
     - -46.3
     - -46.4
     - -46.3
     - -44.8, -45.0, -44.7
   * - power_800, tx800 (mW)
     - at most 50
     - 31.8
     -
     -
     - 31.6
   * - lo_leak_clean, tx400 (dBc)
     - at most -60
     - -67.2
     -
     -
     - -68.2

tx800 at slow and fast found codes 100 and 523, and drew 26.4 and 36.4 mW. The rows with eight mismatch
samples at 400 MHz were not run.

Output power from tt to slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At 800 MHz the kept device falls 2.17 dB from tt (+2.74 dBm) to slow_hot (+0.57 dBm). The split below
follows the one in Output power over the range.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - slow_hot
     - Loss (dB)
   * - Arm current, arm_mean_ma of tx800
     - 2.762 mA
     - 2.596 mA
     - 0.54
   * - Filter pole at fLO + fbb, filter bench
     - 1.616 fLO
     - 1.512 fLO
     - 0.17
   * - Transconductance at that current, the rest
     -
     -
     - 1.46

On the deck, at a fixed 0.24 V gate swing and nearly equal DC current (2.705 and 2.687 mA), the
fundamental falls from 3.520 to 2.682 mA, 2.36 dB, and the whole circuit's 1.46 dB is about 60 % of
that. Temperature and supply still take most of it, and the wider device moves the whole
range up by about 1.4 dB rather than narrowing it.

Trim seeds on the wider device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The gm device loads the delay-stage probe, so every seed of CI's searches was found again on commit
b443084 (``signoff sim signoff/aitlo8.toml trim100 --corner tt --at temp=27 --samples 0``, and the
same for trim800, tx200 and tx400 at each corner, where the explicit temperature keeps signoff from
adding a run at the temperature of another row). The searches of dutytrim ran as trim100 and trim800,
which run the same search with the same figures one at a time. Each row below now holds the code found,
with the fall per DAC step read from the probed duties. Every search ended within its cap, in three or
four probes. Before that, the first 400 MHz search at slow_hot on the 100 um device ran out of its five
probes from the seed of the 40 um device (code 456, still needing 461 and 462), and its seed was moved
to the code asked for before the run was repeated.

.. list-table::
   :header-rows: 1

   * - Condition
     - 100 MHz
     - 200 MHz
     - 400 MHz
     - 800 MHz
   * - tt
     - 946 (was 948), 43.629 %
     - 812 (810), 43.637 %
     - 601 (572), 43.641 %
     - 359 (357), 43.644 %
   * - slow
     - 867 (869), 43.654 %
     - 629 (628), 43.663 %
     - 317 (314), 43.673 %
     - 100 (99), 43.681 %
   * - fast
     - 987 (989), 43.665 %
     - 877 (875), 43.627 %
     - 724 (719), 43.643 %
     - 523 (521), 43.682 %
   * - slow_hot
     -
     -
     - 461 (456), 43.650 %
     - 139 (161), 43.663 %
   * - fast_cold
     - 973 (976), 43.669 %
     -
     -
     - 492 (490), 43.661 %

The trim rows on the same runs: step800 0.072, 0.083 and 0.065 % and code0_800 48.03, 45.41 and
49.52 % at tt, slow and fast, step100 0.054, 0.057 and 0.059 % and weakest_100 38.91, 33.53 and
41.27 %, and at slow_hot step800 0.056 % and code 0 at 45.74 %. The seeds of the crossed conditions
outside CI (fast_low, slow_bcs, fast_wcs, and slow_hot at 100 and 200 MHz, fast_cold at 200 and
400 MHz) were not searched again here, and the duty laws and the sequencer's cut table were not
refitted; both came afterwards (crossed record, Trim searches and Whole circuit on the final design;
Duty laws and cut table on the wider gm device below).

Harmonics and the model on the wider device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The wider device raises HD7 at 200 MHz by about 5 dB at every corner. tx200 gives HD7 -44.2, -47.9 and
-43.2 dBc and HD9 -46.3, -46.4 and -46.3 dBc at tt, slow and fast, against -49.3, -52.7 and -48.0 dBc
and -44.8, -45.0 and -44.7 dBc with the 40 um device, so the smallest margin to the specification's
-38 dBc is 5.2 dB at fast. The larger of the two moved less, from -44.8, -45.0 and -44.7 dBc to -44.2,
-46.4 and -43.2 dBc. With the 40 um device HD7 sat 3.3 to 7.7 dB under HD9 at the trimmed duty. With
the 100 um device it sits 2.1 to 3.1 dB over HD9 at tt and fast and 1.5 dB under at slow, so the wider
device moves the harmonic balance of the current pulse across the joint minimum. The 80 um candidate
(1.9 pF, working state on commit b443084, tx200 at tt) gives HD7 -44.9 dBc and HD9 -46.1 dBc at code
810 and 43.677 %, close to the 100 um device, so most of the shift comes with the first 40 um of added
width. A larger gate and source-node capacitance that changes the pulse's shape at a fixed duty at half
height would explain that, but the cause was not isolated. tx400 gives +3.30, +2.44 and +3.00 dBm at tt, slow and fast, LO
leakage with mismatch off of -67.2 dBc at tt, and images of -76.6, -101.9 and -63.3 dBc.

The model bench at slow (``signoff sim signoff/aitlo8.toml model --corner slow --at temp=-20
--samples 0`` on commit b443084 with these seeds) reads HD7 -44.68 dBc at code 629 against -47.88 dBc
from tx200 at the same code, 3.2 dB apart against the 2 dB goal (1.66 dB with the 40 um device). The
model follows the direction of the change, 6.4 dB up from -51.04 dBc against 4.8 dB for the
transistors. Its arm transconductance is 14.13 mS against 10.83 mS before. The model was then mended
(Model on the wider device).

Model on the wider device
-------------------------
The model's trimmed HD7 at 200 MHz sat 1.66 dB from tx200 at slow with the 40 um device while tt and fast
agreed within 0.5 dB, and 3.2 dB with the 100 um device. Most of the first gap was the reference. At
code 628, tx200 at slow reads -52.70 dBc at 128 steps a period and -51.95 dBc at 512 (Time step of the
whole circuit), so the model's -51.04 dBc was 0.91 dB off a converged reference, and 0.81 dB once the
load was read at every tone (below). The rest was found term by term on the 100 um device at slow, by
recomputing the model from the waveforms of the model bench's run on commit b443084 with each term
changed in turn (hand runs of the pulse decks with the changed sources, not kept). Each figure is the
model's HD7 at code 629 against tx200 at the same code at 512 steps, -47.37 dBc.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Model
     - HD7 at slow (dBc)
   * - As built: gain pulse from gate offsets of 10 mV, drain term from a 20 mV DC drain step, load fitted as a capacitance at fLO
     - -44.68
   * - Load read at every tone instead of the fit at fLO
     - -44.78
   * - and the drain term read with a tone at fLO on the plus drains alone
     - -43.34
   * - and the drain term read with the tone on both drains in opposite phase
     - -45.41
   * - and the gain pulse from gate offsets of 206 mV, the describing function of the 0.238 V swing
     - -47.12

Three terms were wrong. The load fit at fLO leaves out the filter switches in series with the bank, which
lower the impedance near 7 fLO by about 0.1 dB. The drain step at DC leaves out the drain capacitance
that the LO switches and the gate that follows the drain through Cgd, which both grow with the gm
device's width. Read with a tone on both drains, the conversion from the drain tone into 7 fLO is 1.5
times what the DC step predicts. The tone must swing both drains of every cell in opposite phase,
as the wanted tone does, because the plus gate of cell k and the minus gate of cell k + 4 share the
baseband node bb_k, so with the plus drains alone their Cgd currents no longer cancel there and the
conversion reads 1.4 times too large. The largest term was the gain pulse. It was taken from gate offsets
of 10 mV, while the gates swing 0.238 V, and the wider device runs at a lower overdrive, so its arm
compresses twice as hard (a3/a1 of -3.06 against -1.58 per V squared at slow). Offsets of sqrt(3)/2 of the
swing give the describing function of the arm to third order, and its pulse is 11 % lower and 0.07 % of
duty wider.

The model bench now reads the gain pulse at that swing, reads the drains' conversion from a cosine and a
sine run with both drains swinging, and reads the load at every tone it computes, and ``tests/test_model.py``
holds one test a term. OIP3 takes the small-signal gain from the arm sweep's a1 against its describing
gain. The bench runs five pulse runs at the code instead of four, about 95 s more at each corner. The
model bench and tx200 at 512 steps at the codes of the seeds (runs on the merge of this work,
``signoff sim signoff/aitlo8.toml model --corner tt`` and ``signoff sim
build/validate/aitlo8_validate.toml tx200_c812 --corner tt --samples 0``, a configuration of fixed-code
benches written by hand for this check, and the same at slow and fast) gave:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Model HD7 (dBc)
     - tx200 HD7 (dBc)
     - Apart (dB)
     - Model HD9 (dBc)
     - tx200 HD9 (dBc)
   * - tt, 812
     - -44.30
     - -44.08
     - 0.22
     - -43.61
     - -46.01
   * - slow, 629
     - -47.11
     - -47.37
     - 0.26
     - -44.58
     - -46.25
   * - fast, 877
     - -43.04
     - -42.93
     - 0.11
     - -42.83
     - -45.76

HD9, which has no goal, reads 1.7 to 2.9 dB high in the model. The model's output power at 200 MHz reads
2.71, 1.81 and 2.44 dBm against 3.29, 2.30 and 3.09 dBm from tx200, 0.5 to 0.65 dB low, so the third-order
describing function overstates the compression at 0.238 V a little. Neither was pursued here.

Split lines in the ngspice logs
-------------------------------
The first whole-circuit run of the 80 um device at slow_hot stopped with "the coupling deck did not
report every gate". The coupling deck's AC run needed gmin stepping, and ngspice wrote its note on
standard error while a printed gate line sat half flushed in the buffer of standard output, so the line
read ``gate_dc xtop.xNote: Starting dynamic gmin stepping``. Both streams went to one log. The messages
now go to a file of their own beside the log (``NAME.log.err``), and both are searched for errors.

Make targets side by side
-------------------------
``make crossed`` and ``make band`` started together both redrew the array, and the band runs stopped at
once because the other target had removed ``build/layout`` under Magic. Every target that simulates
redraws the array before it runs, so the targets run one after the other, or the Python entry points
run by hand after one ``make layout`` (README, Getting started).

Mismatch samples at the end of a bank word
------------------------------------------
The first CI check on the wider gm device (``bash .ci/run`` on a clean clone of commit 0ffa520, stopped
after this failure) lost mismatch sample 5 of tx400 at tt, whose search ran out of its five probes
(probed 601, 606, 607 and 632, still needed 625 to 627). The tt seed at 400 MHz was the nominal answer
S 13, D 25, six DAC steps from the end of its word, and the eight samples' answers spread from S 13, D 15
to S 12, D 18, so a sample whose answer lay past D 31 had to cross into the next word. The seed now names
the same duty in that word, S 12, D 17 (eight DAC steps a bank word at 400 MHz), so every sample's answer
lies inside one word. The cap stays at five.

Planted gm fault on the wider device
------------------------------------
The planted fault ``tests/faults/mixer_arm_narrow.patch`` must take the model's arm transconductance
(row model_gm, at least 8.3 mS) under its limit. The model bench reads that figure from the plus arm of
each cell at the trimmed code, with the arm's switch in series, and on the 100 um device it reads
14.13 mS at slow. The old fault, the plus gm device at half its width, left 10.26 mS there and was no
longer caught. Both gm devices at ten fingers gave 10.25 mS, and both at the 2 um fingers of the 40 um
device gave 8.29 mS, under the limit by too little to rely on (``signoff sim signoff/aitlo8.toml model
--corner slow --at temp=-20 --samples 0`` with each patch applied to the design of commit fa699d1). Halving
the width takes off less than half, because the switch and the arm's own source resistance degenerate
the wider device more. The fault is now the plus gm device at five fingers of twenty, and the model
bench reads 6.51 mS at slow with it (the same command on commit c973486 with the patch applied). A
first run of that fault stopped at signoff's 30-minute limit while the machine was shared, and the
second ran to its end. The fault was run at slow only.

Chokes started at their running mean
------------------------------------
The CI run on commit 6c33a01 read -59.37 dBc of LO leakage with mismatch off at the locked fast corner
and 400 MHz, over the project's aim of -60 dBc, and the crossed run at ff, 1.32 V, 85 C, res and cap wcs
(``python -m aitlo8.crossed --bench tx200 tx400 tx800 --condition fast_low slow_bcs fast_wcs`` on commit
cc55d39) read -57.33 dBc there, with the image at -63.65 and -62.57 dBc. A matched circuit makes neither
tone, so both are the bench's start. The output common mode of the fast_wcs run rose 80 mV above vdd in
the first LO periods and was still 17 mV above it at the window's start, settling with the chokes' L/R,
as under "What is left at 800 MHz" above: the operating point gives each choke the current of the four
cells that conduct at t = 0, about 2.7 mA more than the mean while the LO runs.

The gate run now also records both choke currents, and the common excess at t = 0 over their mean in its
last four LO periods (``offsets.choke_excess``) feeds a current source beside each choke in the measured
run. The source carries that excess at the operating point and stops within 1 ps of t = 0, so each choke
starts at its running mean, and the circuit after t = 0 is the same. At 800 MHz the gate run ends 40 ns
after the start, where under 2 % of the excess is left in the mean. The fast_wcs run read a common excess
of 2.716 mA, and the fast run 2.745 mA. Both were run again at the codes that their searches had found
(601 and 724, fixed-code mode, ``signoff sim`` of a configuration under build/ that includes the crossed
one, on the working tree of commit 87a6e37 with this change):

.. list-table::
   :header-rows: 1

   * - Run, 400 MHz
     - Pout (dBm)
     - HD3 (dBc)
     - HD7, HD9 (dBc)
     - Image (dBc)
     - LO leakage (dBc)
   * - fast, old start (CI run on 6c33a01)
     - 3.002
     - -76.20
     - -41.75, -44.56
     - -63.65
     - -59.37
   * - fast, chokes at their mean
     - 3.010
     - -83.30
     - -41.81, -44.52
     - -65.29
     - -61.30
   * - fast_wcs, old start (crossed run on cc55d39)
     - 2.924
     - -73.27
     - -43.13, -44.89
     - -62.57
     - -57.33
   * - fast_wcs, chokes at their mean
     - 2.933
     - -79.70
     - -43.19, -44.87
     - -64.20
     - -59.12

The output common mode now sits within 2 mV of vdd from 10 ns on, output power moves by 0.01 dB and HD7
and HD9 by under 0.1 dB, and the LO leakage falls by about 2 dB. At fast_wcs it still reads -59.12 dBc,
0.9 dB over the aim. What remains decays through the window: the part of the output at fLO that the half
baseband period does not cancel falls from 4.0 mV to 0.6 mV over the first 35 ns of the window, and the
differential gates still settle by 0.3 to 0.9 mV between 20 and 35 ns after the start, after the slow
offset that the fit removes. vdac, which drops by 2 mV at the first LO edges and recovers slowly
(above), also modulates the duty there. Which of the two sets the residue was not separated here; the
floor of the leakage with mismatch off is part 2 of "Mismatch yield across the band", and fast_wcs at
400 MHz was listed as a miss of the aim with -59.12 dBc until the array changed (Bank words 1 and 0 at
100 MHz). The change adds no clock cycle, and the
settle stays at 20 ns, because the gate pairs are still moving at 20 ns at the hot fast corners.

The CI check on commit 9a9f9ab, the first with this start at every corner, moved the image and the LO
leakage with mismatch off both ways against the CI run on commit 6c33a01 (dBc, image and LO leakage):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt, before
     - tt, chokes at their mean
     - slow, before
     - slow, chokes at their mean
     - fast, before
     - fast, chokes at their mean
   * - tx200
     - -72.3, -66.7
     - -69.3, -65.2
     - -78.4, -72.2
     - -74.3, -69.7
     - -65.9, -61.2
     - -66.5, -62.2
   * - tx400
     - -77.7, -73.1
     - -67.7, -68.3
     - -100.0, -74.5
     - -78.4, -74.7
     - -63.6, -59.4
     - -65.3, -61.3
   * - tx800
     - -76.2, -70.5
     - -79.7, -76.5
     - -74.4, -71.1
     - -80.9, -81.7
     - -69.0, -64.2
     - -69.7, -66.2

At 800 MHz and at the fast corner both fell, by up to 10.6 dB, but at tt and slow at 200 MHz and at tt
at 400 MHz they rose, the image at tt and 400 MHz by 10 dB to -67.7 dBc. The chokes' transient was one
of several start errors of similar size, and at some LOs it partly cancelled the others in the window.
Output power, HD7 and HD9 moved by under 0.1 dB. The start is kept, because it removes an error whose
cause and size are known (the 80 mV common-mode excursion), every cell stays at -59.1 dBc of LO leakage
or less with mismatch off, and rows lo_leak_clean (-68.3 dBc) and lo_leak_clean_800 (-76.5 dBc) stay
met; the remaining start errors (the gate pairs' fast settling, vdac's recovery) are the floor that
part 2 of "Mismatch yield across the band" finds and removes.

Duty laws and cut table on the wider gm device
----------------------------------------------
The duty at a code is read from the arm current of the mixer cell that loads the delay stage, so the
wider gm device moves it a little, and the searches of CI found codes up to five DAC steps from those of
the 40 um device (Trim seeds on the wider device). ``python -m aitlo8.sweeps laws --jobs 1`` (the step of
``make model-laws``, run by hand beside the crossed runs, commit cc55d39) fitted the laws again. The rms
error at the probed codes is 0.057 %, 0.072 % and 0.055 % at 100 MHz and 0.040 %, 0.100 % and 0.027 % at
800 MHz at tt, slow and fast, against 0.061 %, 0.071 %, 0.075 %, 0.030 %, 0.119 % and 0.041 % before. No
probed code lost its pulse. The laws' code 0 reads 49.76 %, 49.27 % and 49.90 % at 100 MHz and 48.08 %,
45.53 % and 49.55 % at 800 MHz, and code 1023 at 100 MHz 38.90 %, 33.53 % and 41.31 %. At tt the laws'
nearest code is the code that CI's search finds at both LOs (946 and 359). At slow and fast they miss it
by a bank word or less (849 against 867 and 72 against 100 at slow, 986 against 987 and 545 against 523
at fast), where the law's duty at the search's code is within 0.06 % of the target; the searches start
from the seed rows, not from the laws.

``python3 -m tb.cut_points`` wrote ``rtl/cut_points.svh`` again from the new laws: ten bank words take
a cut one DAC step higher (words 1, 3, 6, 7, 9, 13, 14, 16, 18 and 28) and none lower.
``signoff sim signoff/aitlo8.toml sequencer`` passes with no failure and no unknown output, ``make
rtl-check`` lints and synthesises the sequencer (363 cells) and finds the table equal to the model's, and
the flow bench ran on the new table (README, Results).

The tail of the CI run
----------------------
The CI check on commit 9a9f9ab took 4016 s of wall time, 3280 s of it in the spec check, whose runs
share eight slots. signoff queues the runs of the locked rows first and then the runs that the
project's own rows add, in the order of those rows in ``signoff/aitlo8.toml``. Read from the start and
end times of each run folder, the whole circuit at ss, 1.08 V, 85 C at 800 and 400 MHz (804 s and
679 s) started at 2255 s and 2596 s, behind the trims of the crossed rows, the servo loop and the short
decks, and the check ended on the 400 MHz run at 3275 s with one or two runs going for its last seven
minutes. A list schedule of the measured run times on eight slots gives 3275 s in that order and
3077 s with the two whole-circuit rows first and the 100 MHz trim at ff, 1.32 V, -20 C next, so those
rows now come first among the project's rows, with a comment that says why. The order changes no run
and no figure. The CI check on commit f3e45d4, with the new order, ran every figure the same, its spec
check took 3183 s against 3280 s and the whole run 3906 s (65 minutes) against 4016 s; the schedule's
200 s were not all won, because the run times themselves move by a few per cent from run to run. The
rest of the way to 60 minutes needs fewer CPU-seconds.

Bank words 1 and 0 at 100 MHz
-----------------------------
Going from bank word 1 to word 0 took away one of five triode units, the largest ratio in the bank
(5/4), and at 100 MHz the span of vdac from D = 0 to D = 31 did not cover it. Word 0 at D = 0 lay below
word 1 at D = 31 at tt and fast, and at ff, 1.08 V, 85 C and ss, 1.08 V, 85 C about 0.19 % of duty had
no code. The searches still landed inside word 1, so no row failed, and no bench read the overlap.

The row ``overlap100`` now reads it. Its bench (``python3 -m aitlo8 overlap 100``) runs S 1 at D = 30
and 31 and S 0 at D = 0 on the delay-stage probe with the real DAC and servo, each code in its own
run, and gives how far the strongest code of word 0 lies above the weakest code of word 1, in DAC
steps of word 1 (D = 30 to 31). On commit 97d08ce, before the repair, ``signoff sim
signoff/aitlo8.toml overlap --corner tt`` gave -0.88 steps (-0.068 % in steps of 0.077 %).

The attempts were read on copies of the tree of commit 97d08ce with each attempt's edits (the kept one is
commit d211999), by a script
kept outside the project that runs the probe of ``aitlo8/probe.py`` on given codes, each code in its
own run: S 1 at D = 30 and 31, S 0 at D = 0 and 31 (code 1023) at 100 MHz, and code 0 at 800 MHz. The
overlap is given in DAC steps of word 1, code 1023 must stay at most 43.0 % and code 0 at least
44.3 %. fast_low is ff, 1.08 V, 85 C with bcs passives and slow_hot ss, 1.08 V, 85 C with wcs
passives. The old grading is the delay sweep of the array with four permanent units, from which
``design/dac_ladder.py`` wrote the ladder without sweeping again.

.. list-table::
   :header-rows: 1

   * - Array and ladder
     - Overlap at fast_low, slow_hot, fast
     - Code 1023 at fast_low, fast
     - Code 0 at slow_hot
   * - Four permanent units, 0.8 % a step (before)
     - -3.4, -2.5, -1.2
     - 41.57 %, 41.27 %
     - 45.74 %
   * - Five permanent units
     - +0.5, +1.4, +2.5
     - 43.42 %, 43.24 %
     - 46.07 %
   * - Four units, taps 17 to 31 at 1.1 % a step
     - +1.1, +2.0, +3.0
     - 41.21 %, 40.86 %
     - 45.74 % (D = 0 unchanged)
   * - Four units, taps 17 to 31 at 1.2 % a step
     - +2.3, +3.1, not run
     - 41.08 %, not run
     - 45.74 % (D = 0 unchanged)
   * - 4.5 units, taps 17 to 31 at 1.2 % a step, old grading
     - +5.1, +5.8, not run
     - 41.85 %, not run
     - 45.87 %
   * - 4.5 units, taps 17 to 31 at 1.1 % a step, old grading
     - +4.2, +5.0, not run
     - 41.97 %, not run
     - 45.87 %
   * - 4.5 units, taps 17 to 31 at 1.1 % a step, grading swept again (kept)
     - +2.6, +3.5, +4.1
     - 42.10 %, 41.81 %
     - 45.87 %

Two more reads of the array with four units, by the same script on the same tree, set where the
overlap is least. At ff, 1.08 V, -20 C words 1 and 0 overlapped by 0.07 steps, more than at 85 C. At
fast, words 31 to 24 overlapped their next weaker word by 0.054 % to 0.089 %, in DAC steps of 0.003 %
to 0.005 %, so 13 to 24 steps (pairs 31/30, 30/29, 29/28, 27/26 and 25/24). Near code 0 at 100 MHz
every step is small, and the pairs of high words hold many of them. A read of the high words on the
4.5-unit array with the old grading did not run, because its output folder was in use by another run
of the same copy, and it was not repeated.

A fifth permanent unit cuts the ratio to 6/5, but it shortens the bank's range by about the same
factor, and code 1023 passes 43.0 % at fast. Larger steps on the upper taps widen the span where the
weak words at the bottom of the band need it, but they coarsen those codes, and 1.2 % a step is 1.5
times the steps that the searches then found at 100 MHz (up to 0.060 %), about 0.09 %. The kept design
does both by half: the permanent leg is 4.5 units (3.96 um in four fingers), so words 1 and 0 differ by
11/9, and the ladder steps by 1.1 % of the resistance-dependent delay above tap 16 instead of 0.8 %. ``design/dac_ladder.py
--sweep`` graded the ladder again on the new array, which put its top tap at 0.190 of the ladder
against 0.161 before and gave 0.6 steps less overlap at fast_low than the old grading. The lower
sixteen steps, which every band uses, are unchanged in their share of the delay. The layout follows
the new permanent leg, and ``signoff run signoff/delay_array.toml`` passes DRC, LVS and delay_spread
(0.278 ps).

Every seed was renewed from searches on the new array with ``AITLO8_PROBE_CAP=10``, all on commit
d211999 from the seeds of the earlier array: ``signoff sim signoff/aitlo8.toml dutytrim --corner C
--samples 0 --out build/seeds/dutytrim_C`` at tt, slow and fast, ``make crossed
CROSSED_BENCHES="trim100 trim800" JOBS=8``, and searches at 200 and 400 MHz at all eight conditions by
a script outside the project that calls ``aitlo8.probe.search``. ``python -m aitlo8.sweeps laws --jobs
3`` (the step of ``make model-laws``) then fitted the laws again with the new seeds uncommitted. Their
rms error at the probed codes is 0.065 %, 0.077 % and 0.046 % at 100 MHz and 0.035 %, 0.100 % and
0.043 % at 800 MHz at tt, slow and fast, and the seed rows of the locked corners take the DAC steps
that one bank word is worth from them. ``python3 -m tb.cut_points`` wrote the cut table from the new
laws: 21 words take a new cut, word 2 three DAC steps higher and the others one to eight steps lower.
The upper taps step by up to 0.11 % at 800 MHz at ff, 1.32 V, -20 C, where the search from the old seed
(word 16) ran out of its ten probes between upper taps of words 16 and 17. From word 14 it found S 15,
D 11 on the lower taps (43.644 %, step 0.084 %), which is the seed now. No search of CI lands on the upper
taps at 800 MHz, and the crossed trims, the laws, the cut table and the model sweeps follow the new
array (crossed corners document, Trim searches; Model sweeps, where no pair of words leaves a gap any
more). The words 1 and 0 overlap by 2.6 steps or more at every condition run, and words 2 to 4 by 8.3
steps or more (crossed corners document, Findings).

The band runs and every crossed whole-circuit cell ran again on the new array (band record; crossed
corners document, Whole circuit on the final design). Output power moved by 0.02 dB or less and HD7 and
HD9 by 0.3 dB or less where the earlier figures are on record. LO leakage with mismatch off at 400 MHz at
ff, 1.32 V, 85 C with wcs passives now reads -60.3 dBc at code 602 against -59.1 dBc at code 601, so it
left the pending list, although the start errors behind it are the same.

The CI check on commit e5348f3 ended SIGNOFF PASS for both configurations. overlap100 read 4.36, 6.22
and 4.10 steps at tt, slow and fast, and every row held. vdac settles after a full-scale code change in
1261 ns against 1096 ns before, because the top tap now lies higher on the ladder, inside the 2250 ns
that the sequencer's wait allows. The overlap bench adds 414 CPU-seconds over the three corners.

Cuts of the trim walk at 800 MHz
--------------------------------
The sequencer leaves bank word S at the cut of its committed table and enters word S - 1 at D = 0. The
table was written from the model's duty laws, which are fitted to the D = 0 codes and one seed code of
each word and miss inside a word by up to 0.10 % rms at 800 MHz. At every odd word the next word
started lower than the law put it, so the walk left the word before its codes became redundant and
dropped over duty that no code it walked covered. The sequencer's bench walks the same laws, so it
could not see the drop, and no transistor run read the duty on both sides of a cut.

The row ``cutjump800`` now reads it. Its bench (``python3 -m aitlo8 cuts 800``) reads the committed
table from ``rtl/cut_points.svh`` and, for each word within four of the corner's seed word at 800 MHz,
probes the cut code and D = 0 of the next weaker word on the delay-stage probe with the real DAC, each
code in its own run, and gives the largest fall from the one to the other. On commit bd2d199, before
the repair, ``signoff sim signoff/aitlo8.toml cuts --corner C`` gave 0.306 % at tt (word 17), 0.211 %
at slow (word 25) and 0.277 % at fast (word 13), against one step of 0.1 %, and every odd word of the
window fell by 0.09 % to 0.31 % while every even word overlapped. The window keeps the row's cost near
a tenth of CI's CPU time (376, 330 and 348 CPU-seconds in those runs); reading all 31 cuts at three
corners would cost about 56 CPU-minutes, and a coarser probe step (4.88 ps) saved only 30 % while it
moved the duty by 0.02 % to 0.03 %.

The repair writes the table from the transistors. ``make cut-record`` (``python3 -m aitlo8.cuts
record``) runs the cutfind bench at tt, slow and fast. At 100 and 800 MHz it probes D = 0 of every
word, then for each word the codes either side of the cut that the law expects, laid on the measured
D = 0, until it holds the last D whose duty lies above the next word's D = 0 and the D after it. The
record ``aitlo8/cut_duties.csv`` holds those three duties for every word and condition, and
``python3 -m tb.cut_points`` writes each word's largest cut of the six conditions, so at each of them
the next word's D = 0 lies no more than one step of the word below the last code walked. The odd
words 1 and 9 to 31 take cuts two to six steps higher; words 2 to 8 and the even words 10 to 24 but 20
take cuts one to ten steps lower, where their next word starts higher than the law put it; words 0,
20, 26, 28 and 30 keep theirs.

Four runs of the record stopped before it was written. On commit 9134d45 D = 0 of words 1 and 0 lost
its pulse at tt and 800 MHz, which the bench took for an error; the run on commit 3d4baf1 was stopped
after a minute to give a lost code after a cut its own entry in the record (commit 32f3112); on that
commit D = 0 of word 12 lost its pulse at slow and 800 MHz while words 6 to 11 lived; and on commit
071612c, at tt and 100 MHz near code 0, where a step is a few thousandths of a percent, a higher D
read above the next word's start after a lower one had not. The first word from the top that loses its pulse at D = 0 now ends the words with a
cut at that condition, as in the model's rule (at 800 MHz the walk stops long before them), and of
readings that do not fall the highest D above the next start counts. The record was written on commit
5f9eecc with ``python -m aitlo8.cuts record --corners tt --jobs 1``, which ran tt and took slow and fast
from the run of commit 071612c; that change gives the same cut wherever no reading rose, as at slow and
fast. The runs that the record took read 97 to 102 ngspice runs at 100 MHz and 61 to 101 at 800 MHz a
corner, 27 540 CPU-seconds in all.

The sequencer bench now walks the committed table, not the model's, on the model's curves. On the new
table it passed with no failure on a copy of the tree with the table from slow and fast alone, which is
the table that the record gives, and the planted fault that forgets the best reading at a bank change
gave four failures there. The transistor walk over a full duty map at fast and 800 MHz, in which the
latched reading lay 0.7 dB above the least, was not run again, and no condition beyond the three
locked corners was read. CI runs the sequencer bench, its reset test, the flow and ``cutjump800`` on
the new table.

The CI check on commit 6f3645f ended SIGNOFF PASS for both configurations in 188 CPU-minutes and 26
minutes. ``cutjump800`` read 0.007 % at tt (word 18), -0.052 % at slow (every cut of the window
overlaps) and 0.060 % at fast (word 14), in 311, 279 and 298 CPU-seconds; the sequencer bench and its
reset test gave no failure, the flow no violation (setup slack 1.722 ns, hold 0.120 ns), and the
planted fault of the lost best reading was caught.


A code held away from its trim condition
----------------------------------------
The datasheet said that the triode servo keeps the duty of a code nearly fixed over supply and
temperature, so that one trim serves the whole range. To read what a held code does, tx200 was run on
commit 6f704fa, outside CI, on transistors with the array extracted and mismatch off, at the slow corner
(ss, resistors and capacitors wcs) and filter code 15. Its search at 1.2 V and 27 C, ``signoff sim
signoff/aitlo8.toml tx200 --corner slow --at vdd=1.2 --at temp=27 --samples 0``, found code 731 at
43.627 %, where the whole circuit gave HD7 -45.42 dBc and HD9 -45.94 dBc. That code was then held with
the bench's fixed-code mode, ``python3 -m aitlo8 tx 200 --code 731``, through a configuration under
``build/hold`` that includes the locked one and adds that bench (``signoff sim CONFIG tx200_731 --corner
slow --at vdd=V --at temp=T --samples 0``), and code 769, which an arm-current delay-stage bench had
returned at ss, 1.2 V, 27 C (43.658 %), was held in the same way.

.. list-table:: tx200 at a held code, ss, wcs, 200 MHz
   :header-rows: 1
   :widths: 12 20 12 12 12

   * - Code
     - Supply and temperature
     - Duty (%)
     - HD7 (dBc)
     - HD9 (dBc)
   * - 731
     - 1.08 V, -20 C
     - 41.587
     - -36.66
     - -37.44
   * - 731
     - 1.32 V, 85 C
     - 44.766
     - -41.84
     - -51.82
   * - 769
     - 1.08 V, -20 C
     - 42.040
     - -38.40
     - -38.56
   * - 769
     - 1.32 V, 85 C
     - 44.926
     - -40.99
     - -50.64

The code that tx200's own search finds at 1.2 V and 27 C falls 2.04 % of duty at 1.08 V and -20 C and
fails the specification's -38 dBc on HD7 and HD9 there; at 1.32 V and 85 C it reads 1.14 % high and
passes. Code 769 passes at 1.08 V and -20 C by 0.40 dB on HD7 with this bench, against HD7 -36.9 dBc
and HD9 -37.6 dBc from the run that first showed the fault, whose bench was not run here. The datasheet
now tells the user to trim at the supply and temperature at which the part will transmit. Each run
took 297 to 357 CPU-seconds of whole circuit and 41 to 164 of probe or search. How far the trim holds
over the range, and a row for it, are still to be built.
