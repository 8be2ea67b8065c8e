Corner closure plan
===================

The first landing works at tt, but its trimmed cutoff leaves the ±5% window at the corners.
At ff, -20 C the search ends at code 2 with fc_high at 922.8 kHz, the trimmed cutoff falls by 3 to 4% from 1.80 V to 1.98 V while the filter's own cutoff rises, one DAC step is up to 5.8% of Gm, and at ss, 85 C the search ends at code 31.
These notes give the changes to the circuit that close the corners before the core is drawn.
Everything not named here stays as in the README (ladder, cells, five-period SAR step, C_rep ramp from -V_th/2 to +V_th/2 chopped at the middle rising edge).

Common-mode loops
-----------------

Today every Gm cell carries its own CMFB amplifier, so four loops share N1 and two share NL and N3.
About 1 mV of set-point difference between two of them moves a load from off to several times its current, and the node's output resistance falls.

- One cmfb_amp per filter node senses that node and drives the load gates (vcmfb) of every gm_pair whose output is on it: N1 carries the two units of gin, gt1 and gl1 (four pairs), NL carries gl2 and gl3, N3 carries gl4 and gt3.
- Each gm_pair keeps its 0.8 pF feedforward MIM capacitors from its outputs to its own vcmfb, which is now the node's shared vcmfb. The node amplifier's tail is scaled so that the loop bandwidth and margin stay as on the single-cell loop.
- The replica gm_cell keeps a CMFB amplifier of its own, as before.
- The sense pairs stay nfet_01v8_lvt W = 4 um, L = 20 um (80 um2). The PMOS mirror grows from 24 um2 to at least 100 um2 a device, so the set-point error is 0.5 mV (sigma) or less.
- Each loop gets a phase-margin row at every corner: N1, NL and N3 with all their pairs, the replica's loop while it integrates onto C_rep and while its outputs are shorted (C_rep disconnected), and the flipped follower in bias. The benches take vbn, vbp, vs_rep and vtune from the real bias and trim_dac blocks, with ideal sources only at the pins (supply, VREF behind 1 kOhm and 1 nF, IREF).

Code-to-Gm law
--------------

The Gm of a cell follows the square root of the DAC current (through the tuning diode and the triode degeneration), and the pair's 2/gm1 compresses it further.
The untrimmed cutoff at code 16 runs from 1397 kHz (ff, -20 C, MIM low) to 821 kHz (ss, 85 C, MIM high), a ratio of 1.70, and about 1.8 with mismatch.
A linear DAC with two codes to spare at each rail then has a first step of about 4.9% of Gm.

- The DAC keeps the 5-bit binary word, the repeated pfet_01v8 unit and the tuning diode, but is segmented: b4 and b3 select one of four segments, and b2 to b0 add up to seven steps of that segment's size.
  I(code) = I0 + sum of the full segments below + (code mod 8)·L_s, with L_s growing from segment to segment so that the step in Gm stays near a constant fraction.
- Aim: every step at most 3% of Gm, monotonic at every corner and sample, and a Gm range from code 2 to code 29 that covers the untrimmed spread with mismatch (about 1.85).
- VTUNE at code 31 stays at least 0.2 V below VDD at ss, 1.62 V, 85 C.
- The DAC's sub-step branches are switched by the segment decode inside trim_dac (transistor gates on b4 and b3), so the logic's interface does not change.

The temperature term (-0.28%/C of untrimmed cutoff at tt) stays, and the datasheet states the drift after a trim and when to trim again.
A DAC unit current that rises with temperature would shrink the span, but every such current in this kit is referred to a poly resistor, whose ±12.5% corner moves in the direction that widens the span at the locked corners (res low with ff and cap low), so it was not chosen.

Comparator
----------

The preamplifier's input pair (the replica plates) and threshold pair (the ±100 mV taps) share one tail.
With 400 mV between the plates the far device of each pair is off, so the trip compares one plate with one tap, and the plates' common mode enters the trip at twice its value.
Its loads are poly resistors from VDD, so its operating point follows the supply and the res corner.

- The input pair and the threshold pair get separate tails and source degeneration by matched res_high_po units, so that each pair stays linear over ±250 mV differential.
  The trip is then where the two differential currents cancel, set by the differential plate voltage against the differential tap voltage and the resistor ratio, and not by either common mode.
- The preamplifier is biased from vbn and vbp rather than from resistors to VDD, and its output common mode is held by active loads with their own common-mode control, so its gain and offset do not follow the supply.
- Offset budget: 2 mV at 3 sigma, systematic offset under 1 mV, and a trip that moves less than 0.5 mV between 1.62 V and 1.98 V.

Reference string
----------------

The string is fed by a pfet source at the top and an nfet sink at the bottom, so their difference flows into the VREF pin and moves the taps' common mode.

- One current runs through all eight units: the pfet source feeds the top, and the bottom is held by a follower loop that keeps the midpoint on VREF, so no current enters the VREF pin from the string.
- The tap ratio (V_th/vin = 4) is then set by the resistor ratio alone.

Supply term
-----------

The continuous trip (the vtune at which the replica and comparator flip, bench replica_trip) is measured at 1.62 V and 1.98 V at each corner, next to the filter's cutoff at that vtune, the comparator's offset and the replica's effective capacitance.
The term is mended at its cause. C_rep stays one value for every corner.

Trim budget after the changes
-----------------------------

=======================================================  ========================
Term                                                     Worst case
=======================================================  ========================
Quantisation, half a step with steps of 3% or less       ±1.5%
Comparator offset, 3 sigma 2 mV on 400 mV                ±0.5%
Replica against filter Gm, 3 sigma                       ±0.5%
CMFB set-point errors of the filter nodes, 3 sigma       ±0.5%
Reference string ratio, 3 sigma                          ±0.45%
Tap and plate common mode, after separate tails          ±0.2%
Replica offset after chopping                            ±0.1%
C_rep against node capacitance over corners              ±0.3%
Cutoff against Gm/C over corners                         ±0.3%
Window edges, charge injection and supply                ±0.5%
Low range only: bank ratio and switch resistance         ±0.4%
=======================================================  ========================

Systematic terms add to 2.7% (3.1% in the low range) and random terms add in quadrature to 1.0%, so the worst case is 3.7% (4.1%) against ±5%.
The aim on the schematic is every fc_high and fc_low of the 48 trim runs within ±4%, which leaves room for extraction.

Core for layout
---------------

The drawn core (croleap_core) holds eight gm_pair instances for the filter (gin as two units), three cmfb_amp instances, the three cap_bank instances and the replica (one gm_pair, one cmfb_amp, C_rep, its chopper, precharge switches and phase decode).
C_rep and every node capacitor are built from one MIM unit, centred by unit counts.
