Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it by reading and arithmetic, and reported only faults that they could show.
A second set of cases came later from another reading of the plan.
The plan was corrected for each finding, and no limit was eased.
The table keeps each case, its severity, the fix and the test or run that covers it.
Runs outside CI are recorded in the run log (doc/runs.rst) with their command, corner and result.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At tt with a cell output resistance of 100/Gm and a ramp from -400 mV to 0, the leak always helps the signal and the search stops near 0.96 of the target Gm; charge sharing at the chop and the filter's own output resistance take fc to about 951 kHz.
     - high
     - Ramp symmetric about zero (precharge to -V_th/2, decide against +V_th/2 with a threshold pair), cascoded loads for at least 200/Gm, C_rep centred on the simulated tt response.
     - Trim bench at tt against 1.000 MHz (``signoff sim signoff/croleap.toml trim --corner tt``); replica block run comparing the trip-point Gm with the cell's .dc Gm (bench ``replica_trip``); Gm·Ro from ``benches/gm_cell_dc.sp``.
   * - DR2
     - At ss, 1.62 V, 85 C with MIM high, code 31 reaches only 1.25 to 1.28 of the nominal Gm against 1.33 needed, so fc lands 4 to 6% low with the search at the rail.
     - high
     - 2/gm1 within 15% of 1/Gm; I0 and I_LSB chosen from the simulated Gm(code) at both range corners; a search that ends at code 0 or 31 prints code_at_rail = 1.
     - Bench ``gm_code`` at tt, slow_hot and fast_cold (curves in doc/gm_code.png); trim fc rows at both temperature ends at every corner in CI.
   * - DR3
     - An input common mode of VREF ± 100 mV moves the DC gain by +1.2 to +3.2 dB or -2.5 to -6.7 dB, and a 5 mV CMFB offset moves two cells' Gm by 1.7% where the replica cannot see it.
     - high
     - Input common mode at VREF ± 10 mV with the mixer model biased from VREF; CMFB set-point error of 0.5 mV (sigma) in the budget.
     - Rows ``dc_gain_cm_high`` and ``dc_gain_cm_low`` (trim at +10 mV and -10 mV); reported runs at ± 100 mV (benches ``trim_cm_high_reported`` and ``trim_cm_low_reported``).
   * - DR4
     - At 45% clock duty with the chop on the falling edge the replica offset leaves up to 4.4% of fc at 3 sigma.
     - high
     - Two whole periods of integration chopped at the middle rising edge, five periods a SAR step. Since the a-b-b-a review below, four whole periods (straight, chopped, chopped, straight), seven periods a SAR step.
     - Rows ``fc_duty45`` and ``fc_duty55`` (trim at 45% and 55% duty on two fixed-seed mismatch samples), reported against the 50% code.
   * - DR5
     - With VREF behind 1 kOhm and 100 nF, the reference is still 815 mV low 5 us after the supply ramp, and the off-bank gates clamp it near 0.6 V.
     - high
     - VREF source of 1 kOhm with at most 1 nF, references rising with VDD, CAL released 5 us after the ramp.
     - Start-up bench at every corner (row ``startup``); system bench from power-up (rows ``function_tt`` and ``function``).
   * - DR6
     - In the low range at ss, 1.62 V, -20 C a switch sized for 90 Ohm at tt rises to about 300 Ohm, and the parasitics beside an equal bank are not doubled.
     - medium
     - Transmission gates with pfet_01v8_lvt, at most 200 Ohm differential at slow; each bank equal to its node's whole high-range capacitance, with N1 and N3 on their own values.
     - Bench ``cap_bank`` at tt and slow (switch resistance and ratio); trim fc_low against fc_high/2 at every corner.
   * - DR7
     - A clock held for 1 us inside the second step's integration clears bit 3 and the search ends near 890 kHz, though the plan promised that a search resumes.
     - medium
     - A clock that stops during a search spoils it, and a new CAL pulse is needed, as the datasheet states; CAL restarts a search from any state.
     - Logic case tests/cases/trim_cal_restart_tb.sv (``make logic-cases``, run by pytest), which pulses CAL after every edge of a search and stops the clock after every edge.
   * - DR8
     - The triode device's gate-channel capacitance gives each cell about 0.45 degrees of phase lead at 1 MHz, which moves fc by -1.2 to -1.5%.
     - medium
     - Excess phase measured and absorbed by centring C_rep at tt; only its spread over corners is budgeted.
     - ``benches/gm_cell_ac.sp`` (phase at 1 MHz) at every corner.
   * - DR9
     - Budget slips: HD3 argued from coherent addition, the wrong node named as the peak, a noise bench too short for the trim transient, no line for the reference string ratio.
     - low
     - Corrected in the plan.
     - HD3 bench in both ranges (row ``hd3``); the CI wall time is printed at the end of every CI run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR1
     - With its input shorted the replica still delivers its offset current, which flows into the 20 kOhm between the threshold taps during precharge, so C_rep starts 0.8·Vos away from -V_th/2 in every comparison (0.2% of fc per mV).
     - high
     - During precharge the capacitor is disconnected from the replica and charged alone from the taps, and the replica outputs are shorted by their own switch. The charge sharing on reconnection is part of the effective capacitance that the centring uses.
     - Trim fc rows on the fixed-seed mismatch samples in CI; bench ``replica_trip`` (effective capacitance).
   * - SR2
     - Nothing set the half-step shift of the trip point, so with the trip at exactly 1.00 MHz a target just below code 1 at ff, -20 C, MIM low leaves code 0, 4.5% low, and about 936 kHz after the other terms.
     - high
     - The shift is put in C_rep alone and the taps are unchanged. The continuous trip at tt (bench ``replica_trip``) sat near 1021 kHz, but the comparator's systematic offset moves the loop's trip about one code higher, so C_rep was set from the trim's fixed-seed samples at tt to centre them near 1.00 MHz plus half the largest step of bench ``gm_code`` (5.8%).
     - Benches ``replica_trip`` and ``gm_code`` at tt (run log); row fc_high on the 16 fixed-seed samples at tt in CI. The corner term was later found in the replica's phase changes and mended (bench ``corner_term``, run log, section Corner term at its cause).
   * - SR3
     - Power-up with CAL low never trims the filter, and the registers can wake in hold with any code.
     - medium
     - The pin table and datasheet state that CAL must be high from power-up until 5 us after VDD, VREF and IREF settle, and glitch-free, before it falls. The logic needs no minimum width, because CAL sets the synchroniser and resets every register asynchronously.
     - Logic bench ``logic`` (row logic_bench): CAL pulses of 1 to 1500 ns after every edge of a search and in hold each reset to code 10000 and give the right code. The reset test in Icarus (row logic_reset) starts every input and register unknown.

