# Croleap

Croleap is a third-order Gm-C Butterworth low-pass filter for one I or Q channel of a zero-IF receiver on SKY130.
It passes 1.00 MHz (high range) or 500 kHz (low range), and a start-up trim holds each cutoff within ±5% over corners and mismatch.
The filter is a leapfrog simulation of a doubly terminated ladder (shunt C, series L, shunt C) built from seven identical Gm cells, with the input cell doubled to remove the 6 dB termination loss.
One tuning voltage sets the degeneration of every cell, so all poles move together.
The trim compares a replica integrator against the bench clock: a replica cell charges a replica capacitor for two clock periods, a StrongARM comparator with a threshold pair checks the ramp, and a 5-bit SAR in SystemVerilog steps a current DAC that sets the tuning voltage.

```
           gin (2 Gm)        gl2                gl4
 INP/INN ----->[+]--> N1 -------->[+]--> NL -------->[+]--> N3 ----> OUTP/OUTN
                ^  |  C1     ^          | CL  ^          |  C3  |
           gt1 [-]-+         |  gl1 [-]-+     | gl3 [-]--+      |
                             +------------ N1 |       +----[-] gt3
                                              +------------ N3

 IREF, VREF --> bias --> vbn, vbp, vs_rep, taps (+-25 mV, +-100 mV)
 taps --> replica Gm + C_rep --> StrongARM --> croleap_trim (SAR) --> TRIM[4:0] --> trim_dac --> vtune (every cell)
 RANGE --> cap banks (low range adds an equal bank to every node)
```

## Results

Every figure below is from the transistor-level schematic (junction areas and estimated wire loads) at the typical corner, from `signoff run signoff/croleap.toml` of this landing (report in build/signoff/croleap/report.json).
Nothing is drawn or extracted yet, and the Verilog-A model is not built, so no figure comes from a layout or the model.

RESULTS_TABLE

The rows that are not met, and every part of the specification not built yet, are listed in signoff/pending, which CI prints.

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

`make test` builds everything from source, runs the Python tests and then `signoff run` on every configuration in signoff/. This is the test command that CI runs (.ci/run).

## Tools

The project needs these tools on the PATH: ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus Verilog, Yosys, make and a C++ compiler, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`.
`signoff` is the project's sign-off command (`signoff help`).
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.
The SKY130 PDK is taken from $PDK_ROOT.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, hand-written |
| rtl/ | trim logic (croleap_trim.sv), its d_cosim wrapper and the make rules |
| benches/ | ngspice decks and command benches |
| croleap_meas/ | the measurements the benches use (lock-in, cutoff, HD3, noise, phase margin), with tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and the run log |
| tests/ | pytest tests; tests/cases/ holds inputs the project writes |
