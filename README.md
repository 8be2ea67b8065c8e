# Croleap

Croleap is a third-order Gm-C Butterworth low-pass filter for one I or Q channel of a zero-IF receiver on SKY130.
It passes 1.00 MHz (high range) or 500 kHz (low range), and a start-up trim holds each cutoff within ±5% over corners and mismatch.
The filter is a leapfrog simulation of a doubly terminated ladder (shunt C, series L, shunt C) built from seven identical Gm cells, with the input cell doubled to remove the 6 dB termination loss.
One tuning voltage sets the degeneration of every cell, so all poles move together.
Each filter node has one common-mode amplifier that drives the loads of every cell on it.
The trim compares a replica integrator against the bench clock: a replica cell charges a replica capacitor for four clock periods (straight, chopped, chopped, straight), a StrongARM comparator whose preamplifier compares each plate with its own threshold tap checks the ramp, and a 5-bit SAR in SystemVerilog steps a segmented current DAC that sets the tuning voltage.
The node capacitors and the replica capacitor are arrays of one 5 um MIM unit.
The core (the Gm cells with their common-mode amplifiers, the replica with its capacitor and switches, and the three capacitor banks) is drawn by one klayout.db script, layout/croleap_core.py.

```
            +-----+           +-----+           +-----+
 INP/INN -->| gin |--+-> N1 ->| gl2 |--+-> NL ->| gl4 |--+-> N3 --> OUTP/OUTN
            +-----+  |  (C1)  +-----+  |  (CL)  +-----+  |  (C3)
                     |                 |                 |
      gt1: N1 -> N1 (-)  gl1: NL -> N1 (-)  gl3: N3 -> NL (-)  gt3: N3 -> N3 (-)

 IREF, VREF -> bias -> vbn, vbp, vs_rep, taps at +-12.4 mV and +-74 mV
 taps -> replica Gm and C_rep -> StrongARM -> croleap_trim (SAR) -> TRIM[4:0] -> trim_dac -> vtune (every cell)
 RANGE -> cap banks (the low range adds an equal bank to every node)
```

| Cell | Input | Output | Sign |
|---|---|---|---|
| gin (2 Gm) | IN | N1 | + |
| gt1 | N1 | N1 | - |
| gl1 | NL | N1 | - |
| gl2 | N1 | NL | + |
| gl3 | N3 | NL | - |
| gl4 | NL | N3 | + |
| gt3 | N3 | N3 | - |

## Results

