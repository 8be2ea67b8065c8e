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

Library path lowercased
-----------------------

The first CI run from a clean clone in a folder with capitals failed every bench that runs the logic, because ngspice lowercases the string parameter that carries the d_cosim library path, and d_cosim could not open it.
The command benches now copy the library beside their deck under a lowercase name and pass a relative path, and the start-up bench became a command bench for the same reason.

Trimmed cutoff off at the corners
---------------------------------

With C_rep centred at tt, the first landing trimmed to 955 kHz at slow and 961 kHz at fast, and the trim fell from 1010 kHz to 972 kHz between 1.80 V and 1.98 V at tt.
Three faults were found and mended, but the supply term is still open.

- The comparator's input pair and threshold pair shared one tail. With 400 mV between the plates the far device of each pair was off, so the trip compared one plate with one tap and took the plates' common mode at twice its value. Its resistor loads set an operating point that followed the supply and the res corner.
  The preamplifier now compares each plate with its own tap in a degenerated pair with a tail of its own, so both pairs sit near zero differential at the trip and the common mode cancels (bench ``strongarm``: 0.04 to 0.22 mV of trip shift between 1.62 V and 1.98 V, 0.24 mV for 20 mV of plate common mode).
- The output chopper used minimum switches. At ss, 1.62 V, -20 C the effective integrating capacitance of the replica (bench ``replica_trip``) was 27% above its tt value against the MIM's 11.5%. The chopper switches are now as wide as the precharge gates, which brings it to 20%.
- The DAC ran out of range at ss and 85 C. See the segmented DAC below.

The remaining 8% between the replica's effective capacitance and the MIM at ss, -20 C is not explained yet.
With all three changes the trim on the extracted core at tt still falls from 1007.4 kHz at 1.62 V to 973.3 kHz at 1.98 V, and slow at 1.98 V gives 976.5 kHz against 1022 to 1061 kHz at 1.62 V, so most of the difference between the slow and fast corners follows the supply and lies outside the comparator.

Segmented DAC range
-------------------

The first segmented DAC (offset 40 units, steps of 2, 3, 4 and 6 units) kept every step under 2.7% of Gm but spanned only 1.75 from code 2 to code 29, and the trim at ss, 85 C ended at code 31 with fc_high at 956 kHz.
The offset and steps are now 63, 4, 6, 9 and 13 units (pfet_01v8 W = 1.5, L = 16, about 0.11 uA), chosen for the widest span that four linear segments give with steps near 3%.
The units hang on a local copy of vbp at four times its current, so their 50 pF of gate stays off the chip's bias.
A pfet_01v8 of L = 21 um has no model bin in the kit, which stopped the first run of this change.

C_rep moved the wrong way
-------------------------

The first extracted trims at tt came out 4% above the schematic ones (1039.5 and 1054.2 kHz), and C_rep was grown from 45 to 47 units a half to bring them down.
The trimmed cutoff follows C_rep, not its inverse, because the trim sets Gm so that the replica's ramp just reaches the threshold, so they rose further (1069.5 and 1092.3 kHz).
At 43 units a half it gave 997.8 and 1003.9 kHz on the extracted core at tt, and the samples at slow, -20 C reached 1056 kHz, so the second half was cut to 42 units.

Replica common-mode loop past the mirror pole
---------------------------------------------

Sense pairs of 200 um2 for the set-point budget raised the common-mode loop gain, and a 256 um2 PMOS mirror put its pole near 1 MHz.
The replica's loop, with one pair on its amplifier where the filter nodes have two to four, fell to 38 degrees at fast, -20 C.
A capacitor on vcm_rep made it worse (32 degrees), because the amplifier output is the non-dominant pole, and common-mode capacitors on the replica outputs did not help either.
The mirror is now 64 um2, the amplifier tails run at 1 uA, and the replica's amplifier runs at a quarter of that (tail length 16 um), which gives 49.5 degrees or more at every corner and temperature end run.

Sizes with no model bin
-----------------------

nfet_01v8_lvt W = 8, L = 24 and W = 4, L = 24 have no model bin, and ngspice stops with "could not find a valid modelname".
The CMFB sense devices are W = 10, L = 20.

String midpoint loop
--------------------

A loop that held the reference string's midpoint on VREF with one current through all eight units left the input taps' common mode with 1.06 mV (sigma) of amplifier offset over 16 samples, against 0.42 mV when the midpoint is tied to the VREF pin.
The replica's Gm follows its input common mode at about 0.4% a mV, so the loop was removed and the midpoint is tied to VREF again.
The comparator no longer reads the threshold taps' common mode, so the source and sink difference that flows into the pin is harmless.

