Run log
=======

These runs were made outside CI, one bench at a time with `signoff sim signoff/croleap.toml BENCH --corner C`, while the corners were closed.
Each says whether it ran on the schematic or on the extracted core (the ``core_extracted`` figure of the command benches).
The rows that CI judges are in the report of `signoff run signoff/croleap.toml`, not here, and the README takes its figures from that report.
Figures marked as an earlier state were taken before a later change in the same landing and are kept for the history of the closure.

Trim at the corners, extracted core
-----------------------------------

`signoff sim signoff/croleap.toml trim --corner C --samples 0 --at temp=-20,85`, nominal devices, with C_rep at 43 units a half and the DAC unit at L = 15 um (an earlier state; the landed unit is L = 16 um).

| Corner | Temperature | Code | fc_high (kHz) | fc_low (kHz) | Untrimmed fc_high at code 16 (kHz) |
|---|---|---|---|---|---|
| tt | -20 C | 6 | 997.8 | 502.5 | 1252.3 |
| tt | 85 C | 18 | 1003.9 | 504.5 | 953.3 |
| slow | -20 C | 14 | 1036.9 | 519.7 | 1078.0 |
| slow | 85 C | 27 | 1042.4 | 521.3 | 823.6 |
| fast | -20 C | 0 (rail) | 988.7 | 500.7 | 1453.6 |
| fast | 85 C | 11 | 991.5 | 500.9 | 1100.5 |

The same runs with the unit at L = 18 um put fast, -20 C at code 3 (983.5 kHz) and slow, 85 C at code 31 (1044.1 kHz, at the rail), so the landed unit sits between the two.
The fitted node ratios CL/C1 and C3/C1 were 1.93 to 1.99 and 1.003 to 1.011 in every run.

One extracted trim run at tt took 6 minutes of wall time with seven runs sharing the machine, against about 75 s for the same run on the schematic.

Supply term (LR2)
-----------------

Trim at tt on the schematic, first landing's comparator and the new common-mode loops (an earlier state): 1019.2 kHz at 1.62 V (code 15), 1031.2 kHz at 1.80 V (code 15), 998.8 kHz at 1.98 V (code 13), while the untrimmed cutoff rose from 1038.7 to 1061.4 kHz.
Bench ``strongarm`` with the new comparator: the trip moves 0.035 mV at tt, 0.044 mV at slow and 0.22 mV at fast between 1.62 V and 1.98 V, and 0.24 mV for 20 mV of plate common mode.
The trim with the landed design, extracted core, nominal devices (`--at vdd=1.62,1.98`):

| Corner | Supply | Code | fc_high (kHz) | Untrimmed fc_high (kHz) |
|---|---|---|---|---|
| tt | 1.62 V | 14 | 1007.4 | 1047.4 |
| tt | 1.98 V | 11 | 973.3 | 1082.3 |
| slow, -20 C | 1.98 V | 11 | 976.5 | 1085.4 |

The comparator no longer moves with the supply, but the trim still does, by about -3.4% from 1.62 V to 1.98 V at tt, so the supply term has a cause outside the comparator.

Supply and corner terms, continuous
-----------------------------------

Bench ``gm_code`` at tt, schematic, `--at vdd=1.62,1.98`: the Gm at each code rises by 3.14 to 3.30% from 1.62 V to 1.98 V (48.65 to 50.18 uS at code 16).

Bench ``replica_trip`` used to hold the lone cell's outputs with a source from each output to VREF.
The cell's common-mode error current then flowed through VREF's 1 kOhm and moved the input common mode by tens of mV, and at a fixed vtune the Gm moves about 0.44% a mV of input common mode (ngspice operating points of the replica in its integrating phase, tt).
The Gm at the trip came out 11 to 14% high, and so did cap_eff in the earlier table below.
The outputs are now held together by one 0 V source, so the cell's own loop keeps their common mode.
The corrected bench, schematic, nominal devices, landed design:

| Corner | Supply | vtune at trip (V) | Gm at trip (uS) | cap_eff (pF) |
|---|---|---|---|---|
| tt | 1.62 V | 1.1826 | 41.66 | 5.222 |
| tt | 1.98 V | 1.1756 | 40.84 | 5.116 |
| slow | 1.62 V | 1.1585 | 48.28 | 6.063 |
| slow | 1.98 V | 1.1501 | 46.89 | 5.875 |
| fast | 1.62 V | 1.2165 | 36.23 | 4.536 |
| fast | 1.98 V | 1.2093 | 35.61 | 4.461 |

Between 1.62 V and 1.98 V the trip Gm falls by 2.0% at tt and 2.9% at slow.
The extracted trims at tt fell by 3.4% (1007.4 to 973.3 kHz at codes 14 and 11), so about a third of that came from where each run landed inside a step.
Against tt at 1.80 V (about 5.17 pF), cap_eff is 17.3% higher at slow and 13.7% lower at fast.
C_rep's own MIM array (an AC run of crep_array alone) is 4.509 pF at tt, 5.215 pF at slow (+15.6%) and 3.866 pF at fast (-14.3%), because the unit's perimeter term moves with the area term.
So the replica follows its MIM within +1.5% at slow and +0.7% at fast, and most of that is the transition jumps below.
The filter's node capacitances with their cells (bench ``model``, extracted core) move less: N1 is 7.522, 8.484 and 6.651 pF at tt, slow and fast (+12.8% and -11.6%).
About 15% of each node is wiring and device capacitance that does not follow the MIM corner.
In the extracted replica a similar share is wiring (about 0.40 pF), the comparator's inputs (0.26 pF, measured by removing it) and the CMFB sense gates (0.15 pF).
These shares do not explain the 4% between slow and tt either.

The same quantities on the schematic, with the trim's cutoff made continuous as fc16 x (Gm at the trip) / (Gm at code 16) from the trim bench's untrimmed cutoff, bench ``gm_code`` and the corrected bench ``replica_trip``:

| Corner | fc at code 16 (kHz) | Gm at code 16 (uS) | Gm at the trip (uS) | Continuous trim (kHz) | Trim bench (code, kHz) |
|---|---|---|---|---|---|
| tt | 1151.2 | 49.49 | 41.25 | 959.5 | 8, 951.5 |
| slow | 1118.7 | 55.11 | 48.28 | 980.1 | 10, 976.0 |
| fast | 1167.0 | 43.40 | 35.61 | 957.7 | 7, 947.6 |

On the schematic the continuous trim is 2.1% above tt at slow and 0.2% below at fast.
Half of slow's excess is the supply term, since slow runs at 1.62 V.
At tt and vtune = 1.18 V the plates' capacitance from an AC run in the integrating phase is 5.452 pF at 1.62 V and 5.444 pF at 1.98 V.
The capacitance that the ramp's steady slope implies falls from 5.440 to 5.371 pF, and the jumps at the start and the chop give 0.87% more swing at 1.98 V.
So the supply term comes from the replica's behaviour during the ramp, not from its capacitance.

The ramp at the comparison nearest the trip was split into a steady slope and the jumps at the start of integration and at the chop.
The figures are in percent of V_th, with the old bench's Gm, so only the differences between corners count.

| Corner | Start | Chop | Precharge short of -V_th/2 |
|---|---|---|---|
| tt | +5.85% | -2.11% | +0.22% |
| slow | +4.34% | -3.36% | +1.21% |
| fast | +6.47% | -1.69% | +0.18% |

The jumps at the transitions account for about 1.8% of the excess at slow and 1.0% at fast.
The steady slope accounts for the rest, about +3.5% at slow and -2.5% at fast against the MIM.
Experiments on a copy of the replica, each at tt, slow and fast with the old bench (none of them is in the design):

| Change | cap_eff tt / slow / fast (pF) | slow against tt |
|---|---|---|
| none | 5.828 / 7.008 / 4.917 | 1.203 |
| CMFB sense devices of the replica a quarter as wide | 5.689 / 6.835 / 4.786 | 1.201 |
| Gm taken at 50 mV instead of 2 mV | 5.891 / 7.059 / 4.981 | 1.198 |
| input chopper switches four times wider | 5.813 / 6.970 / 4.913 | 1.199 |
| 4 pF MIM on each input tap | 5.827 / 7.007 / 4.917 | 1.202 |
| cell outputs precharged with the plates, output short removed | 6.119 / 7.318 / 5.184 | 1.196 |

