Design notes
============

Each note records a design failure met while building the first circuit, its cause and its fix. Figures
are from schematic simulations at the typical corner unless a note says otherwise.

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
A baseband cosine switched on abruptly, even from its mean, leaves each coupling capacitor with an offset
of about Vbb sin(phase) / (2 pi fbb R C), because the steady state of the high-pass carries a quadrature
charge. With the 250 kHz corner this polyphase offset is near -34 dBc at 400 MHz and is upconverted to
fLO like the signal. The whole-circuit benches now grow the cosine under a quintic envelope over one
baseband period while the clock is held, which leaves the offset about 80 dB down.

Simulation cost
---------------
The first delay-stage probe at 100 MHz took 7 minutes for 50 ns. Most of the time was spent loading the
PSP devices, about 5 ms per Newton iteration for the whole deck, with five iterations per accepted time
point at reltol = 1e-4. The decks now run at the default reltol with Gear integration, the probe limits
its step to 1/64 of the LO period, and the DAC tree uses NMOS switches alone, because every tap lies
below 0.3 V where the PMOS half of a transmission gate never conducts. That removed 62 devices.