The figures below come from the CI run of this landing (`make test` on a clean clone of commit 93bfba3, `signoff run signoff/croleap.toml`), at the corners tt (1.80 V, 27 C), slow (ss, 1.62 V, -20 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low).
The trim rows (fc_high, fc_low, dc_gain, atten_3fc) ran at each corner at -20 C and 85 C on eight fixed-seed mismatch samples, 48 runs in all, and the loop rows at each corner at both temperature ends.
Figures marked extracted come from the drawn core's extracted netlist (capacitance only), with the comparator, DAC, bias and logic boundary as schematic; figures marked schematic come from the transistor-level schematic, whose drawn cells carry no wire estimates.
The model rows compare the Verilog-A model (model/croleap.va), with its parameters from block runs at the same corner, against the extracted core. The logic rows come from RTL benches and the routed logic.
The run's spec/values.csv labels every figure schematic, because a configuration of kind models does not know which netlist a command bench includes; the benches marked extracted print core_extracted = 1 in each run's log.
The range gives the least and greatest value over the runs of the row.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| fc_high, -3 dB cutoff, high range | 950 to 1050 kHz | 974.3 to 1018.1 kHz | tt, -20 C, sample 5 | met on 48 of 48 runs (extracted) |
| fc_low, -3 dB cutoff, low range | 475 to 525 kHz | 488.3 to 509.2 kHz | tt, -20 C, sample 5 | met on 48 of 48 runs (extracted) |
| dc_gain, DC differential gain | -1 to +1 dB | -0.245 to +0.009 dB | fast, -20 C, sample 6 | met (extracted) |
| atten_3fc, attenuation at 3 fc | at least 26 dB | 28.48 to 28.88 dB | slow, -20 C, sample 6 | met (extracted) |
| hd3, 200 mVpp at 100 kHz, worse range | at most -40 dBc | -53.97 to -50.10 dBc | fast | met (extracted) |
| hd3_stretch | at most -46 dBc | -50.10 dBc | fast | met at tt, slow and fast (extracted); fails at ff, 1.98 V, -20 C (gates nothing) |
| noise, input-referred, 10 kHz to 1 MHz | at most 200 uVrms | 110.4 to 139.9 uVrms | fast | met (extracted, estimate from .noise) |
| noise_stretch | at most 140 uVrms | 139.9 uVrms | fast | met at tt, slow and fast (extracted); fails at ff, 1.98 V, -20 C (gates nothing) |
| idd, supply current at tt | at most 1.4 mA | 0.670 mA | tt | met (schematic, from a transient) |
| function_tt, gain at 1 MHz against 100 kHz | -3.73 to -2.42 dB | -3.026 dB | tt | met (schematic) |
| function, the same at every corner | -3.73 to -2.42 dB | -3.169 to -3.026 dB | fast | met (schematic) |
| cmfb_pm, common-mode loop on N1 | at least 45 degrees | 76.21 to 79.98 degrees | fast | met (schematic) |
| startup, common-mode error 5 us after the ramp | 0 to 50 mV | 1.55 to 1.61 mV | tt | met (schematic) |
| cmfb_pm_nl, cmfb_pm_n3 (project rows) | at least 45 degrees | 61.7 to 69.6 degrees | fast, -20 C | met (schematic) |
| cmfb_pm_replica_integrate, cmfb_pm_replica_short (project rows) | at least 45 degrees | 49.1 to 60.9 degrees | fast, -20 C | met (schematic) |
| bias_follower_pm (project row) | at least 45 degrees | 64.4 to 71.5 degrees | fast, -20 C | met (schematic) |
| bank_switch (project row) | at most 200 Ohm | 37.0 to 182.5 Ohm | slow, -20 C | met (schematic) |
| dc_gain_cm_high / dc_gain_cm_low, input at VREF ± 10 mV (project rows) | -1 to +1 dB | -0.419 / +0.282 dB | tt | met (extracted) |
| fc_duty45 / fc_duty55, trim at 45% and 55% duty (project rows) | 950 to 1050 kHz | 983.8 to 999.5 kHz, the same code at both duty cycles | tt, 2 samples | met (extracted) |
| model_fc, model against transistors, high range | 0 to 3% | 0.36 to 0.44% | fast | met (model against extracted) |
| model_cl_c1, CL/C1 that the model reads, code 16 (project row) | 1.89 to 2.05 | 1.932 to 1.972 | fast | met (extracted) |
| logic_bench, failed checks of the closed-loop logic bench | 0 | 0 | | met (RTL, Verilator) |
| logic_reset, unknown outputs after CAL | 0 | 0 | | met (RTL, Icarus) |
| flow_route, routing violations | 0 | 0 | | met (routed logic) |
| flow_setup_slow / flow_setup_fast | at least 0 ns | 9.80 / 9.91 ns | slow | met (routed logic, 5% derate) |
| flow_hold_slow / flow_hold_fast | at least 0 ns | 0.397 / 0.111 ns | fast | met (routed logic, 5% derate) |

All 48 trim runs lie within ±4% in both ranges (fc_high -2.6% to +1.8%), and the medians of the corners run from 994.3 kHz (tt, -20 C) to 1007.5 kHz (fast, 85 C), within -0.6% and +0.8%.
The searches end at codes 3 to 28, so none comes within two codes of a rail (code_at_rail = 0 in every run).
The random term that follows each sample through the corners is 0.48% (sigma) on this landing's draws, against the budget line of ±0.5% at 3 sigma, and signoff/pending keeps it.

The corner and supply terms of the previous landing (slow, -20 C about 2.5% above tt, and about -3% from 1.62 V to 1.98 V) were found in the replica's phase changes and mended there (design failures, section Corner and supply terms in the replica's phase changes; run log, section Corner term at its cause):

- the input chopper and its short are wider, so the gates follow a chop and hold against the PRE edge;
- the output chopper and the precharge switches are 8/16 um, and the phase gates are sized for them;
- the threshold is six times the input instead of eight, with C_rep a third larger.

The cutoff at the replica's continuous trip now moves by -0.8% from 1.62 V to 1.98 V at tt and at ff, 85 C.
At the seven corners and crossings of bench corner_term (extracted core, nominal devices) it lies within -1.0% and +1.5% of tt.
Outside CI, the four crossings (ss, 1.62 V, -20 C and ss, 1.98 V, 85 C with res and cap low; ff, 1.62 V, 85 C with res and cap low; ff, 1.98 V, -20 C with res and cap high) on the eight fixed-seed samples, 32 runs on the extracted core, give fc_high from 973.8 to 1026.1 kHz and fc_low from 486.0 to 516.2 kHz, all within ±4%, with codes 5 to 18 (run log, section Crossings after the mend).

