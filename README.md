# Croleap

Croleap is a third-order Gm-C Butterworth low-pass filter for one I or Q channel of a zero-IF receiver on SKY130.
It passes 1.00 MHz (high range) or 500 kHz (low range), and a start-up trim holds each cutoff within ±5% over corners and mismatch.
The filter is a leapfrog simulation of a doubly terminated ladder (shunt C, series L, shunt C) built from seven identical Gm cells, with the input cell doubled to remove the 6 dB termination loss.
One tuning voltage sets the degeneration of every cell, so all poles move together.
Each filter node has one common-mode amplifier that drives the loads of every cell on it.
The trim compares a replica integrator against the bench clock: a replica cell charges a replica capacitor for two clock periods, a StrongARM comparator whose preamplifier compares each plate with its own threshold tap checks the ramp, and a 5-bit SAR in SystemVerilog steps a segmented current DAC that sets the tuning voltage.
The node capacitors and the replica capacitor are arrays of one 5 um MIM unit.
The core (the Gm cells with their common-mode amplifiers, the replica with its capacitor and switches, and the three capacitor banks) is drawn by one klayout.db script, layout/croleap_core.py.

```
            +-----+           +-----+           +-----+
 INP/INN -->| gin |--+-> N1 ->| gl2 |--+-> NL ->| gl4 |--+-> N3 --> OUTP/OUTN
            +-----+  |  (C1)  +-----+  |  (CL)  +-----+  |  (C3)
                     |                 |                 |
      gt1: N1 -> N1 (-)  gl1: NL -> N1 (-)  gl3: N3 -> NL (-)  gt3: N3 -> N3 (-)

 IREF, VREF -> bias -> vbn, vbp, vs_rep, taps at +-25 mV and +-100 mV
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

The figures below come from `signoff run signoff/croleap.toml` of this landing, on the transistor-level schematic with junction areas and estimated wire loads, at the corners tt (1.80 V, 27 C), slow (ss, 1.62 V, -20 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low), with the cutoff rows also at -20 C and 85 C at each corner.
Nothing is drawn or extracted yet and the Verilog-A model is not built, so no figure comes from a layout or the model.
The range gives the least and greatest value over the runs of the row.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| fc_high, -3 dB cutoff, high range | 950 to 1050 kHz | 972.6 to 1031.8 kHz | tt, -20 C, sample 6 | met (schematic) |
| fc_low, -3 dB cutoff, low range | 475 to 525 kHz | 462.8 to 507.5 kHz | fast, -20 C | missed (schematic), pending |
| dc_gain, DC differential gain | -1 to +1 dB | -0.049 to -0.017 dB | slow | met (schematic) |
| atten_3fc, attenuation at 3 fc | at least 26 dB | 28.84 to 28.98 dB | slow | met (schematic) |
| hd3, 200 mVpp at 100 kHz, worse range | at most -40 dBc | -46.5 to -44.7 dBc | fast | met (schematic) |
| hd3_stretch | at most -46 dBc | -44.7 dBc | fast | missed (stretch, gates nothing) |
| noise, input-referred, 10 kHz to 1 MHz | at most 200 uVrms | 139.8 to 167.5 uVrms | fast | met (schematic, estimate from .noise) |
| noise_stretch | at most 140 uVrms | 167.5 uVrms | fast | missed (stretch, gates nothing) |
| idd, supply current at tt | at most 1.4 mA | 0.597 mA | tt | met (schematic, from a transient) |
| function_tt, gain at 1 MHz against 100 kHz | -3.73 to -2.42 dB | -2.622 dB | tt | met (schematic) |
| function, the same at every corner | -3.73 to -2.42 dB | -3.348 to -2.622 dB | tt | met (schematic) |
| cmfb_pm, common-mode loop on N1 | at least 45 degrees | 63.2 to 69.2 degrees | fast | met (schematic) |
| startup, common-mode error 5 us after the ramp | 0 to 50 mV | 0.47 to 0.55 mV | | met (schematic) |
| dc_gain_cm_high / dc_gain_cm_low, input at VREF ± 10 mV | -1 to +1 dB | -0.449 / +0.369 dB | tt | met (schematic) |
| fc_duty45 / fc_duty55, trim at 45% and 55% duty | 950 to 1050 kHz | 991.4 to 1010.8 kHz | tt, 2 samples | met (schematic) |
| model_fc, logic_bench, logic_reset, flow rows | | not built | | pending |

The noise figure is an estimate from .noise at the held code, because ngspice has no periodic noise analysis.
Runs made outside CI, with their commands, are in doc/runs.rst, and the review findings with the run that covers each are in doc/design_review.rst.

The rows that are not met, and every part of the specification not built yet, are listed in signoff/pending, which CI prints.
On a clean clone, `make test` took 365 s of wall time on 8 cores in the CI run of this landing, of which `signoff run` took about 354 s.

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

A search takes 27 CLK periods (13.5 us) from the falling edge of CAL, and TRIM then holds until CAL is raised again.
CAL must be high from power-up until 5 us after VDD, VREF and IREF have settled, for at least three CLK periods, and only then fall.
With CAL low at power-up the registers wake in an arbitrary state and the filter is not trimmed.
A CAL pulse during a search restarts it from code 10000.
A clock that stops during a search spoils that search, and a new CAL pulse is needed once the clock runs again.
RANGE can change at any time and leaves the code alone, because one trim serves both ranges.
An input common mode outside VREF ± 10 mV moves the DC gain (about 0.3 dB at ± 10 mV).

## Commands

`make tt` builds the logic library and runs the whole circuit at the typical corner: power-up, trim through the co-simulated logic, then 100 kHz and 1 MHz tones (bench `system`).

`make layout` draws the core into build/layout/croleap_core.gds.

`make test` builds everything from source, runs the Python tests and then `signoff run` on every configuration in signoff/. This is the test command that CI runs (.ci/run).

`python3 cells/cap_arrays.py` writes the capacitor arrays (cells/cap_bank_n1.spice, cap_bank_nl.spice, cap_bank_n3.spice and crep_array.spice) from their unit counts.

## Tools

The project needs these tools on the PATH: ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout, make and a C++ compiler, Python 3 with numpy, scipy, pytest, matplotlib and the klayout module, and `signoff`.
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
| benches/ | ngspice decks and command benches |
| croleap_meas/ | the measurements the benches use (lock-in, cutoff, ladder fit, HD3, noise, phase margin), with tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and the run log |
| tests/ | pytest tests; tests/cases/ holds inputs the project writes, tests/faults/ the planted faults |