The last change removed the jump at the start at tt and fast, but not the difference between corners.

Continuous trip (bench ``replica_trip``, schematic, before its Gm was corrected)
--------------------------------------------------------------------------------

The replica and comparator load alone, vtune swept; cap_eff is the integrating capacitance that the trip implies from the cell's .dc Gm at that vtune.
C_rep at 45 units a half (an earlier state).

| Corner | Supply | vtune at trip (V) | Gm at trip (uS) | cap_eff (pF) | Against tt |
|---|---|---|---|---|---|
| tt | 1.80 V | 1.1908 | 48.72 | 6.104 | 1 |
| tt | 1.62 V | 1.1951 | 49.09 | 6.153 | 1.008 |
| slow, -20 C | 1.62 V | 1.1698 | 58.29 | 7.320 | 1.199 |
| slow, -20 C | 1.98 V | 1.1611 | 57.39 | 7.189 | 1.178 |
| fast, 85 C | 1.98 V | 1.2231 | 41.16 | 5.156 | 0.845 |

The MIM moves by +11.5% and -11% at these corners, so the replica carries a further +7.5% at slow and -5% at fast.
With minimum output chopper switches, slow gave 8.04 pF (1.27 against tt); the wider switches removed part of it.
The rest is open (signoff/pending, replica_corner_term).

Gm against code (bench ``gm_code``, schematic)
----------------------------------------------

The segmented DAC with its units at W = 1.5, L = 20 um on the chip's vbp and 1.33 times their current (an earlier state of the unit; the steps in percent do not depend on the unit current).

| Corner | Gm at code 0 (uS) | Gm at code 31 (uS) | Largest step | Smallest step |
|---|---|---|---|---|
| tt, -20 C | 36.97 | 76.58 | 3.20% | 1.79% |
| tt, 85 C | 28.03 | 57.44 | 3.12% | 1.77% |
| slow, -20 C | 36.63 | 75.66 | 3.19% | 1.77% |
| slow, 85 C | 27.88 | 56.72 | 3.11% | 1.68% |
| fast, -20 C | 37.25 | 77.24 | 3.20% | 1.79% |
| fast, 85 C | 28.09 | 57.59 | 3.13% | 1.78% |

Bench ``trim_dac`` with the local bias copy and L = 15 um units: settling from code 0 to 31 and back takes 112 ns at tt and 494 ns at slow, 85 C; vtune at code 31 is 1.391 V at slow, 85 C (229 mV below VDD).

Common-mode loops (bench ``cmfb``, schematic core with the real bias and DAC)
-----------------------------------------------------------------------------

Phase margin in degrees, replica amplifier at a quarter of the node amplifiers' tail current.

| Run | N1 | NL | N3 | Replica integrating | Replica shorted |
|---|---|---|---|---|---|
| tt | 78.2 | 66.2 | 65.9 | 55.5 | 56.2 |
| fast, -20 C | 75.9 | 62.0 | 61.6 | 49.5 | 50.5 |

The rows at every corner and both temperature ends are in the CI report.
Bench ``bias_loop``: the flipped follower has 67.1 degrees (code 0) and 70.8 degrees (code 31) at fast, -20 C, and 68.2 and 71.8 degrees at fast, 85 C.

Load sharing (LR10, bench ``load_share``, schematic)
----------------------------------------------------

At slow, -20 C on two fixed-seed samples every load on a node carried 24.0 to 25.6 uA, and the largest spread on a node was 3.3% (an earlier state, with the node amplifiers at 2 uA of tail).
On nominal devices every node's common mode sits 0.50 to 0.62 mV below VREF and the replica's 1.25 to 1.49 mV below it, at tt and slow and both temperature ends.

Bank switches (DR6, bench ``cap_bank``, schematic)
--------------------------------------------------

The N1 bank's switches measure 37 to 50 Ohm at fast, 84 to 98 Ohm at tt and 137 to 182 Ohm at slow over both temperature ends; row ``bank_switch`` holds them to 200 Ohm in CI.

Reference string (CR5, bench ``bias`` on 16 samples at tt)
---------------------------------------------------------

With a loop holding the midpoint on VREF, the input taps' common mode moved 1.06 mV (sigma); with the midpoint on the VREF pin it moves 0.42 mV.
The tap ratio is 4 on nominal devices, and 0.18% (sigma) over the samples.

Comparator offset (bench ``strongarm``, schematic)
-------------------------------------------------