DAC branches left open
----------------------

Unused DAC branches left open fell into triode, and the channel charge they took back on reconnection kicked vbp by 60 mV, so the DAC took 681 ns to settle.
Unused branches are now steered into a dump diode that returns into vs_rep, so every code draws the same current.

Source follower near oscillation
--------------------------------

The flipped follower that makes vs_rep crossed at 260 MHz with 15 to 17 degrees of margin once its loop was measured (bench ``bias_loop``).
About 1 pF of MIM on rep_d makes that node the dominant pole, for 67 degrees or more at every corner.

Comparator bench switches at the slow corner
--------------------------------------------

The comparator bench's plate switches were kit transmission gates of nfet_01v8 and pfet_01v8, both off with the plates near 0.9 V at ss, 1.62 V, -20 C, so the plates never tracked and the bench saw no decision.
The bench now uses a pfet_01v8_lvt half.

Comparator cascode bias at ff, 85 C
-----------------------------------

Cascode bias diodes of L = 1 um put the comparator's input devices into triode at ff, 85 C (0.06 V across them), which doubled the input capacitance to 494 fF and raised the kickback to 0.38 mV.
The diodes are now L = 4 um, which keeps 0.21 V or more across the input devices at every corner.

Latch input pair enlarged
-------------------------

To bring the comparator's random offset under its budget line, the latch input pair was made four times larger (16 by 4 um, and then 8 by 8 um) together with standard-Vt preamplifier pairs and wider resistors.
The offset fell to 0.55 mV (sigma), but the larger gates loaded the preamplifier's outputs. The preamplifier then no longer settled between decisions, and 0.6 to 1.0 mV of the previous decision was left at slow (run log, section Comparator offset).
The latch input pair is back at 8 by 2 um. The preamplifier's degeneration is halved to 0.05 V instead, which raises its gain to 3.1 to 4.3, so the latch's share of the offset shrinks without more load.

Layout
------

- Via pads wider than their met2 tracks broke the notch spacing in the banks. The tracks are now 0.38 um wide.
- Lone via2 pads at the pins were below the met3 minimum area. They are now 0.5 um square.
- A wire beside a MIM bottom plate broke Magic's capm spacing (1.34 um to unrelated met3). The top plate now leaves through a met4 tab to a lane 1.35 um from capm.

Cutoff high at slow, -20 C (mended in the fourth attempt)
---------------------------------------------------------

On the extracted core the trimmed cutoff at slow sits about 4% above tt, and with the SAR's one-sided step some samples at slow, -20 C leave the window.

- C_rep at 43 units a half: slow, -20 C samples 1034.5 to 1056.2 kHz, three over 1050 kHz (the first CI run of this landing, stopped before its other benches).
- C_rep at 43 and 42 units: slow, -20 C samples 1022.1 to 1061.2 kHz, three over 1050 kHz, while fast, -20 C reached down to 962.6 kHz (the CI run of this landing).
- One more unit off C_rep moves the trip by about 1.2%, which would only just bring slow, -20 C under 1050 kHz and would put more of the fast, -20 C samples onto code 0, where the DAC range ends (four of eight are there now). The DAC range and the replica term have to move together, which this landing did not do.

The third attempt looked for the cause before moving C_rep again. It used the schematic replica (bench ``replica_trip``) and the cell's Gm against code (bench ``gm_code``), and the tables are in the run log under "Supply and corner terms, continuous".

- The bench's lone-cell Gm was 11 to 14% high. The bench held the outputs with sources to VREF, which moved VREF's level, so its cap_eff figures were high too. The bench now holds the outputs together.
- About a third of the -3.4% supply term was quantisation. The Gm at which the replica trips falls by 2.0% from 1.62 V to 1.98 V at tt, while the Gm at every code rises by 3.2%.
- The replica follows its own MIM array closely. With the corrected bench, cap_eff is 17.3% above tt at slow and 13.7% below at fast. The array alone moves by +15.6% and -14.3%, not by the ±11.5% of the area term, because its perimeter term moves too.
- The jumps at the start of integration and at the chop are about 1.8% of cap_eff at slow and 1.0% at fast.
- The filter's nodes move less than the MIM. N1 with its cells moves by +12.8% and -11.6% (bench ``model``, extracted core), because about 15% of each node is wiring and device capacitance. The extracted replica has a similar share, so the composition of the capacitances does not explain the 4% on its own.
- None of these changes the difference between corners by more than 0.7%:
  - narrower CMFB sense devices;
  - wider input switches;
  - capacitors on the input taps;
  - Gm taken at 50 mV;
  - precharging the cell outputs with the plates.
