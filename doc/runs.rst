Run log
=======

These runs are made outside CI, one bench at one corner, by `make review-runs` and `make gm-code-plot` (logs in build/review/).
Every figure comes from the transistor-level schematic with junction areas and estimated wire loads; nothing here is extracted or from the model.
The rows that CI judges are in the report of `signoff run signoff/croleap.toml`, not here.

Replica trip point (DR1, SR2)
-----------------------------

`signoff sim signoff/croleap.toml replica_trip --corner tt`

- The replica alone, with the comparator's gates as its load, trips at vtune = 1.1819 V.
- The unit cell's .dc Gm at that vtune is 39.96 uS, so the trip implies an effective integrating capacitance of 4.99 pF (taps: vin 49.33 mV, V_th 394.86 mV).
- The filter response at the DAC codes either side of that vtune (codes 12 and 13 at tt) gives 1004 and 1024 kHz before the C_rep change, so the continuous trip sat near 1021 kHz.
  The comparator's systematic offset (+4.1 mV, bench `strongarm`) moves the trip in the loop about one code higher.
- C_rep was then set (33.7 um halves) so that the tt mismatch samples of the trim centre near 1.00 MHz plus half a step. The largest step of the DAC is 5.8% (bench `gm_code`).
- With that C_rep the trim at tt (nominal) gives code 13 and 1009.9 kHz, and the 16 fixed-seed samples at -20 C and 85 C give 972.6 to 1031.8 kHz (CI report).

The same bench at the other corners was run once with an earlier comparator and is not repeated here.
It showed that the effective capacitance moves more than the MIM over corners (+28% at slow and -18% at fast against +12% and -11.5%), which the corner closure must explain.

Unit cell (DR1, DR8)
--------------------

`signoff sim signoff/croleap.toml gm_cell_dc --corner tt` and `gm_cell_ac` at tt, slow and fast.

| Figure | tt | slow | fast |
|---|---|---|---|
| Gm at I_DAC = 10 uA (uS) | 39.97 | 45.10 | 34.76 |
| 2/gm1 share | 0.131 | | |
| Differential Ro (MOhm) | 23.5 | | |
| Gm·Ro | 939 | | |
| Phase at 1 MHz (degrees) | -0.024 | +0.002 | -0.128 |
| Supply current a cell (uA) | 58.6 | | |

The excess phase at 1 MHz is far below the 0.45 degrees that DR8 feared, because the degeneration device is small (4.4/4).

Gm against code (DR2)
---------------------

`make gm-code-plot` (bench `gm_code` at tt, at slow with 85 C, and at fast with -20 C); curves in doc/gm_code.png.

| Corner | Gm at code 0 (uS) | Gm at code 31 (uS) | Code nearest 40 uS | Largest step |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 26.7 | 55.3 | 11 | 5.7% |
| ss, 1.62 V, 85 C, cap high | 23.1 | 47.1 | 19 | 5.6% |
| ff, 1.98 V, -20 C, cap low | 30.8 | 64.2 | 6 | 5.8% |

At ss, 85 C the target Gm with the MIM 11.5% high is about 44.6 uS, so code 31 leaves about 5% of range, and the trim at slow, 85 C ends at code 31 (code_at_rail = 1 in the CI report, fc_high 1015.6 kHz).
The DAC range is an open item of the corner closure.

Input common mode (DR3)
-----------------------

`trim_cm_high_reported` and `trim_cm_low_reported` at tt (reported, not judged).

| Input common mode | Code | DC gain |
|---|---|---|
| VREF + 10 mV (row dc_gain_cm_high, CI) | 13 | -0.449 dB |
| VREF - 10 mV (row dc_gain_cm_low, CI) | 13 | +0.369 dB |
| VREF + 100 mV | 13 | -5.81 dB |
| VREF - 100 mV | 13 | +3.14 dB |

The ± 100 mV runs confirm the review's case; the window of ± 10 mV is what the pin table allows.

Clock duty (DR4)
----------------

Rows fc_duty45 and fc_duty55 run in CI on fixed-seed samples 1 and 2 at tt.
The 50% reference is the trim bench on the same two seeds at tt, run with the same header outside signoff.

| Sample | 45% duty | 50% duty | 55% duty |
|---|---|---|---|
| 1 | code 14, 1010.8 kHz | code 14, 1010.8 kHz | code 14, 1010.8 kHz |
| 2 | code 14, 991.4 kHz | code 14, 991.4 kHz | code 14, 991.4 kHz |

The duty cycle moved no code on these two samples.

Start-up (DR5)
--------------

Row startup runs in CI: the largest common-mode error of any filter or replica node 5 us after the supply ramp is 0.47 to 0.55 mV over the three corners.

Bank switches (DR6)
-------------------

`signoff sim signoff/croleap.toml cap_bank --corner tt` (also slow and fast), the N1 bank alone.

| Corner | Switch resistance, differential | Phase error at 500 kHz, low range |
|---|---|---|
| tt | 88 Ohm | 0.061 degrees |
| slow | 182 Ohm | 0.138 degrees |
| fast | 50 Ohm | 0.032 degrees |

The ratio of the bank alone (2.43) is not the filter's, because the cells' feedforward capacitors (1.6 pF on N1) are not in this bench.
In the filter, fc_high / fc_low from the trim bench is 1.998 at tt, 1.995 at slow and 1.998 at fast (CI report).

Blocks at tt
------------

| Bench | Figures |
|---|---|
| bias | taps within 1.8 mV of ± 25 and ± 100 mV (the ratio, which the trim uses, is exact without mismatch), VREF shifted 0.10 mV by the string, vs_rep 0.3575 V, 55.4 uA |
| trim_dac | vtune 1.1046 V at code 0 and 1.2585 V at code 31, smallest step 3.71 mV, 20.2 uA at code 31, settles in 103 ns |
| strongarm | offset +4.13 mV (systematic), delay 11 ns, 9.1 uA, 136 fF differential input, kickback 0.04 mV |