The random offset is the trip over 16 fixed-seed samples at tt (`signoff sim signoff/review/comparator.toml strongarm --corner tt`, a configuration outside CI that puts a 16-sample row on the bench's offset_mv; the variants ran on copies of the project with only cells/strongarm.spice changed); kickback, delay and the preamplifier's settling come from nominal devices at slow and fast at both temperature ends and at 1.62 V at tt and fast.
Each variant changes only the comparator.
The preamplifier settling figure is the input-referred drift of the preamplifier's output over the last 48 ns before the clock edge, which shows the memory of the previous decision.

| Comparator | Offset, sigma (mV) | Offset, 3 sigma (mV) | Kickback (mV) | Settling at tt (uV) | Input capacitance at tt (fF) |
|---|---|---|---|---|---|
| lvt pairs, 0.69 um resistors, 0.1 V of degeneration (the previous landing) | 1.22 | 3.65 | 0.03 to 0.41 | 0.01 | 223 |
| standard-Vt pairs, the rest as before | 1.04 | 3.12 | 0.05 at tt | 0.07 | 239 |
| standard-Vt pairs, 1.41 um resistors, latch input pair of 16 by 4 um | 0.55 | 1.65 | 0.04 to 0.24 | 287 | 240 |
| the same with a latch input pair of 8 by 8 um | not run on samples | | 0.03 to 0.18 | 135 to 1048 over the corners | 245 |
| standard-Vt pairs, 1.41 um resistors, 0.05 V of degeneration (landed) | 0.64 | 1.92 | 0.011 to 0.061 | 9.5 | 270 |

The larger latch input pairs loaded the preamplifier's outputs, and the preamplifier no longer settled from the previous decision (0.6 to 1.0 mV at slow), so they were not taken (design failures, section Latch input pair enlarged).
The landed sizes keep the preamplifier's gate area, halve the resistor terms, and raise the preamplifier's gain from about 2.6 to 3.1 to 4.3, which shrinks the latch's share.
Over slow and fast at both temperature ends and at 1.62 V at tt and fast, every decision was right (flips = 1, hold_errors = 0), the delay was at most 38 ns (slow, -20 C) and the settling at most 79 uV (slow, 85 C).
The 3 sigma figure rests on 16 samples, so it is known to about 18%.

The halved degeneration bootstraps the gates less, and the input capacitance rose from 223 to 270 fF at tt.
Bench ``replica_trip`` (schematic) put the replica's effective capacitance 1.09% higher at tt, 1.04% at slow and 1.08% at fast, so the shift is the same at every corner.
C_rep went from halves of 43 and 42 units to two halves of 42 units (about -1.2%), which also gives both plates the same bottom-plate load.

The trim with the landed comparator and C_rep, extracted core, eight fixed-seed samples (`signoff sim signoff/croleap.toml trim --corner C --at temp=T`), before this landing's CI run:

| Corner | Temperature | Codes | fc_high (kHz) | fc_low (kHz) |
|---|---|---|---|---|
| slow | -20 C | 13 to 17 | 1007.5 to 1053.2 (two samples over 1050) | 505.1 to 527.9 |
| fast | 85 C | 10 to 14 | 953.4 to 1010.3 | 481.2 to 509.8 |

The device list changed, and the fixed seeds no longer give the previous landing's draws (sample 3 at fast, 85 C moved from 1005.4 to 953.4 kHz), so the samples cannot be compared one by one.

The 48 trim runs of this landing's CI run (extracted core), each sample's fc_high against the median of its corner and temperature end; runs that ended at code 0 are marked with an asterisk and left out of the mean:

| Corner | Median (kHz) | s1 | s2 | s3 | s4 | s5 | s6 | s7 | s8 |
|---|---|---|---|---|---|---|---|---|---|
| fast, -20 C | 982.9 | -1.0% | +2.0% | -3.8%* | -0.2%* | +0.2%* | +3.6% | -2.1%* | +0.8% |
| fast, 85 C | 986.4 | +1.1% | +1.0% | -3.3% | -3.2% | -0.4% | +2.4% | -2.6% | +0.4% |
| slow, -20 C | 1033.7 | 0.0% | 0.0% | -1.7% | -2.5% | -0.4% | +1.8% | +0.8% | +1.9% |
| slow, 85 C | 1016.8 | +0.8% | +0.7% | -0.8% | -0.7% | -0.5% | +2.1% | -0.7% | +0.5% |
| tt, -20 C | 990.0 | +0.4% | +0.7% | -1.4% | -2.3% | -2.0% | +2.3% | -0.2% | +0.2% |
| tt, 85 C | 978.8 | +0.9% | +1.1% | -1.3% | -1.3% | -1.0% | +4.6% | -0.9% | +2.6% |
| mean | | +0.36% | +0.92% | -1.72% | -2.00% | -0.87% | +2.79% | -0.73% | +1.05% |

Each run also carries up to one step of quantisation (1.8 to 3.2%), which does not follow the sample, so the means put a term of about 1.6% (sigma) on the sample itself: 4.8% at 3 sigma, nearly ten times the budget line of ±0.5% for the replica against the filter's Gm.

The untrimmed cutoff at code 16 from the same runs moves with the sample too, and by more: the sample means are -2.78% to +2.82% (1.9% sigma), nearly the same at every corner.
Against them the trimmed sample means fit a slope of -0.48 (correlation -0.57) with 1.4% (sigma) left over.
A trim that followed the filter exactly would leave no slope, so the trim may over-correct a term that the sample shares between the filter and the replica (such as the DAC's and the bias's own mismatch), but eight samples are too few to be sure. No run has tested this yet.
The schematic shows the same pattern: `signoff sim signoff/croleap.toml trim --corner tt --schematic --at temp=-20` with the previous landing's comparator gave untrimmed deviations of -2.6% to +4.1% and trimmed ones of -4.5% to +3.9% on the eight samples, with a correlation of -0.47 between them, so the schematic can carry the search for this term.

Replica offset and the chop (schematic, experiment)
---------------------------------------------------

The per-sample term of the trim was traced on the schematic at tt with a deck made for the experiment and kept outside the project.
It held the bias, the core (filter and replica) and the comparator, ran the replica's ramps against vtune as bench ``replica_trip`` does and took the filter's cutoff by AC at three vtune values around the trip, so each sample gave the cutoff at its continuous trip with no SAR step.
Mismatch was switched on in one block or one group of devices at a time, through copies of the kit's devices and of the leaf blocks with the mismatch terms removed.
The nominal cutoff at the trip was 956.7 kHz with the two-period sequence.

| Mismatch only in | Samples | Cutoff at the trip, sigma |
|---|---|---|
| every block | 24 | 2.16% (vtune at the trip 5.77 mV sigma) |
| the replica | 16 | 1.78% |
| the filter | 16 | 0.67% |
| the bias | 16 | 0.26% |
| the comparator | 16 | none in the continuous trip (about 0.16% from its offset, section Comparator offset) |
| the replica's gm_pair | 16 | 1.77% |
| the replica's CMFB amplifier, C_rep or switches | 16 | under 0.1% each |
| the gm_pair's loads | 16 | 1.18% |
| the gm_pair's tails | 16 | 0.81% |
| the gm_pair's input pair | 16 | 0.45% |
| the gm_pair's device xm5 | 16 | 0.37% |
| the gm_pair's cascodes, cascode bias and capacitors | 16 | under 0.1% |

The replica's output offset current is about 0.3 uA (sigma) against a signal current Gm·vin of about 2 uA.
A current of 0.3 uA injected between the replica outputs of a mismatch-free deck moved the cutoff at the trip by -2.3%, although one chop cancels the offset's own charge.
The offset moves the plates away from zero at the chop by about I_os·T/C_rep, and the chop then shares that voltage with the capacitance on the replica side of the output switches (CMFB sense gates, drains and the switches themselves).

With four periods a-b-b-a and half the input signal (the taps split in halves of 10.35 um, an earlier state), in the same deck:

| Case | Two periods | a-b-b-a |
|---|---|---|
| cutoff at the trip, no mismatch | 956.7 kHz | 954.6 kHz |
| 0.3 uA injected, each way | ±2.3% | ∓0.7% |
| mismatch in the replica only | 1.78% sigma (16) | 0.82% sigma (16) |
| mismatch in every block | 2.16% sigma (24) | 0.90% sigma (24) |

The split halves put the threshold-to-input ratio at 7.675 (7.673 to 7.677 over the corners) with 0.31% sigma (bench ``bias``, 16 samples, tt), against 0.18% for the full units.
The landed string takes each half from two full units in parallel, which gives exactly 8 with 0.18% sigma.
With that ratio the Gm at the trip rose 3.8% above the two-period sequence (bench ``replica_trip``, schematic, tt, 42.83 against about 41.25 uS), and C_rep at two halves of 40 units brought it back to 41.18 uS.

The trim on the extracted core with the first cut (split halves, C_rep at 42 units a half), eight fixed-seed samples, `signoff sim signoff/croleap.toml trim --corner slow --samples 8 --at temp=-20`:

| Corner | Codes | fc_high (kHz) | fc_low (kHz) |
|---|---|---|---|
| slow, -20 C | 13 to 16 | 997.0 to 1037.7 | 499.7 to 520.2 |

The same corner gave 1007.5 to 1053.2 kHz with the two-period sequence (section Comparator offset). The bias gained devices, so the fixed seeds draw differently and only the spreads compare.

The landed design (exact ratio of 8, C_rep at two halves of 40 units) in the CI run of this landing, 48 trim runs on the extracted core, bench ``trim`` of `signoff run signoff/croleap.toml`:

| Corner | Codes | fc_high median (kHz) | fc_high (kHz) | fc_low (kHz) |
|---|---|---|---|---|
| tt, -20 C | 6 to 9 | 1005.7 | 988.2 to 1019.8 | 497.8 to 513.5 |
| tt, 85 C | 17 to 20 | 998.8 | 982.0 to 1006.1 | 493.7 to 505.5 |
| slow, -20 C | 13 to 16 | 1027.8 | 1017.3 to 1043.3 | 509.8 to 523.0 |
| slow, 85 C | 25 to 28 | 1015.0 | 1002.6 to 1020.9 | 501.6 to 510.7 |
| fast, -20 C | 0 to 2 | 994.1 | 986.2 to 1007.7 | 499.2 to 509.7 |
| fast, 85 C | 11 to 14 | 1003.8 | 985.4 to 1015.1 | 497.7 to 512.4 |

All 48 runs lie inside both windows: fc_high from 982.0 to 1043.3 kHz and fc_low from 493.7 to 523.0 kHz.
Two searches at fast, -20 C (samples 4 and 5) end at code 0 with code_at_rail = 1, at 1007.7 and 1000.0 kHz.
The per-sample term, computed as in section Comparator offset (each sample's deviation from its corner's median, averaged over the runs that did not end at code 0), now runs from -0.65% to +0.76%, about 0.55% sigma over the eight samples against 1.6% before, and the trimmed sample means no longer follow the untrimmed ones (slope 0.01, correlation 0.04).
The corner term is still there: slow, -20 C sits about 2.5% above tt.

The supply term with the four-period integration, bench ``replica_trip`` on the schematic, `signoff sim signoff/croleap.toml replica_trip --corner C --at vdd=1.62,1.98`:

| Corner | Gm at the trip, 1.62 V (uS) | 1.98 V (uS) | Change |
|---|---|---|---|
| tt | 41.657 | 40.914 | -1.8% |
| slow | 48.009 | 46.680 | -2.8% |
| fast | 36.669 | 35.880 | -2.2% |

The run at slow, 1.62 V printed repeat_error_mv = 2.15, against 0.12 mV or less at the other five points; it was not looked into.

Crossings, extracted core
-------------------------

`signoff sim signoff/review/crossings.toml trim --corner C --samples 0`, nominal devices only, with the landed design.

| Crossing | Code | fc_high (kHz) | fc_low (kHz) | dc_gain (dB) |
|---|---|---|---|---|
| ss, 1.62 V, -20 C, res and cap low | 4 | 1028.2 | 521.1 | -0.081 |
| ff, 1.62 V, 85 C, res and cap low | 15 | 1012.7 | 511.1 | -0.206 |
| ff, 1.98 V, -20 C, res and cap high | 10 | 957.1 | 480.3 | -0.038 |

Every crossing is inside the window on nominal devices, but ff, 1.98 V, -20 C with res and cap high sits 0.7% above its lower edge, so its samples may miss.

Trim search time
----------------

The search deck of bench ``trim`` at tt on the extracted core, run three ways side by side with ngspice on one thread each, while other runs shared the machine (wall time): 422 s as in CI, 384 s with a 20 ns largest step instead of 5 ns, and 264 s with reltol = 1e-3 instead of the configuration's 1e-4.
All three found code 12 with the same vtune to five digits.
The looser reltol was not taken, because the search decides on overdrives of a few mV (one decision at 1.8 mV in the trim record at tt), and one run at one corner does not show that it keeps them.

Trim run time, extracted core
-----------------------------

The search deck of bench ``trim`` at tt on nominal devices, taken from the run folder of `signoff sim signoff/croleap.toml trim --corner tt --samples 0` and run again by ngspice with `rusage all` after the transient, one thread each.
Each row adds one change to the row above it.
Runs that shared the machine are noted, so the load time per iteration compares the rows better than the wall time.

.. list-table::
   :header-rows: 1

   * - Search deck
     - MOSFETs in the core / DAC
     - Equations
     - Accepted / rejected points
     - Iterations
     - Load / factor / solve (s)
     - Load per iteration (ms)
     - Transient (s)
     - Code
   * - previous landing, Sparse 1.3 (three runs sharing)
     - 1,066 / 457
     - 8,743
     - 11,679 / 2,642
     - 44,368
     - 258.7 / 77.0 / 30.6
     - 5.83
     - 399.4
     - 13
   * - KLU (three runs sharing)
     - 1,066 / 457
     - 8,743
     - 11,694 / 2,693
     - 44,617
     - 209.5 / 29.2 / 7.5
     - 4.69
     - 285.2
     - 13
   * - DAC branches as one instance each (four runs sharing)
     - 1,066 / 167
     - 7,293
     - 11,706 / 2,691
     - 44,725
     - 163.8 / 25.2 / 6.4
     - 3.66
     - 225.8
     - 13
   * - 10 um fingers in the cells' NMOS and the banks' PMOS (alone)
     - 730 / 167
     - 5,613
     - 11,685 / 2,686
     - 44,600
     - 110.6 / 17.4 / 4.5
     - 2.48
     - 153.9
     - 13
   * - trtol 7 and a 20 ns step limit (four runs sharing)
     - 730 / 167
     - 5,613
     - 5,056 / 1,319
     - 25,231
     - 63.7 / 10.3 / 2.7
     - 2.52
     - 86.5
     - 13

The AC runs of a trim run (the trimmed and the untrimmed deck, each an operating point and two sweeps of 121 points) took 17.9 and 20.6 s on the previous landing's core at tt with eight runs sharing, and 7.6 s each on this landing's core alone.
Of one such deck's 11.9 s alone, 3.9 s go into reading the netlist and 4 s into the first operating point. KLU did not shorten it (12.3 s, the same response to 4 uV), so the AC decks keep Sparse 1.3.

Three quarters of the time went into loading the devices, and most of that into the MOSFETs, each of which brings three internal body nodes with the kit's body-resistor model.
The drawn core held each device as 5 um fingers (each input device of 80 um as 16), and the DAC held its 346 current units as separate instances.

Each change and what it moved:

- KLU factors and solves about three times faster than Sparse 1.3. The codes and vtune were the same to five digits. It is set only in transients, because it breaks .noise.
- Each DAC branch of N units is now one kit instance with m = N and mult = N. On nominal devices every current is the same as with N instances, and the code and vtune were the same to five digits. Under mismatch the copies share one draw whose spread mult scales to that of the mean of N units, so the fixed-seed samples draw differently from the previous landing.
- The cells' NMOS (input pairs, cascodes and tails) and the banks' PMOS switches are drawn as fingers of up to 10 um (layout/croleap_core.py), which cut the core from 1,066 to 730 MOSFETs. The interdigitated halves of the input pair keep their order. The core's area went from 161,392 to 167,264 um2, under its goal of 170,000 um2 (`signoff run signoff/croleap_core.toml`: DRC, LVS, extraction, its row and its fault passed). The drawn devices now bin differently, which is taken up in the table below.
- ngspice lowers trtol from 7 to 1 wherever an XSPICE device stands, and the logic's bridges are such devices. The search now keeps trtol = 7 and a 20 ns step limit instead of 5 ns. Against trtol = 1 and 5 ns on the same netlist, each of the five decisions' overdrives (plates against their threshold taps at the comparator's clock edge, now printed by every search) moved by 27 uV at most at tt, slow and fast, and the codes were the same. reltol stays at 1e-4.
- After the first CI run, the step limit went to 50 ns and CAL is released after three periods (1.5 us) instead of six, because the operating point already starts every block settled. On the tt search deck this took the accepted points from 5,056 to 4,408 and the iterations from 25,231 to 23,095 (runs sharing the machine, so the wall times are not compared). Against trtol = 1 and 5 ns the overdrives moved by 13 uV at most at tt, 26 uV at slow and 8 uV at fast, with the same codes, and on the schematic the codes stayed 8, 9 and 7.
- A smoother clock (a tanh edge in place of the 1 ns ramps) saved another fifth of the time, but it moved the overdrives by up to 1 mV at tt. The clock's waveform itself changed there and the cause was not traced, so it was not taken.
- The same 1 ns trapezoid written as a B-source, which registers no breakpoints, saved 9% on the tt search deck but moved the overdrives by up to 4.7 mV (the fifth decision from -0.52 to -5.27 mV), most likely because without breakpoints the steps no longer land on the clock's corners (not traced further), so it was not taken either.

Each clock edge still costs about 30 time points, because ngspice restarts from a short step after each corner of the source's ramp and doubles it from there; the 20 ns or 50 ns steps between edges are the rest.

Decision overdrives in mV, extracted core, nominal devices, each corner at its own temperature (`signoff sim signoff/croleap.toml trim --corner C --samples 0`):
The node arrays' added units (section Trim at the corners after the run-time changes) change no decision, since the search sees only the replica, and the last three rows were taken with them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Search
     - Overdrives 1 to 5
     - Code
   * - tt
     - trtol 1, 5 ns
     - +16.719, -33.530, -6.671, +5.431, -0.519
     - 13
   * - tt
     - trtol 7, 20 ns
     - +16.709, -33.539, -6.681, +5.413, -0.524
     - 13
   * - slow
     - trtol 1, 5 ns
     - +1.352, -48.302, -20.517, -7.812, -1.758
     - 15
   * - slow
     - trtol 7, 20 ns
     - +1.329, -48.306, -20.525, -7.798, -1.785
     - 15
   * - fast
     - trtol 1, 5 ns
     - +14.402, -29.972, -6.271, +4.391, -0.853
     - 13
   * - fast
     - trtol 7, 20 ns
     - +14.394, -29.978, -6.278, +4.384, -0.859
     - 13
   * - tt
     - trtol 7, 50 ns, CAL at 1.5 us
     - +16.708, -33.542, -6.684, +5.418, -0.517
     - 13
   * - slow
     - trtol 7, 50 ns, CAL at 1.5 us
     - +1.330, -48.322, -20.538, -7.838, -1.783
     - 15
   * - fast
     - trtol 7, 50 ns, CAL at 1.5 us
     - +14.394, -29.979, -6.279, +4.384, -0.861
     - 13

The whole trim bench, nominal devices (wall time of `signoff sim`, with the number of simulations that shared the machine):

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Previous landing: code, fc_high (kHz), time
     - After the run-time changes, before the node arrays gained their units: code, fc_high (kHz), time
   * - extracted
     - tt
     - 13, 1005.3, 410 s (up to three sharing)
     - 13, 1002.8, 126 s (six sharing)
   * - extracted
     - slow
     - 15, 1027.7, 562 s (eight sharing)
     - 15, 1027.0, 123 s (six sharing)
   * - extracted
     - fast
     - 12, 985.2, 515 s (eight sharing)
     - 13, 1002.7, 124 s (six sharing)
   * - schematic
     - tt
     - 8, 951.5, 220 s (eight sharing)
     - 8, 951.5, 65 s (eight sharing)
   * - schematic
     - slow
     - 9, 950.1, 225 s (eight sharing)
     - 9, 950.1, 79 s (eight sharing)
   * - schematic
     - fast
     - 7, 947.6, 192 s (eight sharing)
     - 7, 947.6, 78 s (eight sharing)

With the node arrays' added units and the 50 ns step, the same runs gave codes 13, 15 and 13 and fc_high of 992.5, 1016.9 and 992.6 kHz at tt, slow and fast (extracted), and codes 8, 9 and 7 on the schematic, where fc_high is 942.2, 940.5 and 937.7 kHz, about 5% below the extracted core, because the schematic of the drawn cells carries none of their wiring.
On the schematic the codes and cutoffs are the same as before, as they must be, since only the DAC's instances and the simulator settings changed there.
On the extracted core the wider fingers moved the ramp against the comparator's threshold.
At the same code the overdrives moved by -0.89 to +0.21 mV at tt, -0.77 to +0.62 mV at slow and -1.27 to -0.59 mV at fast, against about 400 mV of ramp, so the replica's trip moved by 0.3% at most.
At fast the last decision of the previous layout was at -0.03 mV, the comparator's own edge, and it now falls the other way (code 13 instead of 12), which moves fc_high by one step.
The filter moved by -0.25% at tt with the code held (1005.3 to 1002.8 kHz at code 13), and the untrimmed cutoff at code 16 by -0.14% at tt and -0.41% at fast.
The corner medians of the 48 sampled trim runs are compared with the previous landing's in section Trim at the corners after the run-time changes.

In CI, with eight runs in parallel (`make bench-times CONFIG=croleap` after `signoff run signoff/croleap.toml`), a trim run took 138 s on average in the first CI run of this landing (commit 8d01280, 20 ns step limit) and 178 s in the last (commit df3d41f, 50 ns step limit, 210 s at most), against about 13 minutes on the previous landing.
The second figure is higher although its search takes fewer points, because the machine ran slower during that run (it shared the machine only with three ngspice runs of about 12 s and two layout scripts); both are over the aim of 2 minutes.
Row model_cl_c1 now runs bench model at code 16 with no search, three runs more than before; they took 15.7 to 18.3 s each in the CI run on commit 3a4a4eb, against 129 to 144 s for the model runs with a search, and its planted fault reruns only those three.
That run's .ci/run printed 1,703 s of wall time, of which 1,646 s were the rows and faults of croleap.toml. A run on the next commit (62f1ef0, documents only) gave the same figures, 175 s a trim run and 1,633 s of wall time.
A third run (a0f5a7f, documents only) gave the same figures again, with 215 s a trim run and 1,958 s of wall time; two ngspice runs outside CI shared its last four minutes, and its trim runs had averaged 212 s before they started.

Trim at the corners after the run-time changes
----------------------------------------------

The 48 trim runs of the CI runs of this landing, extracted core, bench ``trim`` of `signoff run signoff/croleap.toml`.
The first run had the DAC and finger changes and the node arrays of the previous landing; the last one (on commit df3d41f) had the node arrays one unit a half larger and the 50 ns step limit.
Both drew the same samples and found the same code in every run, since neither the node arrays nor the step limit reach the search.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Previous landing's median (kHz)
     - First run: median, range (kHz)
     - Last run: median, range (kHz)
     - Last run: fc_low range (kHz)
   * - tt, -20 C
     - 5 to 9
     - 1005.7
     - 996.1, 975.1 to 1007.3
     - 985.6, 965.5 to 997.6
     - 486.1 to 502.4
   * - tt, 85 C
     - 17 to 20
     - 998.8
     - 991.0, 975.5 to 1000.1
     - 980.7, 965.8 to 989.4
     - 485.3 to 497.3
   * - slow, -20 C
     - 12 to 16
     - 1027.8
     - 1019.1, 1009.1 to 1050.3
     - 1009.3, 999.6 to 1039.3
     - 501.4 to 521.0
   * - slow, 85 C
     - 25 to 28
     - 1015.0
     - 1010.9, 1000.9 to 1021.8
     - 1001.3, 990.2 to 1011.8
     - 495.2 to 506.1
   * - fast, -20 C
     - 0 to 3
     - 994.1
     - 990.1, 974.8 to 1012.9
     - 980.0, 965.4 to 1003.6
     - 488.2 to 507.3
   * - fast, 85 C
     - 11 to 14
     - 1003.8
     - 995.0, 978.7 to 1004.6
     - 984.7, 969.1 to 994.7
     - 488.9 to 502.0

In the first run slow, -20 C, sample 8 missed both windows (1050.3 and 526.6 kHz), so that run failed (design failures, section Cutoff over the window on the new draws).
In the last run all 48 runs lie inside both windows, 1.0% below the top of the fc_high window and 1.6% above its bottom.
The corner medians lie 1.35 to 2.0% below the previous landing's: about 1% is the node arrays' re-centring, and the rest is the new draws and the fingers (-0.25% at tt with the code held, section Trim run time, extracted core).
They run from 980.0 kHz (fast, -20 C) to 1009.3 kHz (slow, -20 C), so the corner term of about 2.5% between tt and slow, -20 C is unchanged.
At fast, -20 C samples 4 and 5 end at code 0 (code_at_rail = 1), at 972.0 and 994.6 kHz, as in the first run.

Each sample's deviation from the median of its corner and temperature, averaged over the runs that did not end at code 0, is +0.08%, +0.64%, -0.06%, -0.36%, -0.54%, -1.22%, -0.17% and +1.58% for samples 1 to 8, about 0.83% sigma, against 0.55% on the previous landing's draws.
Eight samples give that sigma to about 25%, so the two figures do not differ by more than their uncertainty.

Corner term at its cause (bench corner_term, extracted core)
------------------------------------------------------------

Bench ``corner_term`` (in signoff/review/crossings.toml, so it runs at the locked corners and at the crossings) runs the replica's ramps inside the drawn core with vtune from a source through 10 kOhm, one comparison per vtune value, and finds the vtune at which the frozen ramp meets the threshold.
It then takes the filter's cutoff by AC at that vtune, which is the trim's result without the SAR step, so the corners compare without quantisation.
From the Gm of a lone gm_cell at the trip it prints three capacitances, each also divided by the replica's MIM array alone at that corner:

- cap_eff, Gm·vin·4T/V_th, the capacitance that the whole ramp implies;
- cap_slope, Gm·vin over the slope in the middle of the second period, the capacitance that the steady ramp implies;
- cap_filter, Gm/(2π·fc), the same for the filter.

The trimmed cutoff follows cap_eff/cap_filter. `signoff sim signoff/review/crossings.toml corner_term --corner C`, nominal devices, each corner at its own temperature (tt 27 C, slow -20 C, fast 85 C).

The previous landing's design:

| Corner | fc at the trip (kHz) | cap_eff / MIM | cap_slope / MIM | cap_filter / MIM | Trim against tt |
|---|---|---|---|---|---|
| tt | 995.3 | 1.374 | 1.358 | 1.758 | 0 |
| slow | 1024.7 | 1.387 | 1.322 | 1.722 | +3.06% |
| fast | 996.7 | 1.409 | 1.407 | 1.799 | +0.17% |
| ss, 1.62 V, -20 C, res and cap low | 1051.7 | 1.483 | 1.402 | 1.796 | +5.65% |
| ff, 1.62 V, 85 C, res and cap low | 1024.9 | 1.456 | 1.412 | 1.811 | +2.84% |
| ff, 1.98 V, -20 C, res and cap high | 966.0 | 1.311 | 1.323 | 1.727 | -2.91% |
| ss, 1.98 V, 85 C, res and cap low | 1007.2 | 1.421 | 1.402 | 1.796 | +1.20% |

What the bench showed:

- The replica cell in the middle of its first integrating period and filter cell gl2 (N1 to NL) at the same vtune sit at the same operating point: the mean source voltage within 0.3 mV, the pair drains (the cascodes' margin) within 1 mV, the load gates (the CMFB set point) within 0.4 mV, and the output and input common modes within 1.6 mV at every corner. The tail current and gm1 were not printed; they follow from the same gate, source and drain voltages.
- The filter's Gm at 1 MHz (lone gm_cell, outputs held together) is within 0.01% of its DC value in magnitude, and its phase is -0.003 to -0.16 degrees.
- cap_slope per MIM is the same at each MIM corner whatever the process, supply and temperature: 1.321 to 1.323 at cap high and 1.402 to 1.412 at cap low. The steady ramp therefore follows its capacitors.
- cap_filter/cap_slope moves by about ±1% with the MIM corner, because the replica's fixed capacitance (wiring, comparator inputs, the cell's output) is a larger share of it than a node's is of the node.
- The rest is cap_eff/cap_slope, from 0.991 at ff, 1.98 V, -20 C to 1.058 at ss, 1.62 V, -20 C, so it is lost or gained at the phase changes of the ramp and it follows the supply and the speed of the switches.

The ramp split into its four steady slopes and the jumps at the start and the two chops (fitted lines extrapolated to each edge, in units of V_th/2):

| Corner | Start | First chop | Second chop | Sum of jumps | Precharge |
|---|---|---|---|---|---|
| tt | +0.124 | +0.095 | -0.237 | -0.018 | -0.998 |
| slow | +0.082 | +0.067 | -0.245 | -0.096 | -0.977 |
| fast | +0.146 | +0.106 | -0.246 | +0.006 | -0.999 |
| ss, 1.62 V, -20 C, low | +0.094 | +0.086 | -0.277 | -0.098 | -0.998 |
| ff, 1.98 V, -20 C, high | +0.132 | +0.100 | -0.209 | +0.023 | -0.998 |

A probe of the replica's nodes at slow (0.2 ns steps) gave three causes:

- The input chopper's minimum switches (0.42/0.84 um) left the gates about 10 ns behind each phase change at ss, 1.62 V, -20 C, against about 3 ns at fast, and each change integrated the old sign for that long. At the start the falling PRE edge also pulled rin_p down 60 to 80 mV through 12.6 fF of drawn wiring (rin_n has no such neighbour), and the weak input short did not restore it before phase a began.
- The output switches (2/4 um) dropped about 18 mV differential at slow with the ramp current through them. The cell's own output capacitance, about 0.15 of the plates' (the jumps' ratio to the voltage they flip), is flipped at each chop with that drop on it, so a ramp loses about five times the drop times that share, some 2.5% at slow and under 1% at fast.
- The precharge left the plates 2.3% short of -V_th/2 at slow, which pulled the other way.

Each step below was run at all seven corners; the column is the trim against tt:

| Corner | Previous landing | Input chopper 2/4 um | Output chopper and precharge 8/16 um | Ratio 6, C_rep a third larger | Phase gates and input short stronger |
|---|---|---|---|---|---|
| slow | +3.06% | +1.95% | +0.62% | +0.78% | +0.58% |
| fast | +0.17% | +0.78% | +1.33% | +0.57% | +0.55% |
| ss, 1.62 V, -20 C, low | +5.65% | +4.37% | +2.94% | +1.96% | +1.46% |
| ff, 1.62 V, 85 C, low | +2.84% | +2.88% | +2.94% | +1.44% | +1.23% |
| ff, 1.98 V, -20 C, high | -2.91% | -2.28% | -1.97% | -1.27% | -1.03% |
| ss, 1.98 V, 85 C, low | +1.20% | +1.33% | +1.59% | +0.77% | +0.61% |

The fourth step takes the threshold to input ratio from 8 to 6 (one string unit less at each end), so C_rep grows by a third at the same trip. The cell's output capacitance then falls from 0.15 to 0.11 of the plates', and the replica's fixed capacitance to a share nearer a node's: cap_filter/cap_slope moves by +0.45% and -0.6% with the MIM corner, against about ±1% before.

Tried and not kept, each at the seven corners:

- Half the threshold and input (string units of 10.35 um): the terms stayed within 0.8% of where they were, so they come from charges that scale with the swing and not from the cell's headroom.
- The cell's outputs held on the plates in phase a through the precharge, with a decode of its own for the output switches: the jump at the start went to zero, but the terms moved by 0.5% at most (-1.95% to +2.96% against -1.97% to +2.94%), and the cutoff moved up by 5%, because the start jump no longer helped the ramp.

The last step sized the phase gates (NAND, NOR3 and inverters) for the wide switches and made the input short 4/8 um.
A probe at slow after the fourth step showed that the non-overlap gap at a chop had grown to about 4 ns at slow against 1.5 ns at fast, because the gates now drove switches four times wider.
In the gap the cell's current charges its own output, and the chop then flips that charge, so each gap costs about twice the charge it carries.
The input short also held the gates only weakly while the PRE edge coupled into rin_p (-31 mV for 5 ns at slow).

The landed design (C_rep at halves of 60 and 59 units):

| Corner | fc at the trip (kHz) | cap_eff / MIM | cap_slope / MIM | cap_filter / MIM | Trim against tt |
|---|---|---|---|---|---|
| tt | 1008.2 | 1.248 | 1.269 | 1.182 | 0 |
| slow | 1013.8 | 1.229 | 1.239 | 1.158 | +0.58% |
| fast | 1013.4 | 1.284 | 1.309 | 1.209 | +0.55% |
| ss, 1.62 V, -20 C, res and cap low | 1023.0 | 1.293 | 1.302 | 1.207 | +1.46% |
| ff, 1.62 V, 85 C, res and cap low | 1021.4 | 1.302 | 1.310 | 1.218 | +1.23% |
| ff, 1.98 V, -20 C, res and cap high | 997.5 | 1.213 | 1.241 | 1.161 | -1.03% |
| ss, 1.98 V, 85 C, res and cap low | 1014.2 | 1.282 | 1.304 | 1.207 | +0.61% |

The MIM array is now a third larger, so the ratios per MIM are lower than in the first table.
What is left is about ±0.6% of composition with the MIM corner (cap_filter/cap_slope), and cap_eff/cap_slope, which runs from 0.978 (ff, 1.98 V, -20 C, high) to 0.994 (ff, 1.62 V, 85 C, low) against 0.983 at tt: the phase changes still lose a little more at 1.62 V than at 1.98 V.
The cell's slope also falls by 4.6% over the ramp at ff, 1.62 V, 85 C (output resistance), against 1.2% or less elsewhere.

Supply term after the mend
--------------------------

The same bench at tt and at fast (ff, 85 C, res and cap low) with the supply at both ends, `--at vdd=1.62,1.98`:

| Corner | fc at the trip, 1.62 V (kHz) | 1.98 V (kHz) | Change |
|---|---|---|---|
| tt | 1012.9 | 1004.8 | -0.80% |
| fast | 1021.4 | 1013.4 | -0.78% |

Bench ``replica_trip`` (schematic, `signoff sim signoff/croleap.toml replica_trip --corner C --at vdd=1.62,1.98`): the Gm at the trip falls by 0.63% at tt (42.97 to 42.70 uS), 0.97% at slow (49.27 to 48.79 uS) and 0.94% at fast (37.58 to 37.22 uS), against 1.8%, 2.8% and 2.2% before the mend.
Bench ``trim`` at tt on nominal devices, `--at vdd=1.62,1.98`: 1002.4 kHz at code 16 and 992.0 kHz at code 14 (-1.04%), which carries the quantisation of one run at each end, since the unit Gm at a held code rises about 3% over the same supplies.

Crossings after the mend
------------------------

`signoff sim signoff/review/crossings.toml trim --corner C --samples 8 --at temp=T -j 2`, each crossing at its own temperature, on the core of this landing (the fourth crossing, ss, 1.98 V, 85 C with res and cap low, was added to the configuration):

| Crossing | Codes | fc_high (kHz) | Median (kHz) | fc_low (kHz) | dc_gain (dB) |
|---|---|---|---|---|---|
| ss, 1.62 V, -20 C, res and cap low | 5 to 8 | 1002.2 to 1024.0 | 1016.4 | 505.2 to 516.2 | -0.281 to -0.042 |
| ff, 1.62 V, 85 C, res and cap low | 16 to 18 | 992.1 to 1026.1 | 1006.8 | 498.1 to 515.1 | -0.296 to -0.222 |
| ff, 1.98 V, -20 C, res and cap high | 12 to 16 | 973.8 to 1001.9 | 989.5 | 486.0 to 499.9 | -0.171 to +0.004 |
| ss, 1.98 V, 85 C, res and cap low | 14 to 17 | 1000.2 to 1019.0 | 1009.8 | 503.3 to 512.6 | -0.177 to -0.044 |

All 32 runs lie within ±4% in both ranges (960 to 1040 kHz and 480 to 520 kHz), and no search ends within two codes of a rail.
An earlier launch, on a design before the last step of section Corner term at its cause, ran each crossing at both temperature ends, because the trim rows carry both. It was stopped, and it is not counted here.


Trim at the corners after the mend
----------------------------------

The 48 trim runs of the CI run of this landing, extracted core, bench ``trim`` of `signoff run signoff/croleap.toml`:

| Corner | Codes | Median (kHz) | fc_high (kHz) | fc_low (kHz) |
|---|---|---|---|---|
| tt, -20 C | 8 to 11 | 994.3 | 974.3 to 1006.8 | 488.3 to 504.4 |
| tt, 85 C | 19 to 22 | 999.2 | 985.7 to 1009.6 | 492.8 to 504.7 |
| slow, -20 C | 14 to 17 | 1001.0 | 992.1 to 1018.1 | 494.9 to 507.9 |
| slow, 85 C | 26 to 28 | 1001.8 | 991.1 to 1017.4 | 493.0 to 506.4 |
| fast, -20 C | 3 to 6 | 1001.1 | 982.1 to 1009.3 | 494.4 to 507.8 |
| fast, 85 C | 14 to 17 | 1007.5 | 996.8 to 1014.7 | 500.5 to 509.2 |

All 48 runs lie within ±4% in both ranges, the medians within -0.6% and +0.8%, and no search ends within two codes of a rail.
The low range sits at 0.5005 of the high range (median over the runs).
Each sample's deviation from the median of its corner and temperature, averaged over its six runs, is -0.06%, -0.20%, +0.06%, -0.23%, -0.83%, +0.70%, -0.08% and +0.60% for samples 1 to 8, 0.48% sigma.

Spur at CLK after the trim
--------------------------

`signoff sim signoff/croleap.toml system --corner tt --samples 8 -j 8`, schematic, the supply an ideal source with no package, CLK running after the trim and no input for eight CLK periods before the tones.
Bench ``system`` refers the differential spur to the input through the third-order Butterworth magnitude at 2 MHz for the cutoff that its measured 1 MHz gain implies (about 18 dB).

| Samples | Differential at the output (nV) | Referred to the input (nV) | Output common mode (uV) |
|---|---|---|---|
| nominal (the CI run's circuit) | 0.24 | 1.9 | 0.098 |
| 8 fixed-seed samples | 0.28 to 1.78 | 2.2 to 14.8 | 0.095 to 0.107 |

The nominal circuit is symmetric, so its differential spur is numerical residue, and only the samples give a figure.
The figures are lock-in amplitudes (peak) over eight CLK periods.

Records from the model
----------------------

`make model-records MODEL_JOBS=5`, with the Verilog-A model's parameters from bench ``model`` (trim, block runs and the extracted core's netlist) at each corner, nominal devices, on the core of this landing.
Bench ``model`` at each corner:

| Corner | Code | Model (kHz) | Transistors (kHz) | Error | Low range error |
|---|---|---|---|---|---|
| tt | 15 | 996.21 | 1000.47 | 0.43% | 0.31% |
| slow | 16 | 1000.43 | 1004.07 | 0.36% | 0.31% |
| fast | 15 | 996.06 | 1000.45 | 0.44% | 0.28% |

The first version of the bench took the cell's Gm and the bank switches from the schematic and was about 1.2% off. The kit bins the drawn fingers apart from an 80 um device, and the drawn switches share their diffusions, so the bench cuts one cell (gl2) and the switches out of the extracted core.
The model's Gm law counts the DAC's units (53 for the offset, steps of 4, 6, 9 and 16 in the four segments). The first run after the DAC change still counted the previous landing's 63 and 13, and the fit through codes 16 and 0 failed with a negative resistance, so the law in croleap_meas/model.py and model/croleap.va was brought to the DAC.

Cutoff against code (model, high range): 670.4 to 1477.5 kHz at tt, 637.8 to 1521.6 kHz at slow and 671.2 to 1474.3 kHz at fast for codes 0 to 31; the low range is 0.499 to 0.503 of the high range.
Codes away from the trim code rely on the two-point fit of the Gm law through the trim code and the far end of the range.

Group delay at tt and code 15 (model): 321.2 ns at low frequency and 443.2 ns at its peak at 813 kHz in the high range, 637.6 ns and 874.0 ns at 407 kHz in the low range.

Drift after a trim (tt, code 15 found at 27 C held while the block runs follow the temperature), model and extracted core from the same runs:

| Temperature | Model (kHz) | Extracted core (kHz) | Against 27 C (extracted) | Low range, extracted (kHz) |
|---|---|---|---|---|
| -20 C | 1134.5 | 1139.0 | +13.8% | 570.3 |
| 0 C | 1071.2 | 1075.3 | +7.5% | 538.3 |
| 27 C | 996.2 | 1000.5 | 0 | 500.6 |
| 50 C | 939.5 | 943.5 | -5.7% | 472.0 |
| 85 C | 863.4 | 866.7 | -13.4% | 433.6 |

The low range follows within 0.1%, and the model stays within 0.43% of the extracted core over the whole span.

Crossings on the fixed-seed samples, extracted core
---------------------------------------------------

`signoff sim signoff/review/crossings.toml trim --corner C --at temp=T -j 3`, the eight fixed-seed samples of the trim rows at each crossing, landed design.

| Crossing | Codes | fc_high (kHz) | fc_low (kHz) | dc_gain (dB) | Outside the window |
|---|---|---|---|---|---|
| ss, 1.62 V, -20 C, res and cap low | 3 to 8 | 1006.7 to 1107.6 | 509.9 to 561.3 | -0.197 to +0.004 | fc_high on 5 samples (1055.4 to 1107.6), fc_low on 6 |
| ff, 1.62 V, 85 C, res and cap low | 14 to 17 | 990.6 to 1046.8 | 500.4 to 528.6 | -0.272 to -0.142 | fc_low on sample 6 (528.6) |
| ff, 1.98 V, -20 C, res and cap high | 9 to 12 | 950.4 to 991.0 | 477.0 to 497.3 | -0.126 to +0.027 | none; sample 4 at 950.4 kHz |

ss at 1.62 V and -20 C with the passives low trims higher than the locked slow corner with them high. The cutoff there is set by the same replica and supply terms as at slow, -20 C, and it is not mended.

With the four-period integration of this landing, `signoff sim signoff/review/crossings.toml trim --corner C --at temp=T -j 4`, the same eight fixed-seed samples (the seeds draw differently since the bias gained devices). The crossing ff, 1.98 V, -20 C with the passives high was not run again.

| Crossing | Codes | fc_high (kHz) | fc_low (kHz) | dc_gain (dB) | Outside the window |
|---|---|---|---|---|---|
| ss, 1.62 V, -20 C, res and cap low | 3 to 6 | 1035.1 to 1070.6 (median 1053.6) | 524.7 to 542.1 | -0.186 to +0.087 | fc_high on 6 samples, fc_low on 7 |
| ff, 1.62 V, 85 C, res and cap low | 14 to 17 | 1012.8 to 1042.1 (median 1024.9) | 511.2 to 526.3 | -0.264 to -0.056 | fc_low on sample 5 (526.3) |

At ss the spread is narrower than before (10.4 kHz sigma), but the whole crossing sits about 2.5% above slow, -20 C (median 1027.8 kHz), so the corner term alone takes it out of the window. At ff, 1.62 V, 85 C the crossing sits about 2% above fast, 85 C (median 1003.8 kHz), which is the supply term. Neither is mended.

Trim at the corners during the mend
-----------------------------------

`signoff sim signoff/croleap.toml trim --corner C --samples 8 --at temp=-20,85`, the 48 runs of the trim rows, on two designs between the steps of section Corner term at its cause; the landed design's runs are those of the CI run.

| Design | Corner medians (kHz) | fc_high (kHz) | fc_low (kHz) | Codes |
|---|---|---|---|---|
| ratio 6, C_rep 60 and 59 units, phase gates as before | 1002.2 to 1010.0 | 983.6 to 1035.1 | 494.0 to 523.6 | 3 to 28 |
| the last step, C_rep 59 and 59 units, banks one unit larger | 984.0 to 995.5 | 966.2 to 1018.1 | 484.2 to 508.3 | 3 to 28 |

The first put fast, -20 C, sample 7 at 523.6 kHz in the low range, over the ±4% line, because the low range sat 0.6% above half the high range; each node's bank gained one unit a half, which brought the ratio to 0.500.
The second sat 1% low, and C_rep went back to 60 and 59 units, which moves the trim by about +0.75%.
Each sample's deviation from its corner's median, averaged over its six runs, was -0.80% to +1.00% in the second, 0.69% sigma; the draws differ from the previous landing's, because the bias string and the replica's switches changed.

I/Q variant at typical
----------------------

All runs in this section are on the I/Q schematic (croleap_iq, with croleap's replica, C_rep, bias, DAC, comparator and logic), nominal devices unless samples are named, tt, 27 C.
Bench ``iq_held`` holds a code (`signoff sim signoff/croleap_iq.toml iq_held --corner tt --at code=N`) and takes both channels in mode 0 and the +f and -f drives in mode 1, in both ranges.

Centring the node arrays.
With croleap's unit counts (main 43, 115 and 49 a half, banks 60, 126 and 60) and no mode group, code 16 gave fc_high 943.6 kHz and fc_low 503.3 kHz, a low-to-high ratio of 0.533, and in mode 1 a centre of 1939.5 kHz and a bandwidth of 1930.3 kHz.
The banks were scaled to the nodes' larger fixed capacitance (70, 143 and 71 units), which gave fc_low 472.8 kHz (ratio 0.501).
The first search on the I/Q schematic ended at code 11 (bench ``iq``, nominal), where the same arrays gave fc_high 837.2 kHz, 16% low.
Each cross cell adds its two 0.8 pF feedforward capacitors (0.4 pF differential) and its input gates to a node, and the wire estimates add 60 to 90 fF a side, so the arrays were cut to 30, 90 and 36 units a half with banks of 58, 118 and 59.
At code 11, before the group, the mode-1 centre sat 2.8% above twice the mode-0 cutoff in the high range and 1.2% in the low range, as the cross cells' devices load the nodes less when they conduct.
The difference is a fixed capacitance on each node, half as large a share in the low range, so a group on the main array takes it up in both ranges.
A group of 2, 3 and 2 units a half on N1, NL and N3, connected in mode 1 only, gave at code 11:

.. list-table::
   :header-rows: 1

   * - Range
     - fc, mode 0 (kHz)
     - Centre, mode 1 (kHz)
     - Bandwidth, mode 1 (kHz)
     - Image rejection (dB)
   * - high
     - 1004.0
     - 2019.5
     - 2012.5
     - 36.08
   * - low
     - 502.6
     - 1006.3
     - 1005.8
     - 35.97
With the cross cells' tails left on in mode 0 (design review, IQ2) the same run gave fc_high 1002.3 kHz and fc_low 502.2 kHz, with mode 1 unchanged, so the group was kept.

One search a sample.
Bench ``iq`` runs one transient with the logic in the loop: supply and references ramp in mode 0, CAL is released 5 us after the ramp, the search runs, mode 0 holds for 3 us (offsets and supply current), MODE rises with two in-band tones of 100 mVpp and an image tone of 20 mVpp, and MODE falls again 11 us later.
Its held-code runs then take the responses and .noise in both modes, the low-range tones, the six common-mode loops (both channels) in each mode, and a power-up in mode 1.
The first arrangement ramped in mode 1 and took mode 0 between the search and the tones, with the cross cells off through their tails; after the review of the build (design review, IQ1 to IQ7) the tails stay on, and the mode-0 window moved ahead of any change of MODE (design failures, section Cross cells that keep their tails after a change of mode).
With eight samples in parallel (`signoff sim signoff/croleap_iq.toml iq --corner tt`), each part of the final arrangement took (wall time, mean and most, on a machine that ran other work too):

.. list-table::
   :header-rows: 1

   * - Part
     - Time (s)
   * - whole-circuit transient with the search
     - 147, 167
   * - responses and .noise at the held code
     - 33, 38
   * - low-range tones
     - 61, 69
   * - six loops in mode 0, in one run
     - 35, 40
   * - six loops in mode 1, in one run
     - 33, 37
   * - power-up in mode 1
     - 31, 39

The eight samples took 365 s together, over the 5.4 minutes (324 s) of the budget, while the search transient itself stays within it. The loop runs then took their AC levels by `alter` in place of a new parse, which took one sample's two loop runs from 35 and 33 s to 29 and 24 s.
In the CI run of commit 93bfba3 (`signoff run signoff/croleap_iq.toml` inside .ci/run, 289 s) the sample runs took 267 to 287 s: the search transient 101 to 121 s, the held-code responses 28 to 39 s, the low-range tones 41 to 61 s, the loop runs 26 to 38 s (mode 0) and 24 to 31 s (mode 1), and the power-up in mode 1 22 to 26 s.
The same parts of the first arrangement took 111 to 162 s for the search transient in three sets of runs, so these figures move with the machine's load by a third.
A 50 ns step limit in place of 20 ns (two samples) took the whole-circuit transient to 110 to 121 s but moved its IM3 by about 4 dB, so the 20 ns limit stays.

Channel match.
Dropping three devices from cross_bias drew the fixed-seed samples anew, so the two sets below are different draws, on the first and the final cross_bias.
On the first set the I/Q gain difference from DC to fc was -0.23 to +0.33 dB (0.58 dB at 3 sigma) and the phase difference -0.81 to +0.77 degrees; the DC gains of I and Q differed by about 0.13 dB sigma and their cutoffs by about 0.6% sigma.
On the set of the final circuit the gain difference was -0.22 to +0.33 dB at 3 sigma about its mean (row iq_gain_match, 0.333 dB) and the phase 1.82 degrees at 3 sigma; the DC gains differed by 0.05 dB sigma and the cutoffs by 0.59% sigma (-0.61% to +1.18%).
So each ladder's own cutoff spreads by about 0.42% sigma, under the 0.67% that the plan took from croleap, while the DC-gain spread differs between the two draws (0.13 and 0.05 dB sigma), and eight samples a draw are few to tell which is typical.
A breakdown by device was not run.

In-band IM3 in mode 1.
The whole-circuit run of the first arrangement, with the image tone as large as the in-band tones, gave -37.1 to -34.2 dBc at 1.8 and 2.2 MHz, and the product at 2.6 MHz is about 6 dB above the one at 1.4 MHz.
With the image tone at a fifth of their level (final circuit, other draws) the high range gave -36.0 to -33.6 dBc and the low range -35.3 to -33.2 dBc.
A held-code tone run at code 11, nominal devices, gave -34.8 dBc with 50 mV peak a tone, -38.9 dBc with 25 mV and -43.8 dBc with 12.5 mV, so the products grow about 1.8 dB for each dB of tone level instead of 3.
Stopping CLK moved it to -34.6 dBc.
With step limits of 10, 5 and 2 ns the 50 mV run gave -35.39, -35.42 and -35.43 dBc, and the 12.5 mV run -43.96 dBc at 5 ns, so the bench's 20 ns limit reads IM3 about 0.6 dB high and the amplitude law is the circuit's.
The same circuit in mode 0 with two 50 mV tones at 300 and 500 kHz on channel I gave -45.5 dBc.
No change to the design was tried.

Runs not made
-------------

- At the three locked corners the fixed-seed samples of the landed design were run only in CI.
- Make target `review-runs` was not rerun after this landing's changes to the DAC and the replica. Of its runs, only ``replica_trip`` was run again, at tt, slow and fast and at both supply ends (section Supply term after the mend).
- The I/Q variant ran at tt only, on its schematic. Its slow and fast corners, its temperature ends and its crossings were not run.
- The picture of Gm against code and its table in the datasheet (bench ``gm_code``) and the picture of one search (bench ``trim_record``) were made before this landing's DAC and replica changes and were not made again.