- The integration window is short of 2T by less than 1 ns at every corner.

The spread over the 48 runs (961.3 to 1061.2 kHz) is wider than the ±5% window, so no value of C_rep centred it. fc_high and fc_low went to signoff/pending with their best figures after three recorded attempts. A mend must make the replica's charge follow the filter's node capacitance at every corner. The experiments above did not find such a change.

A later landing lowered the comparator's random offset from 3.65 to 1.92 mV at 3 sigma and put C_rep at two halves of 42 units (run log, section Comparator offset). Its CI run gave 946.0 to 1053.2 kHz over the 48 runs:

- slow, -20 C: samples 6 and 8 over 1050 kHz (1052.3 and 1053.2 kHz);
- fast, -20 C: sample 3 at code 0 under 950 kHz (946.0 kHz), so the window is now left at both ends.

The fixed seeds gave other draws once the device list changed. Each sample's deviation from the median of its corner and temperature, averaged over the six of them (runs at code 0 left out), is -2.0% to +2.8%: sample 6 lies +1.8% to +4.6% above the median everywhere and sample 3 lies 0.8% to 3.8% below it.
So a random term of about 1.6% (sigma) that follows the sample sits beside the corner term (the medians go from 978.8 kHz at tt, 85 C to 1033.7 kHz at slow, -20 C) and the step. The comparator's share of that random term is now about 0.16% (sigma) of the 400 mV ramp. The rest is most likely the one replica cell against the average of the filter's cells, or a term that the sample shares between the filter and the replica and that the trim over-corrects: the trimmed sample means fall with the untrimmed ones at a slope of -0.48 (run log, section Comparator offset, the per-sample table). No run has isolated either yet.
A mend needs both a replica whose Gm and capacitance average as many devices as the filter's, and the corner term above.

The fourth attempt traced the per-sample term on the schematic at tt, with mismatch switched on in one block or device group at a time (run log, section Replica offset and the chop).
Most of it was the replica's own gm_pair (1.78% of the 2.16% sigma of the cutoff at the trip), through its output offset current of about 0.3 uA against a signal current of about 2 uA.
The one chop cancelled the offset's charge, but not the charge that the chop shares between the plates and the replica's side of the output switches, because the offset had moved the plates away from zero by the time of the chop.
The fix integrates over four periods (straight, chopped, chopped, straight) with half the input signal, so the two chops see equal and opposite offset voltages and the shared charge cancels too.
In the same experiment the sigma fell to 0.90%.
The first cut split the two string resistors beside VREF into halves, which set the threshold-to-input ratio at 7.675 with 0.31% sigma. The landed string takes each half from two full units in parallel (exactly 8, 0.18% sigma), and C_rep went to two halves of 40 units to bring the trip back to where it was.
Its CI run put all 48 trim runs inside both windows: fc_high from 982.0 to 1043.3 kHz and fc_low from 493.7 to 523.0 kHz (extracted core, run log, section Replica offset and the chop).
The per-sample term fell from about 1.6% to 0.55% (sigma), and the over-correction slope from -0.48 to 0.01.
The corner term was not mended: the medians still run from 994.1 kHz (fast, -20 C) to 1027.8 kHz (slow, -20 C), and slow, -20 C keeps 0.6% to the top of the window (sample 5, 1043.3 kHz).


Crossing ss, 1.62 V, -20 C with the passives low (mended)
---------------------------------------------------------

On the extracted core the eight fixed-seed samples at this crossing trimmed to 1006.7 to 1107.6 kHz. fc_high missed on 5 of them and fc_low on 6 (run log, section Crossings on the fixed-seed samples).
The trim is set by the same supply and replica terms as at slow, -20 C, and lands higher here than at the locked slow corner with the passives high.
With the four-period integration the samples there trimmed to 1035.1 to 1070.6 kHz, missing fc_high on 6 samples and fc_low on 7. The spread is narrower, but the crossing still sits about 2.5% above slow, -20 C, and ff at 1.62 V and 85 C with the passives low now misses fc_low on one sample (526.3 kHz).
Both cases were listed in signoff/pending until the replica's phase changes were mended (section Corner and supply terms in the replica's phase changes). On the core of that landing the crossing trims to 1002.2 to 1024.0 kHz and 505.2 to 516.2 kHz, and ff, 1.62 V, 85 C to 992.1 to 1026.1 kHz and 498.1 to 515.1 kHz (run log, section Crossings after the mend).