Review of the first landing
---------------------------

The landed circuit was read and run at the corners, the supply ends and the crossings, and a fresh reading of the landed design gave more cases.
The table keeps each case with the fix that this landing made and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR1
     - fc_high had samples and no corners list, so it ran at tt only; at fast, -20 C the trim ended at code 2 with fc_high at 922.8 kHz.
     - high
     - The locked rows fc_high, fc_low, dc_gain and atten_3fc now run at every corner, both temperature ends and eight samples.
     - Locked rows in CI (spec/values.csv of the run).
   * - LR2
     - The trim followed the supply where the filter did not (998.5, 1009.9 and 972.1 kHz at 1.62, 1.80 and 1.98 V at tt).
     - high
     - The comparator's preamplifier now compares each plate with its own tap in degenerated pairs with tails of their own, and its trip moves by 0.2 mV or less between the supply ends; the replica's output chopper switches were widened. With that alone the trim still fell from 1007.4 kHz at 1.62 V to 973.3 kHz at 1.98 V on the extracted core at tt. Bench ``corner_term`` later placed the cause in the replica's phase changes (slow input switches, the output switches' drop flipped with the cell's output capacitance, the non-overlap gap), which were mended there, and the continuous trim now moves by -0.8% from 1.62 V to 1.98 V at tt and at ff, 85 C.
     - Bench ``strongarm`` at both supply ends; bench ``corner_term`` and bench ``trim`` at tt at both supply ends (run log, section Supply term after the mend).
   * - LR3
     - A DAC step was up to 5.8% of Gm, so quantisation alone spread the tt samples over 6%.
     - high
     - Segmented DAC (four segments of eight codes with growing steps); the largest step is in the step table of the run log.
     - Bench ``gm_code`` at every corner and temperature end (run log); trim rows in CI.
   * - LR4
     - slow, 85 C ended at code 31.
     - medium
     - The DAC span was widened and its range moved with the unit current. At fast, -20 C samples still ended at code 0 until the offset went from 63 to 53 units and the top segment's step from 13 to 16, which widens the span by about 7%. In the CI run of this landing the 48 searches end at codes 3 to 28, and on the crossings at 5 to 18 (run log, section Crossings after the mend), so every run keeps two codes to each rail.
     - code_at_rail printed by every trim run in CI.
   * - LR5
     - The untrimmed cutoff falls by about 0.28% a degree at tt, which is the drift of a trimmed filter.
     - medium
     - Not reduced. A DAC unit current rising with temperature would be referred to a poly resistor, whose corner widens the span at the locked corners (corner closure plan). The drift is to be stated in the datasheet, which is not written yet.
     - fc_untrimmed_khz of the trim runs at both temperature ends (CI report).
   * - LR6
     - Stability was shown only for the common-mode loop on N1.
     - medium
     - A phase-margin row at every corner and both temperature ends for NL, N3, the replica while it integrates and while its outputs are shorted, and the bias block's flipped follower.
     - Rows ``cmfb_pm_nl``, ``cmfb_pm_n3``, ``cmfb_pm_replica_integrate``, ``cmfb_pm_replica_short`` and ``bias_follower_pm``.
   * - LR7
     - The cmfb bench biased the cells from ideal sources.
     - low
     - Bench ``cmfb`` now breaks each loop in a copy of the whole circuit, with the real bias and DAC and ideal sources only at the pins; ``bias_loop`` runs the real DAC at codes 0 and 31.
     - Benches ``cmfb`` and ``bias_loop``.
   * - LR8
     - A linear DAC current cannot give 3% steps over the span the corners need.
     - high
     - Segmented DAC, reviewed with the corner closure plan (CR3). Four segments reach a span near 2 with steps somewhat above 3%; the measured steps are in the run log.
     - Bench ``gm_code``; trim rows in CI.
   * - LR9
     - Common-mode terms were missing from the random budget (CMFB mirror, string source and sink, shared comparator tail).
     - high
     - Separate comparator tails; CMFB sense devices of 200 um2; the string's midpoint stays on VREF because a loop holding it there added more offset at the replica input than it removed (CR5). The comparator's preamplifier pairs are standard-Vt with 1.41 um resistors and half the degeneration, for 1.92 mV of offset at 3 sigma against the 2 mV budget line (was 3.65 mV).
     - Trim rows on eight samples at every corner in CI; benches ``bias`` and ``strongarm`` on 16 samples (run log, sections Reference string and Comparator offset).
   * - LR10
     - Four high-gain CMFB loops shared N1, so under mismatch one load could carry the node.
     - high
     - One CMFB amplifier a filter node drives every load on it; the replica keeps its own.
     - Bench ``load_share`` at slow on two samples (run log).
   * - LR11
     - The trim rows alone could take most of CI's time once the core is extracted.
     - medium
     - Capacitance-only extraction (signoff's default); the project rows for input common mode and clock duty run on the schematic core.
     - One extracted trim run timed (run log); CI wall time printed by .ci/run.
   * - LR12
     - MIM capacitors of different unit sizes mistrack at the cap corners.
     - medium
     - C_rep and every node capacitor are arrays of one 5 um by 5 um unit, centred by unit counts on the extracted tt trim.
     - Trim rows on the extracted core in CI.

Review of the corner closure plan
---------------------------------

The corner closure plan (doc/corner_plan.rst) was given to one fresh reviewer with the specification and the design it changes, who worked cases through it by reading and arithmetic only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR1
     - The SAR ends on the code below the crossing, so the quantisation error is one whole step on one side, not half a step.
     - high
     - C_rep is centred so that the trip sits half a step above the target, by unit count on the extracted tt trim.
     - Trim rows in CI over all corners and samples.
   * - CR2
     - The plan's systematic terms add to 2.9%, not 2.7%.
     - medium
     - Budget restated from the measured spread of the trim runs rather than from the plan's lines.
     - Spread of the trim rows in CI.
   * - CR3
     - Four linear segments with 3% first steps span at most about 1.95 from code 2 to code 29.
     - medium
     - Four segments were kept and their steps allowed somewhat above 3%, which the ±5% window can carry; eight segments were not built.
     - Step table of bench ``gm_code`` (run log); trim rows in CI.
   * - CR4
     - CMFB sense devices of 80 um2 leave 0.6 mV (sigma) each, so the set-point term is 0.6 to 0.8% of cutoff.
     - medium
     - Sense devices of 200 um2 (W = 10, L = 20), the mirror at 64 um2 so that its pole stays outside the loop.
     - Trim rows on samples in CI; common-mode loop rows.
   * - CR5
     - A follower loop that holds the string's midpoint on VREF puts its offset on the replica's input common mode, worth 0.47% of Gm a mV.
     - medium
     - Built and measured (1.06 mV sigma at the input taps against 0.42 mV with the midpoint on the pin), then removed.
     - Bench ``bias`` on 16 samples (run log).
   * - CR6
     - Removing three CMFB amplifiers from N1 detunes the node capacitances unevenly.
     - medium
     - The trim bench fits the node time constants from the N1 and output responses and prints CL/C1 and C3/C1 (1.91 to 2.03 and 0.988 to 1.017 in the high range over the 48 extracted trim runs in the CI run of the landing with the lower-offset comparator, against 2 and 1); the unit counts were left as they are.
     - ladder_cl_c1 and ladder_c3_c1 of every trim run.
   * - CR7
     - A preamplifier with its own common-mode loop has no stability row.
     - low
     - The preamplifier was built with resistor loads and no common-mode loop, so there is no such loop.
     - Netlist of the comparator.

Review of the a-b-b-a integration
---------------------------------

The change of the replica's integration from two periods (straight, chopped) to four (straight, chopped, chopped, straight) with half the input signal was written into a short plan and given to one fresh reviewer with the specification, who worked cases through it by reading and arithmetic only.
Its reason and the runs that led to it are in the design failures (section Cutoff high at slow, -20 C) and the run log (section Replica offset and the chop).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AB1
     - The plan quoted a cutoff of 954.6 kHz at the trip, which is 4.5% low, so most samples would leave the window.
     - high
     - That figure is the continuous trip before the SAR, whose threshold sits half a step high. The trim was re-centred by C_rep's unit count on the trim runs (C_rep at two halves of 40 units). In the CI run of this landing the 48 extracted trim runs gave fc_high from 982.0 to 1043.3 kHz.
     - Trim rows at every corner, temperature end and sample in CI.
   * - AB2
     - The filter's own mismatch (0.67% sigma) and the bias (0.26%) are not touched, so even a perfect replica leaves about 0.72% sigma, against the budget line of ±0.5% at 3 sigma.
     - medium
     - Accepted. The budget line cannot be met by the replica alone, and the trim rows are judged on the eight fixed-seed samples as the specification asks. The sigmas of the experiment came from 16 to 24 samples and are quoted with their count.
     - Trim rows on samples in CI; run log.
   * - AB3
     - With no offset, a chop at -V_th/4 and +V_th/4 with the replica's output capacitance gives a nominal shift of about +2.4% that the plan did not show.
     - medium
     - Seen. With the threshold-to-input ratio exactly 8 the Gm at the trip rose 3.8% against the two-period sequence (bench replica_trip, schematic, tt). C_rep was re-centred by two units a half.
     - Bench replica_trip (run log); trim rows.
   * - AB4
     - Halving vin doubles the offset's share of the ramp, so the residual after a-b-b-a is twice that of keeping vin and doubling C_rep.
     - medium
     - Not built. Doubling C_rep doubles its MIM area in the drawn core. Halving vin was kept, and the residual is judged by the trim rows on samples.
     - Trim rows on samples in CI.
   * - AB5
     - The leak through the replica's output resistance acts over 4T, and its second-order term grows four times.
     - low
     - The offset part cancels. The nominal part moves with the corner and is part of the corner term that the trim rows judge.
     - Trim rows at every corner.
   * - AB6
     - Splitting the two string resistors beside VREF into halves makes the ratio depend on the contact heads, and each half has half the area.
     - low
     - Seen in the first cut: the ratio came out 7.675 with 0.31% sigma (bench bias, 16 samples, tt). Each half is now two full string units in parallel, which gives a ratio of exactly 8 with 0.18% sigma, as before the change.
     - Bench bias (tap_ratio, run log).
   * - AB7
     - The cell's delay at each input reversal loses signal at both chops, and the loss does not cancel.
     - low
     - Part of the nominal shift of AB3, absorbed by centring C_rep, and of the corner term.
     - Trim rows at every corner.
   * - AB8
     - The trim word and cutoff settle after the last decision, and the search, datasheet, logic bench and CI time all grow with the seven-period step.
     - low
     - Datasheet and README give 37 periods and 18.5 us. The logic bench and the reset test check the new sequence. The CI time is printed.
     - Bench logic (rows logic_bench and logic_reset); CI wall time.
   * - AB9
     - The specification describes the replica as charging its capacitor for one clock phase.
     - low
     - The integration was already two whole periods before this change, to make the clock's duty cycle irrelevant. Four periods keep that reading, and the datasheet states the sequence.
     - Rows fc_duty45 and fc_duty55.

Review of the second-phase plan
-------------------------------

The plan for the second phase (the trim at every process crossing, a search fast enough for CI, and the I/Q variant) was given to one fresh reviewer with the specification, the whole plan and the landed design, who worked cases through it by reading and arithmetic only.
PR5 is the CI budget. PR1 to PR4 concern the I/Q variant, which is built on its schematic and run at tt (configuration croleap_iq, bench ``iq``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PR1
     - Mode 0, tt, 8 samples: each ladder's own mismatch is 0.67% sigma of cutoff, so I and Q on one vtune differ by about 0.95% sigma, 1.35 degrees and 0.12 dB sigma at fc, against 1 degree and 0.1 dB on every sample.
     - high
     - The I/Q target is stated at 3 sigma over the samples (0.3 dB, 3 degrees), which needs a per-ladder cutoff sigma of 0.5% or less, from a mismatch breakdown by device and larger dominant devices.
     - Rows iq_gain_match and iq_phase_match (statistic 3sigma, 8 samples, tt). In the CI run of this landing the phase row is met (-1.37 to +1.82 degrees at 3 sigma about the mean) and the gain row is missed at 0.333 dB (0.58 dB on an earlier draw of the samples); it stands in signoff/pending (run log, section I/Q variant at typical). Each ladder's cutoff spreads by about 0.42% sigma in that run. The breakdown by device and the larger devices are not done, because a larger degeneration device raises the phase lead of PR2.
   * - PR2
     - The cells' phase lead, centred out on the low-pass cutoff by C_rep, moves the band-pass centre by about -1.4% and its bandwidth by -2.4%; moving the cross cells' inputs to VREF in mode 0 takes 1.1 to 1.5% of each node with them, so mode 0 trims 1.1 to 1.5% high.
     - high
     - Cross-cell inputs stay on their nodes in both modes; the phase lead nulled in the cell; what remains in a MODE-switched group of MIM units per node, centred in each mode.
     - The cross cells keep their gates on the other ladder's nodes and are turned off through their bias (block cross_bias). The phase lead is not nulled in the cell (pending row iq_phase_lead). Centred on the schematic at tt instead: the mode-1 centre sat 2.8% (high range) and 1.2% (low range) above twice the mode-0 cutoff at a held code, and a mode-1 group of 2, 3 and 2 units a half on N1, NL and N3 brought centre and bandwidth within 1% of twice the mode-0 cutoff (run log, section I/Q variant at typical). Rows centre_high, centre_low, bandwidth_high and bandwidth_low at tt on 8 samples; the corners are pending (iq_corners).
   * - PR3
     - Mode 0, fast: biased cross cells with their inputs at VREF still add noise, 6, 6 and 4 unit cells on N1, NL and N3 instead of 4, 2 and 2, about 1.44 times the amplitude, over 200 uVrms at fast.
     - medium
     - Cross cells powered down in mode 0 with their inputs left on their nodes, a mode-0 noise row at the specification's limit, and loop and start-up rows in both modes.
     - Rows noise_mode0 and noise_mode1, cmfb_pm_iq_n1, cmfb_pm_iq_nl and cmfb_pm_iq_n3 (each the worse of both modes), startup_iq (power-up in mode 0 and in mode 1) and mode_change_iq, at tt on 8 samples. The fast corner is pending (iq_corners).
   * - PR4
     - Reading OUT_I + j·OUT_Q gives 2H at +f and exactly zero at -f for a symmetric design, so image rejection could not fail; a single quadrature tone's cubic product falls at -3·f_IF, outside the band; noise referred to an unstated drive reads 2 times high or low.
     - medium
     - Wanted (V_I + j·V_Q)/2 at +f, direct image conj(V_I - j·V_Q)/2 and mirror (V_I + j·V_Q)/2 at -f, rejection against the larger; two-tone IM3 in band; noise referred to OUT_I under the +f drive; known-answer tests on an ideal complex ladder in both sign orders.
     - croleap_meas/complex_response.py with tests/test_complex_response.py (ideal VCCS ladder pair in both sign orders: centre and bandwidth 2.0 fc, -36.1 dB direct image, the larger of direct image and mirror taken in both orders). Rows image_rejection, im3_mode1 and noise_mode1; im3_mode1 is missed and pending.
   * - PR5
     - 63 croleap searches at a 3-minute unloaded figure already take 24 of the 30 minutes, and a loaded search took 6 to 13 minutes, so the I/Q rows would not fit; the last landing's CI took 6,302 s against a limit of 7,200 s.
     - medium
     - The budget is counted in core-minutes with eight runs in parallel: at most 2.0 minutes for one croleap trim run and 5.4 minutes for one I/Q search, with about 40 core-minutes for the build, the flow, the layout checks and the faults. The search was profiled and cut where the time went (KLU, fewer device instances in the DAC and the drawn core, trtol 7 with a 50 ns step limit), and the planted fault nl_units moved to a row at a held code that needs no search.
     - CI wall time printed by .ci/run and the run times that `make bench-times` prints after each configuration (run log, section Trim run time, extracted core). In the CI run of the previous landing (commit b4d77b8) .ci/run printed 1,217 s, and a trim run took 127 s on average (161 s at most) with eight in parallel against the 2.0 minutes. In the CI run of this landing (commit 93bfba3) .ci/run printed 1,394 s with the I/Q variant in it, and a trim run took 116 s on average (167 s at most; pending row ci_time). The I/Q variant's configuration took 289 s of it; its eight sample runs took 267 to 287 s with eight in parallel, and the search transient in each 101 to 121 s, within the 5.4 minutes (run log, section I/Q variant at typical).

Review of the I/Q build
-----------------------

The built I/Q variant (its cells, bench iq, the complex-response measurements, its configuration and the first CI records) was given to one fresh reviewer, who read it and worked cases by arithmetic only, without simulation.
The signs of the cross cells, the quadrature drive and the definitions of wanted response, direct image and mirror were found right. Seven findings followed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - IQ1
     - Raising MODE connected vbn_x (held at VSS) and vbp_x (held at VDD) to vbn and vbp, which the replica, the comparator and the DAC share. In the records of the first `signoff run signoff/croleap_iq.toml` the filter nodes' common mode jumped by about 420 mV and the replica outputs by about 490 mV, settling in about 2 us, so a change during a search spoils that comparison, while the README said MODE could change at any time.
     - medium
     - vbn is no longer switched (see IQ2), which removes half the kick. MODE must be held during a search, and a new CAL pulse is needed after a change there; the README and the datasheet say so. Separate bias legs for the cross cells, which would remove the kick, are not built.
     - Row mode_change_iq after the trim. A MODE change during a search was not run.
   * - IQ2
     - With tails and cascodes off in mode 0, the cross cells' sources and drains float and reach their leakage level over a time of the order of 0.1 s, so the gate load that the cells put on the other ladder's nodes, and with it the mode-0 cutoff, depends on how long ago MODE fell.
     - medium
     - The tails stay on vbn in mode 0 and only the cascode bias is switched off, so the tails hold the pair's sources at VSS at once. At code 11 the mode-0 cutoff moved by -0.17% (1004.0 to 1002.3 kHz) and mode 1 not at all, so the mode group was kept. The cells' cascode gates now discharge slowly after MODE falls and leave an offset transient of a few mV, which the datasheet states (design failures, section Cross cells that keep their tails after a change of mode).
     - Bench iq_held at code 11, and the mode-0 and mode-1 rows and row mode_change_iq of this landing's CI run (run log, section I/Q variant at typical).
   * - IQ3
     - Referred to OUT_I under the +f drive, uncorrelated noise on the two channels reads at the same level as in mode 0, so the mode-1 limit of 283 uVrms is about 3 dB looser than the density it was set from.
     - low
     - None; the row keeps the plan's limit and referral. Its figure (about 156 uVrms) is under the mode-0 limit of 200 uVrms as well, which the README states.
     - Row noise_mode1.
   * - IQ4
     - Image rejection can hardly fail while centre and bandwidth hold, because the direct image stays above 34 dB and only an input gain mismatch of about 6% brings the mirror near 30 dB.
     - low
     - The mirror alone is printed as mirror_rejection_db and reported. No limit is set on it, because the plan gives none.
     - Bench iq, figure mirror_rejection_db.
   * - IQ5
     - The high-range IM3 window held the image tone at the same level as the two in-band tones, whose cross-modulation lands on the in-band products, so the row did not measure two tones alone.
     - low
     - The image tone is now 20 mVpp, a fifth of the in-band tones, and the function row refers it to its own level.
     - Rows im3_mode1 and function_iq.
   * - IQ6
     - Only channel I's common-mode loops were cut, and only I's offset took part in the check that the search run and the held-code runs drew the same mismatch.
     - low
     - All six node amplifiers are cut in turn, in one run a mode, and each loop row takes the worse channel; both offsets take part in the check.
     - Rows cmfb_pm_iq_n1, cmfb_pm_iq_nl and cmfb_pm_iq_n3; figures draw_i_* and draw_q_* of bench iq.
   * - IQ7
     - The README still said that the I/Q variant was not built, and the mode-0 window for offset and supply current overlapped the first 0.14 us of I's tones.
     - low
     - README mended; the window now ends 0.25 us before the tones.
     - Bench iq.

Finding on the stretch goals
----------------------------

One finding came after the I/Q build, from runs at ff, 1.98 V, -20 C outside the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SG1
     - The documents called both stretch goals met, but the trim ends lowest, and HD3 and noise worst, at ff, 1.98 V, -20 C.
     - low
     - Documents say where the goals fail.
     - None; benches hd3 and noise do not run there.