The output spur at CLK after the trim with no input (bench system, schematic, ideal supply) is below 2 nV at the output and 15 nV referred to the input on eight fixed-seed samples at tt outside CI, and 0.1 uV in the output common mode (run log, section Spur at CLK after the trim). In the CI run's nominal circuit the differential spur is below 1 nV, because a symmetric circuit cancels it.
With the code held after a trim at tt, 27 C, the cutoff is 1139.0 kHz at -20 C and 866.7 kHz at 85 C on the extracted core, and the model follows within 0.43% (datasheet, section When to trim).
The comparator's random offset is 1.92 mV at 3 sigma over 16 fixed-seed samples at tt (bench strongarm, schematic, outside CI; run log, section Comparator offset), which is now 0.65% of the 297 mV ramp at 3 sigma, and its kickback is 0.061 mV or less at every corner and at 1.62 V.
The Verilog-A model is 0.4% low at every corner, because it takes its node capacitances from the netlist and counts wiring to cell-internal nets as to ground.
The noise figure is an estimate from .noise at the held code, because ngspice has no periodic noise analysis.
The HD3 tone runs hold CLK low once TRIM holds.
The rows function_tt and function run the whole circuit on the schematic core, which now trims within about 1% of the extracted core.

The core is drawn by layout/croleap_core.py and checked by `signoff run signoff/croleap_core.toml`: DRC in KLayout and Magic, LVS in Magic and Netgen, and capacitance extraction, with a row on the extracted core's output common mode.
Its area is 169,560 um2, from the same CI run, against a goal of 170,000 um2. The cells' NMOS (input pairs, cascodes and tails) and the banks' PMOS switches are drawn as fingers of up to 10 um, and the rest of up to 5 um.

![Drawn core](doc/layout.png)

The trim logic goes through the stock sky130_fd_sc_hd OpenROAD flow (flow/) to a routed block of 75 cells and 16 taps on a 50 by 50 um die, timed one corner at a time on the slow and fast Liberty with a 5% derate.

Four planted faults, each a patch in tests/faults/ applied to a copy, were caught in the same CI run:

| Fault | Slip | Caught by |
|---|---|---|
| bank_pfet_phase | bank pfet gates on the wrong phase | row bank_switch |
| chop_early | CHOP raised with INTG in the trim logic | row logic_bench |
| nl_units | NL's main array ten units short a half | row model_cl_c1, a figure the model reads |
| replica_plates | C_rep halves drawn with the same plate order | LVS of croleap_core.toml |

The datasheet is doc/datasheet.rst. Runs made outside CI, with their commands, are in the run log, the review findings with the run that covers each are in the design review, and the design failures are in their own notes, all under doc/.