Tone runs too long on the extracted core
----------------------------------------

On the extracted core the HD3 bench's 60 us tone run with the clock running had not finished after 10 minutes in the first CI run of this landing, and the bench's two tone runs and its trim would have passed its 30-minute limit.
The clock's 1 ns edges set the time step. The tone runs now hold CLK low once TRIM holds and take one settling and two measured periods, and each ran in about 2 minutes.
The system and start-up benches, whose transients need the clock, run on the schematic core for the same reason.

Extracted-core flag on schematic runs
-------------------------------------

Bench runs with `--schematic` printed core_extracted = 1, because the flag only asked whether the netlist from signoff held a croleap_core subcircuit, and under `--schematic` signoff brings the core's own schematic too.
The simulations were right, since either netlist stands in for the drawn levels, but the label was wrong.
The flag now also asks that the subcircuit hold the kit's devices itself, which only the extracted netlist does.

Trim search too slow for CI
---------------------------

One trim run on the extracted core took about 13 minutes with eight in parallel, and the 63 searches of a CI run put it at 6,302 to 8,169 s against an aim of 1,800 s.
Three quarters of a search went into loading devices: the drawn core held 1,066 MOSFETs as 5 um fingers, the DAC 346 current units as separate instances, and ngspice had lowered trtol to 1 because of the logic's XSPICE bridges.
The transients now use KLU, the DAC's branches are one kit instance each with m and mult, the cells' NMOS and the banks' PMOS are drawn as 10 um fingers, and the search runs at trtol 7 with a 50 ns step limit and releases CAL after three periods.
A trim run now takes 138 to 215 s with eight in parallel, and .ci/run 1,633 to 1,958 s, so the aim of 2 minutes a trim run is not met yet and the 30-minute aim only with little margin.
The codes and decision overdrives that show each change are in the run log (section Trim run time, extracted core).

Cutoff over the window on the new draws
---------------------------------------

The first CI run with the faster search put one of the 48 trim runs over both windows: slow, -20 C, sample 8 at 1050.3 kHz and 526.6 kHz, with the rest from 974.8 kHz.
The DAC's branches and the core's fingers are now fewer instances, so the fixed seeds draw a new set of samples, and sample 8 sits high at every corner.
With the corner term still in the trim (slow, -20 C about 2.5% above tt) and up to one DAC step of quantisation, the runs spread over 7.5% of a 10% window, and the previous centring left 2.6% below and none above.
Each node array gained one unit a half in main and bank (N1 43 and 59, NL 115 and 125, N3 49 and 59), which lowers both trimmed cutoffs by about 1% with the ladder's ratios nearly kept (tt, nominal devices: 1002.8 to 992.5 kHz at the same code 13).
C_rep keeps its equal halves, and the search is not touched, since the codes depend only on the replica.
The added units left the draws as they were: the next CI run found the same code in every run, and all 48 runs lie inside both windows, fc_high from 965.4 to 1039.3 kHz (run log, section Trim at the corners after the run-time changes).

Corner and supply terms in the replica's phase changes
------------------------------------------------------

The trimmed cutoff carried a corner term (slow, -20 C about 2.5% above tt) and a supply term (about -3% from 1.62 V to 1.98 V) that none of the earlier attempts placed.
Bench ``corner_term`` found it on the extracted core by taking the cutoff at the replica's continuous trip (run log, section Corner term at its cause).

- The replica cell ran at the filter cells' operating point, and the filter's Gm at 1 MHz matched its DC value, so neither was the term.
- The steady slope of the ramp followed the MIM corner alone, with the same capacitance per MIM at every process, supply and temperature.
- The term sat in the phase changes of the ramp. The input chopper's minimum switches left the gates about 10 ns behind each change at ss, 1.62 V, -20 C, against about 3 ns at fast, and the falling PRE edge kicked one gate 70 mV the wrong way through 12.6 fF of drawn wiring.
- The output switches (2/4 um) dropped about 18 mV with the ramp current through them at slow. The cell's own output capacitance, about 15% of the plates', is flipped at each chop and took that drop with it, so each ramp lost about 2.5% at slow and under 1% at fast.
- The precharge left the plates 2.3% short of -V_th/2 at slow.
- With the switches widened, the non-overlap gap at a chop grew to about 4 ns at slow, and in the gap the cell's current charged its own output, which the chop then flipped.

