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
     - Two whole periods of integration chopped at the middle rising edge, five periods a SAR step.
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
     - Benches ``replica_trip`` and ``gm_code`` at tt (run log); row fc_high on the 16 fixed-seed samples at tt in CI. The drop of the trimmed cutoff at the slow and fast corners is still open (signoff/pending).
   * - SR3
     - Power-up with CAL low never trims the filter, and the registers can wake in hold with any code.
     - medium
     - The pin table and datasheet state that CAL must be high from power-up until 5 us after VDD, VREF and IREF settle, for at least three CLK periods, before it falls.
     - The minimum CAL pulse is to be checked in the self-checking logic bench, which is not built yet and is listed in signoff/pending.