In the CI run of commit 93bfba3, the last that changed a circuit or bench, croleap.toml ended SIGNOFF PASS with all 30 items of its spec check and its three planted faults, and croleap_core.toml SIGNOFF PASS with DRC, LVS, extraction, its row and its fault. Every locked row is met. The stretch goals are met at the three locked corners and fail at ff, 1.98 V, -20 C, where the trim ends at its lowest codes (runs outside the project's benches, whose figures are not given here; design review, section Finding on the stretch goals). This landing changed no croleap circuit, and every row of the table above reads as in the previous landing's CI run (commit b4d77b8).
croleap_iq.toml ended SIGNOFF OPEN, with its two missed rows on the pending list (section I/Q variant).
signoff/pending, which CI prints, keeps the project's own open items: the random term of the trim against its budget line, the run time of CI and of a trim run against their aims, the two missed I/Q rows and the parts of the I/Q variant that are not built.
On a clean clone of that commit, with an empty HOME, .ci/run ended with exit 0 and printed a wall time of 1,394 s on 8 cores, within the aim of 1,800 s.
croleap.toml took 1,067 s with its three planted faults, croleap_core.toml 27 s and croleap_iq.toml 289 s.
Of the 10,017 core-seconds of ngspice runs that `make bench-times` lists (2,217 of them for the I/Q variant), the 48 trim runs took 116 s each on average (167 s at most) with eight in parallel, against the aim of 2 minutes. A run of the commit before (0d57d72, the same croleap circuits) took 1,488 s in all, with trim runs of 121 s on average, so the figures move with the machine.
By its core-seconds the run would take about 5,000 s on 2 cores, plus the build, within the 7,200 s after which a landing is refused.
The CI run of commit def0412 (documents only, the same circuits) on a clean clone with an empty HOME ended with exit 0, the same verdicts and the same spec/values.csv figures as the table above, but printed 4,512 s of wall time on this machine's 8 cores, past the aim of 1,800 s: croleap.toml 3,196 s, croleap_core.toml 67 s and croleap_iq.toml 1,214 s. Its ngspice runs took 33,170 core-seconds (9,448 of them for the I/Q variant), with trim runs of 346 s on average (408 s at most), about three times those of the run of 93bfba3, so by core-seconds a 2-core machine of this speed would take about 16,600 s, past the 7,200 s after which a landing is refused (signoff/pending, ci_time).
The run log (section Trim run time, extracted core) gives the profile of one search and what each change did.

## I/Q variant

croleap_iq puts two ladders, I and Q, on one bias, one trim DAC, one replica, one comparator and one trim logic, so both channels take the same code.
Cross cells between the ladders turn the pair into a complex (polyphase) band-pass filter centred on +2 fc, where Q lags I by 90 degrees.
MODE = 0 gives two matched low-pass channels for zero IF (1.00 MHz or 500 kHz). MODE = 1 gives the band-pass filter, 1 to 3 MHz around an IF of 2 MHz in the high range and 0.5 to 1.5 MHz around 1 MHz in the low range.
Each node of each ladder takes 2, 4 and 2 unit cells (N1, NL, N3) from the same node of the other ladder, minus into I and plus into Q.
In mode 0 the cross cells are off through their cascode bias (block cross_bias), with their tails holding their sources at VSS and their gates still on the other ladder's nodes, so the nodes keep their load and the cross cells add no noise or current.
A group of MIM units on each node, connected in mode 1, takes up what the conducting cross cells change in the node's capacitance.
The replica and C_rep are those of croleap. The variant exists as a schematic (cells/croleap_iq.spice, cells/croleap_iq_core.spice) and is not drawn yet.

```
 INP_I/INN_I --> ladder I (gin gt1 gl1 gl2 gl3 gl4 gt3; N1_I NL_I N3_I) --> OUTP_I/OUTN_I
                        ^ minus: 2, 4, 2 cross cells       | plus: 2, 4, 2 cross cells
                        |                                  v
 INP_Q/INN_Q --> ladder Q (gin gt1 gl1 gl2 gl3 gl4 gt3; N1_Q NL_Q N3_Q) --> OUTP_Q/OUTN_Q

 MODE -> cross_bias (vbp_x) -> the sixteen cross cells; MODE -> mode groups of the six node arrays
 RANGE -> the six banks; replica, StrongARM, croleap_trim, trim_dac: one set, vtune to both ladders
```

| Pin | Kind | Description |
|---|---|---|
| INP_I, INN_I, INP_Q, INN_Q | analog in | I and Q from the mixer, common mode VREF ± 10 mV |
| OUTP_I, OUTN_I, OUTP_Q, OUTN_Q | analog out | common mode VREF, load up to 0.5 pF a side |
| MODE | digital in | 0: two low-pass channels; 1: complex band-pass centred on +2 fc |
| VDD, VSS, VREF, IREF, CLK, CAL, RANGE, TRIM[4:0] | | as croleap |

MODE must be held during a search. A change switches the cross cells' cascode bias line against vbp, which the replica, the comparator and the DAC share, so it can spoil the comparison under way, and a new CAL pulse is then needed.
Once TRIM holds, MODE can change at any time and the code is kept, since the replica sees neither the cross cells nor the banks; the node common modes are within 16 mV of VREF 5 us after MODE rises and 2.5 us after it falls.
A positive frequency is I leading Q by 90 degrees. A signal with Q leading I falls on the image band, which mode 1 attenuates.

The figures below come from `signoff run signoff/croleap_iq.toml` in the CI run of this landing, on the I/Q schematic with estimated wire loads, at tt (1.80 V, 27 C) on eight fixed-seed mismatch samples.
Every row runs on bench iq: one transient a sample from power-up through the search and the co-simulated logic to both modes, followed by held-code runs of both modes on the same mismatch draw.
The row names are the project's own. The specification's limits are used where they apply; the mode-1 limits come from the plan of the variant.

| Row | Mode | Limit | Result (8 samples) | Status |
|---|---|---|---|---|
| fc_high_i, fc_high_q, -3 dB cutoff, high range | 0 | 950 to 1050 kHz | 970.9 to 1017.2 kHz | met |
| fc_low_i, fc_low_q, -3 dB cutoff, low range | 0 | 475 to 525 kHz | 486.6 to 509.4 kHz | met |
| dc_gain_iq, both channels and ranges | 0 | -1 to +1 dB | -0.198 to -0.061 dB | met |
| atten_3fc_iq, at three times the cutoff | 0 | at least 26 dB | 28.40 to 28.70 dB | met |
| iq_gain_match, I against Q from DC to fc, 3 sigma about the mean | 0 | within ±0.3 dB | -0.223 to +0.333 dB | missed, pending |
| iq_phase_match, I against Q from DC to fc, 3 sigma about the mean | 0 | within ±3 degrees | -1.37 to +1.82 degrees | met |
| noise_mode0, 10 kHz to 1 MHz, worse channel | 0 | at most 200 uVrms | 138.2 to 150.2 uVrms | met |
| idd_mode0, clock running | 0 | at most 2.8 mA | 1.064 to 1.157 mA | met |
| centre_high, midpoint of the -3 dB edges | 1 | 1900 to 2100 kHz | 1954.6 to 2036.0 kHz | met |
| centre_low | 1 | 950 to 1050 kHz | 974.4 to 1014.7 kHz | met |
| bandwidth_high, -3 dB bandwidth | 1 | 1900 to 2100 kHz | 1952.3 to 2033.5 kHz | met |
| bandwidth_low | 1 | 950 to 1050 kHz | 974.3 to 1016.8 kHz | met |
| image_rejection, against the larger of direct image and mirror, worse range | 1 | at least 30 dB | 35.85 to 36.24 dB | met |
| im3_mode1, two +f tones of 100 mVpp in band, worse range | 1 | at most -42.5 dBc | -35.3 to -33.2 dBc | missed, pending |
| noise_mode1, 1 to 3 MHz, at OUT_I under the +f drive | 1 | at most 283 uVrms | 147.7 to 159.2 uVrms | met |
| idd_mode1, clock running, tones in band | 1 | at most 2.8 mA | 1.901 to 2.068 mA | met |
| function_iq, whole circuit from power-up: in-band tones against the image tone, each against its own level | 1 | at least 30 dB | 35.68 to 36.12 dB | met |
| function_iq_gain, whole circuit: gain of the weaker in-band tone | 1 | -1 to +1 dB | -0.176 to -0.038 dB | met |
| cmfb_pm_iq_n1, cmfb_pm_iq_nl, cmfb_pm_iq_n3, worse channel and mode | 0, 1 | at least 45 degrees | 76.1 to 81.8 degrees | met |
| startup_iq, 5 us after the ramp, power-up in either mode | 0, 1 | 0 to 50 mV | 2.20 to 3.36 mV | met |
| mode_change_iq, 5 us after MODE rises and 2.5 us after it falls | 0, 1 | 0 to 50 mV | 11.4 to 15.9 mV | met |

The searches ended at codes 9 to 12. The mirror alone, which only a mismatch between the channels makes, lies 47.3 to 57.1 dB below the wanted response at +f_IF (figure mirror_rejection_db, reported only).
The configuration took 289 s of that CI run, with sample runs of 267 to 287 s on eight cores, of which the search transient took 101 to 121 s, within the budget of 5.4 minutes for one I/Q search.

The configuration ends SIGNOFF OPEN, because two rows are missed and stand in signoff/pending with their best figures: the I/Q gain match (0.333 dB at 3 sigma against 0.3 dB) and the in-band IM3 of mode 1 (-33.2 dBc against -42.5 dBc).
Also pending, because they are not built: the variant's slow and fast corners and mismatch there, its drawn core, the cross cells in the Verilog-A model, the phase-lead null in the cell, and HD3 of each channel in mode 0.
The noise figures are estimates from .noise at the held code. Referred to OUT_I under the +f drive, uncorrelated noise of the two channels reads at the density it has in mode 0 (design review, IQ3, by arithmetic), and noise_mode1 is also under the mode-0 limit of 200 uVrms.
After MODE falls, the outputs carry an offset transient of a few mV while the cross cells' cascode gates discharge (datasheet, section I/Q variant).
The IM3 figure is read with a 20 ns step limit and is about 0.6 dB worse than what 10 ns and less give (run log, section I/Q variant at typical).

## Pins

| Pin | Kind | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | from the mixer, common mode VREF ± 10 mV |
| OUTP, OUTN | analog out | common mode VREF, load up to 0.5 pF a side |
| VREF | analog in | 0.90 V, from a source of at most 1 kOhm with at most 1 nF, rising with VDD |
| IREF | analog in | 10 uA sourced into the pin, rising with VDD |
| CLK | digital in | 2.000 MHz, duty 45 to 55% |
| CAL | digital in | high resets the trim logic to code 10000; its falling edge starts a search |
| RANGE | digital in | 0 selects 1.00 MHz, 1 selects 500 kHz |
| TRIM[4:0] | digital out | trim code |

A search takes 37 CLK periods (18.5 us) from the falling edge of CAL, and TRIM then holds until CAL is raised again.
CAL must be high from power-up until 5 us after VDD, VREF and IREF have settled, and only then fall. The logic needs no minimum CAL width, so a glitch on CAL restarts the trim.
With CAL low at power-up the registers wake in an arbitrary state and the filter is not trimmed.
A CAL pulse during a search restarts it from code 10000.
A clock that stops during a search spoils that search, and a new CAL pulse is needed once the clock runs again.
RANGE can change at any time and leaves the code alone, because one trim serves both ranges.
An input common mode outside VREF ± 10 mV moves the DC gain (about 0.3 dB at ± 10 mV).

## Commands

`make tt` builds the logic library and runs the whole circuit at the typical corner: power-up, trim through the co-simulated logic, then 100 kHz and 1 MHz tones (bench `system`).

`make layout` draws the core into build/layout/croleap_core.gds.

`make bench-times CONFIG=croleap` lists the ngspice wall time of every command-bench run of the last `signoff run signoff/croleap.toml`, from the `*_seconds` figures each run prints. `make test` prints it after each configuration.

`make test` builds everything from source, runs the Python tests and then `signoff run` on every configuration in signoff/. This is the test command that CI runs (.ci/run).

`make logic-bench` runs the closed-loop logic bench in Verilator and the reset test in Icarus outside signoff.

`make flow` takes the trim logic through the stock sky130_fd_sc_hd OpenROAD flow into build/flow, and `make trim-logic-plot` draws its routed layout.

`make model-records` takes the Verilog-A model's parameters from bench `model` at each corner and writes the records that are too long for CI into build/review/model: cutoff against code, group delay and the drift after a trim.

`make gm-code-plot`, `make trim-search-plot`, `make layout-plot` and `make model-plots` remake the datasheet's pictures.

`signoff sim signoff/review/crossings.toml corner_term --corner C` gives the cutoff at the replica's continuous trip on the extracted core at a locked corner or a crossing, with the replica's and the filter's effective capacitances, and `signoff sim signoff/review/crossings.toml trim --corner C --samples 8 --at temp=T` runs the trim at a crossing on the fixed-seed samples.

`python3 cells/cap_arrays.py` writes the capacitor arrays (cells/cap_bank_n1.spice, cap_bank_nl.spice, cap_bank_n3.spice, crep_array.spice and the I/Q variant's cap_bank_iq_n1.spice, cap_bank_iq_nl.spice and cap_bank_iq_n3.spice) from their unit counts.

`signoff sim signoff/croleap_iq.toml iq --corner tt` runs the I/Q variant's bench on its eight samples, and `signoff sim signoff/croleap_iq.toml iq_held --corner tt --at code=N` takes its responses in both modes and ranges at a held code, as used to centre its node arrays.

## Tools

The project needs these tools on the PATH: ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, OpenVAF, Magic, Netgen, KLayout, make and a C++ compiler, Python 3 with numpy, scipy, pytest, matplotlib and the klayout module, and `signoff`.
`signoff` is the project's sign-off command (`signoff help`).
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.
The SKY130 PDK is taken from $PDK_ROOT.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, hand-written, except the capacitor arrays, which cells/cap_arrays.py writes |
| layout/ | the klayout.db script that draws the core, and the deck of its analog configuration |
| rtl/ | trim logic (croleap_trim.sv), its d_cosim wrapper and the make rules |
| flow/ | configuration, constraints and scripts of the stock OpenROAD flow for the trim logic |
| model/ | the Verilog-A model (croleap.va) and its make rules |
| benches/ | ngspice decks and command benches; benches/logic/ holds the logic bench and the reset test |
| croleap_meas/ | the measurements the benches use (lock-in, cutoff, ladder fit, HD3, noise, phase margin), with tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, the run log and the pictures with their generators |
| tests/ | pytest tests; tests/cases/ holds inputs the project writes, tests/faults/ the planted faults |