The input chopper is now 2/4 um, the input short 4/8 um, the output chopper and the precharge switches 8/16 um, and the phase gates are sized for them. The threshold-to-input ratio is 6 instead of 8, with C_rep a third larger (halves of 60 and 59 units).
The larger C_rep lowers the share of the cell's output capacitance in it from 0.15 to 0.11, and brings the share of the replica's wiring and comparator load nearer to that of the cells and wires in a filter node.
Over the seven corners and crossings of the bench the continuous trim went from -2.9% to +5.7% against tt to -1.0% to +1.5%. The supply term at tt is now -0.8% from 1.62 V to 1.98 V in the continuous trim, and the Gm at the trip (bench replica_trip, schematic) falls by 0.6% where it fell by 1.8%.
Two changes were tried and not kept: half the threshold (no change, so the term does not come from the output swing) and the cell's outputs held on the plates through the precharge (it removed the jump at the start, but not the corner term).

DAC law copied outside the DAC
------------------------------

After the DAC's offset went from 63 to 53 units and its top step from 13 to 16, bench ``model`` failed at code 16, because its two-point fit of the Gm law still counted the old units and gave a negative resistance. The first CI run then gave no value for the logic rows, because the logic bench's behavioural DAC and its check of the model's units_ref still held 143.
The unit counts stand in croleap_meas/model.py, model/croleap.va and benches/logic/trim_analog.sv besides cells/trim_dac.spice, and all three now count 53 units and steps of 4, 6, 9 and 16, with 133 units at code 16.
The test of dac_units and the logic bench's check of units_ref catch a copy that is left behind, but not the DAC netlist itself changing alone.

I/Q node arrays taken over from croleap
---------------------------------------

With croleap's node arrays, the I/Q schematic trimmed to code 11 and a cutoff of 837 kHz, 16% low, and its low range sat at 0.533 of the high range instead of 0.5.
Each cross cell brings its two 0.8 pF feedforward capacitors (0.4 pF differential) and its input gates onto a node, 2, 4 and 2 of them on N1, NL and N3, and the cross wiring adds its own estimate.
The main arrays were cut to 30, 90 and 36 units a half and the banks set to 58, 118 and 59, so that each bank again equals its node's whole high-range capacitance.
The cross cells load a node less when they conduct, so mode 1 sat 2.8% high in the high range. A group of 2, 3 and 2 units a half, connected in mode 1, takes that up (run log, section I/Q variant at typical).

Quadrature tones with a DC level before their start
---------------------------------------------------

The first whole-circuit I/Q run gave a 150 mV output in mode 0 after the search, and the held-code run disagreed with it by that much, so the bench stopped on a mismatch of draws.
The cosine on I was a delayed sine with a 90 degree phase, and ngspice holds such a source at its value at the phase, here the tone's peak, until the delay ends, so three tones put 150 mV of DC on I's input from the start.
I's sine now starts a quarter period early with no phase, so every tone is zero until it starts.

In-band IM3 in the band-pass mode
---------------------------------

Two in-band tones of 100 mVpp give in-band products of -35.3 to -33.2 dBc in mode 1 (CI run of this landing), against -42.5 dBc, while the same cells give -45.5 dBc in mode 0.
At the band centre the complex filter looks like the low-pass ladder at DC, where the ladder cells' distortion cancels, but the cross cells carry twice a node's ladder current and nothing cancels theirs.
The products grow by about 1.8 dB for each dB of tone level, not 3, so the cubic term alone does not describe them.
This is not mended. The row stands in signoff/pending with its best figure, and the way out (cells with a wider linear range, or node scaling that lowers the cross cells' input swing) changes the unit cell that croleap shares.

Cross cells that keep their tails after a change of mode
--------------------------------------------------------

The first mode 0 turned the cross cells off by pulling their tail gates to VSS and their cascode bias to VDD. Their sources and drains then floated and drifted by leakage for a time of the order of 0.1 s, and the gate load that they put on the other ladder's nodes drifted with them.
With the tails left on vbn, the sources are held at VSS at once. But the cells' NMOS cascode gate then discharges only through its own diode stack, and while it does the cascodes pass the tails' current out of the nodes.
In the whole-circuit run, 0.75 to 2.75 us after MODE fell, the differential offsets of I and Q differed from their settled values by up to 6.7 mV over the eight samples, so the check that the held-code run drew the same mismatch stopped the bench.
The mode-0 window of the bench now comes before any change of MODE, and MODE falls again only at the end of the run, where the common mode is judged 2.5 us after it (row mode_change_iq, 11 to 16 mV).
The datasheet states the offset transient after MODE falls. Pulling the cascode gate down in mode 0 would end it, but that needs a pin inside the unit cell, which croleap's drawn core shares, and is not done.
