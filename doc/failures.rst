Design failures
===============

Each note gives what failed, the cause and the fix. They are kept in the order they were met.

Gm cell output resistance
-------------------------

The degenerated pair with cascoded PMOS loads reached only about 1.7 MOhm differential, short of the 5 MOhm (200/Gm) that the output-resistance line asks for.
The drain of the input device was the weak side.
NMOS cascodes (nfet_01v8_lvt 20/0.5) were added on the pair drains, biased by a 2.7 uA branch from vbp, which gave 23.5 MOhm at tt and at least 8.5 MOhm at every corner.

Common-mode loop with two slow poles
------------------------------------

The first CMFB loop on N1 had two poles near each other (the node and the amplifier output) and almost no phase margin.
We added a 0.8 pF MIM capacitor from each cell output to vcmfb, a feedforward path around the slow amplifier.
Placed inside cmfb_amp, the same capacitors gave a loop gain with a right-half-plane pole when the loop was broken at the amplifier output, so they sit in gm_pair.
Each cell now adds 0.4 pF differential to its output node, which the drawn node capacitors count.

Trim DAC not monotonic
----------------------

The first DAC used binary widths from 0.45 to 7.2 um at L = 1 um.
The 0.45 um device carried 1.16 uA instead of 0.45 uA (narrow-width effect), so the steps from code 7 to 8 and from 15 to 16 went backwards (smallest step -25.8 mV of vtune at tt).
Every branch is now made of repeated copies of one pfet_01v8 4.5 um by 1.8 um unit, 1, 2, 4, 8 and 16 for the bits and 11 for the offset, with no m=.
The smallest step is now 3.0 mV or more at every corner.

Source replica moved with the code
----------------------------------

The source follower that makes vs_rep also takes the DAC current back through the tuning diode.
Its own current fell as the code rose, so vs_rep rose by 25 mV from code 0 to 31, worth about 5% of Gm at the code ends.
The follower is now fed from a PMOS source at the cells' branch current, and a shunt nfet takes the DAC current, so vs_rep moves by less than 0.6 mV over all codes.

Bank switch resistance at the slow corner
-----------------------------------------

The bank transmission gate measured 210 Ohm differential at ss, 1.62 V, -20 C, over the 200 Ohm line.
The pfet_01v8_lvt devices were widened from 200 um to 230 um (182 Ohm).

Clocked comparator on floating plates
-------------------------------------

The first comparator was a plain StrongARM with the threshold pair clocked beside the input pair.
When the tail switched on, the forming channels pulled the gates down by about 0.4 V in common mode.
The floating replica plates kept that shift while the 10 kOhm taps recovered in about 10 ns, and the threshold seen by the pairs fell from 200 mV to about 100 mV, so it decided wrongly from +100 mV to +300 mV.
An always-on preamplifier now holds the input and threshold pairs, so the gates never see a channel appear.

Slow preamplifier in the loop
-----------------------------

The preamplifier with 680 kOhm loads settled in several hundred ns.
In the loop, with the plates still ramping until the integrate phase ends, the preamplifier output lagged the input by tens of mV when the latch fired, and the latch kickback pulled both outputs down unequally.
With 70 mV of overdrive it still decided the wrong way at tt.
The comparator clock now rises at the falling clock edge in the middle of the decide period, 250 ns after the plates freeze, and the preamplifier was reworked for a shorter time constant.

Incomplete precharge
--------------------

The replica capacitor reached only -172 mV of its -197.5 mV target by the end of the two precharge periods, because minimum transmission gates (0.42 um nfet, 0.84 um pfet) added several kOhm to the taps' 10 kOhm.
The precharge gates are now 2 um and 4 um wide.

Missing co-simulation library runs on
-------------------------------------

When d_cosim cannot open its library, ngspice prints a message, exits 0 and runs with every logic output low.
Every bench that runs the logic now checks that PRE was high at some time (it is high in reset) and fails otherwise.

vlnggen output name
-------------------

vlnggen takes its output name from a .v source and finds none among .sv files, so it writes a library called `.so`.
The make rule runs it in a folder of its own and renames the result.

Trimmed cutoff low at the corners (open)
----------------------------------------

With C_rep centred on the tt mismatch samples, the trimmed high-range cutoff is 955 kHz at slow and 961 kHz at fast, against 1010 kHz at tt (CI report of this landing).
At fast and -20 C the search ends at code 2, where one DAC step is about 5.8%, and fc_low is 462.8 kHz, below its 475 kHz limit.
The replica's effective integrating capacitance moves more than the MIM over corners (bench replica_trip, doc/runs.rst), which points at the replica chopper and its charge sharing rather than at the filter.
The cause is not yet isolated, so there is no fix yet. The row stays in signoff/pending.

DAC range at ss and 85 C (open)
-------------------------------

At ss, 1.62 V, 85 C with the MIM high, code 31 gives 47.1 uS against a target near 44.6 uS, and the trim at slow and 85 C ends at code 31 (code_at_rail = 1).
A wider step would cost quantisation error at the low codes, where the step is already 5.8%, so the DAC split is left for the corner closure.

Library path lowercased
-----------------------

The first CI run from a clean clone in a folder with capitals failed every bench that runs the logic, because ngspice lowercases the string parameter that carries the d_cosim library path, and d_cosim could not open it.
The command benches now copy the library beside their deck under a lowercase name and pass a relative path, and the start-up bench became a command bench for the same reason.
