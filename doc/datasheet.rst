Croleap datasheet
=================

Croleap is a third-order Gm-C Butterworth low-pass filter for one I or Q channel of a zero-IF receiver on SKY130.
It has two ranges, 1.00 MHz (RANGE = 0) and 500 kHz (RANGE = 1), and a start-up trim that sets the cutoff against the 2 MHz bench clock.

- The filter is a leapfrog simulation of a doubly terminated ladder (shunt C1, series L2, shunt C3) made of seven identical Gm cells. The input cell is doubled to remove the 6 dB termination loss.
- One tuning voltage (vtune) sets the triode degeneration of every cell, so all poles move together.
- The low range switches an equal capacitor bank onto every node, with Gm unchanged, so one trim serves both ranges.
- The trim compares a replica integrator with the clock. A 5-bit SAR in SystemVerilog (croleap_trim) steps a current DAC that makes vtune.

Every figure below names its netlist (model, schematic or extracted) and its run.
Extracted means the drawn core (capacitance-only extraction) with the comparator, DAC, bias and logic boundary as schematic.

Block diagram
-------------

::

               +-----+          +-----+          +-----+
   INP/INN --->| gin |--+-> N1 ->| gl2 |--+-> NL ->| gl4 |--+-> N3 ---> OUTP/OUTN
               +-----+  | (C1)  +-----+  | (CL)  +-----+  | (C3)
        gt1: N1 -> N1 (-)  gl1: NL -> N1 (-)  gl3: N3 -> NL (-)  gt3: N3 -> N3 (-)

   IREF, VREF -> bias -> vbn, vbp, vs_rep, taps at +-12.5 mV and +-100 mV
   taps -> replica Gm + C_rep -> StrongARM -> croleap_trim -> TRIM[4:0] -> trim_dac -> vtune (every cell)
   RANGE -> capacitor banks (the low range adds an equal bank to every node)

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Contents
   * - gm_cell, gm_pair, cmfb_amp
     - degenerated nfet_01v8_lvt pair with cascoded loads, and one common-mode amplifier a filter node that drives the loads of every cell on it
   * - cap_bank_n1, cap_bank_nl, cap_bank_n3
     - node capacitor and its low-range bank (MIM arrays of one 5 um unit, pfet_01v8_lvt transmission gates)
   * - replica, crep_array
     - replica cell, replica capacitor C_rep, precharge switches and chopper
   * - strongarm
     - always-on preamplifier comparing each plate with its own threshold tap in degenerated standard-Vt pairs, StrongARM latch
   * - trim_dac
     - segmented current DAC (offset 63 units, steps of 4, 6, 9 and 13 units) into the tuning diode
   * - bias
     - IREF mirrors, source-voltage replica (vs_rep), reference string on VREF
   * - croleap_trim
     - SAR logic, co-simulated through d_cosim, with sky130_fd_sc_hd buffers on every logic input and output
   * - croleap_core
     - the drawn part: seven cells, their common-mode amplifiers, the three banks and the replica with C_rep

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 40 34

   * - Pin
     - Kind
     - Description
     - Limits
   * - VDD, VSS
     - supply
     - 1.8 V supply
     - 1.62 to 1.98 V, -20 to 85 C
   * - INP, INN
     - analog in
     - differential input from the mixer
     - common mode VREF ± 10 mV, 200 mVpp differential nominal, 1 kOhm a side in the testbenches
   * - OUTP, OUTN
     - analog out
     - filtered differential output, common mode VREF
     - load at most 0.5 pF a side
   * - VREF
     - analog in
     - 0.90 V common-mode reference and centre of the threshold string
     - source of at most 1 kOhm with at most 1 nF, rising with VDD
   * - IREF
     - analog in
     - bias current, sourced into the pin
     - 10 uA, rising with VDD
   * - CLK
     - digital in
     - trim clock, to whose frequency the trimmed cutoff is proportional
     - 2.000 MHz, duty 45 to 55%, VDD levels
   * - CAL
     - digital in
     - high resets the trim logic to code 10000, and the falling edge starts a search
     - glitch-free, and high from power-up until VDD, VREF and IREF have settled
   * - RANGE
     - digital in
     - 0 selects 1.00 MHz, 1 selects 500 kHz
     - may change at any time
   * - TRIM[4:0]
     - digital out
     - trim code (TRIM[4] is the MSB)
     - 1 pF load in the testbenches

.. list-table:: Trim register
   :header-rows: 1
   :widths: 14 14 72

   * - Bits
     - Reset
     - Meaning
   * - TRIM[4:0]
     - 10000
     - DAC code. A higher code gives more DAC current, a higher Gm and a higher cutoff. It holds from the end of a search until CAL rises.

Normal operation
----------------

At power-up CAL is held high while VDD, VREF and IREF rise.
The testbenches release it 5 us after the ramp ends.
The search runs on CLK and ends 37 periods later, after which TRIM holds and the filter is trimmed in both ranges.
CLK can then keep running or stop.
RANGE selects the cutoff at any time.

Figures
-------

The figures come from the CI run of the landing (`make test`, `signoff run signoff/croleap.toml`) at the three locked corners: tt (1.80 V, 27 C), slow (ss, 1.62 V, -20 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low).
The trim rows (fc_high, fc_low, dc_gain, atten_3fc) ran at each corner at -20 C and 85 C on eight fixed-seed mismatch samples, 48 runs in all, and the loop rows at each corner at both temperature ends.
Typical is the tt figure, or the median of the 16 runs at tt for the trim rows.
The run's spec/values.csv labels every figure schematic, because a configuration of kind models does not know which netlist a command bench includes. The benches marked extracted print core_extracted = 1 in each run's log.

.. list-table:: Figures of both ranges
   :header-rows: 1
   :widths: 16 22 12 9 9 9 10 13

   * - Row
     - Condition
     - Limit
     - Min
     - Typ
     - Max
     - Netlist
     - Run, status
   * - fc_high
     - -3 dB cutoff, high range, after trim
     - 950 to 1050 kHz
     - 965.4
     - 982.7 (median at tt)
     - 1039.3
     - extracted
     - CI of this landing, met on 48 of 48 runs
   * - fc_low
     - -3 dB cutoff, low range, after trim
     - 475 to 525 kHz
     - 485.3
     - 494.8 (median at tt)
     - 521.0
     - extracted
     - CI of this landing, met on 48 of 48 runs
   * - dc_gain
     - DC differential gain, the range further from 0 dB
     - -1 to +1 dB
     - -0.212
     - -0.080 (median at tt)
     - +0.059
     - extracted
     - CI of this landing, met
   * - atten_3fc
     - attenuation at 3 fc, high range
     - at least 26 dB
     - 28.51
     - 28.69 (median at tt)
     - 28.93
     - extracted
     - CI of this landing, met
   * - hd3
     - 200 mVpp at 100 kHz, the worse range
     - at most -40 dBc
     - -54.96
     - -50.13
     - -49.77
     - extracted
     - CI of this landing, met, stretch (-46 dBc) met too
   * - noise
     - input-referred, 10 kHz to 1 MHz, high range, estimate from .noise at the held code
     - at most 200 uVrms
     - 108.4
     - 126.1
     - 141.4
     - extracted
     - CI of this landing, met, stretch (140 uVrms) missed
   * - idd
     - supply current after trim, CLK running, from a transient
     - at most 1.4 mA
     - –
     - 0.669
     - –
     - schematic
     - CI of this landing, met, tt only
   * - function_tt, function
     - whole circuit from power-up through the trim logic, gain at 1 MHz against 100 kHz, high range
     - -3.73 to -2.42 dB
     - -3.610
     - -3.539
     - -3.539
     - schematic
     - CI of this landing, met
   * - startup
     - common-mode error of any node 5 us after the supply ramp
     - 0 to 50 mV
     - 1.54
     - 1.54
     - 1.61
     - schematic
     - CI of this landing, met
   * - cmfb_pm
     - phase margin, common-mode loop on N1
     - at least 45 deg
     - 76.21
     - 78.2
     - 79.98
     - schematic
     - CI of this landing, met
   * - cmfb_pm_nl, cmfb_pm_n3
     - phase margin, loops on NL and N3
     - at least 45 deg
     - 61.7
     - 66.3 / 66.0
     - 69.6
     - schematic
     - CI of this landing, met
   * - cmfb_pm_replica_integrate, cmfb_pm_replica_short
     - phase margin, replica loop while integrating and while shorted
     - at least 45 deg
     - 49.2
     - 55.3 / 56.3
     - 61.0
     - schematic
     - CI of this landing, met
   * - bias_follower_pm
     - phase margin, follower that makes vs_rep, DAC codes 0 and 31
     - at least 45 deg
     - 64.7
     - 66.8
     - 71.3
     - schematic
     - CI of this landing, met
   * - bank_switch
     - N1 bank switches, low range, differential
     - at most 200 Ohm
     - 36.9
     - 90.9
     - 182.4
     - schematic
     - CI of this landing, met
   * - dc_gain_cm_high, dc_gain_cm_low
     - DC gain with the input common mode at VREF + 10 mV and VREF - 10 mV, tt
     - -1 to +1 dB
     - -0.424
     - –
     - +0.285
     - extracted
     - CI of this landing, met
   * - fc_duty45, fc_duty55
     - fc_high after a trim at 45% and 55% CLK duty, tt, two samples
     - 950 to 1050 kHz
     - 980.2
     - 983.8
     - 987.5
     - extracted
     - CI of this landing, met
   * - model_fc
     - cutoff of the Verilog-A model against the transistors, same corner and code, high range
     - at most 3%
     - 0.37
     - 0.43
     - 0.44
     - model against extracted
     - CI of this landing, met
   * - model_cl_c1
     - CL/C1 of the node capacitances that the model reads, high range, code 16
     - 1.89 to 2.05
     - 1.932
     - 1.954
     - 1.972
     - extracted
     - CI of this landing, met
   * - logic_bench
     - failed checks of the closed-loop trim bench (RTL in Verilator with a behavioural replica)
     - 0
     - 0
     - 0
     - 0
     - RTL
     - CI of this landing, met
   * - logic_reset
     - unknown outputs after reset (Icarus)
     - 0
     - 0
     - 0
     - 0
     - RTL
     - CI of this landing, met
   * - flow_route
     - routing violations of the trim logic in the stock sky130_fd_sc_hd flow
     - 0
     - 0
     - 0
     - 0
     - routed logic
     - CI of this landing, met
   * - flow slack rows
     - worst setup and hold slack, slow and fast Liberty one at a time, 5% derate
     - at least 0 ns
     - 0.111 (hold, fast)
     - –
     - 9.908 (setup, fast)
     - routed logic
     - CI of this landing, met (setup 9.803 and hold 0.397 ns at slow)

Every locked row except the stretch goal noise_stretch is met in the CI run of this landing.

- noise_stretch misses at fast by 1.4 uVrms. It is a stretch goal and gates nothing.
- Outside CI, on the previous landing's extracted core (run log, section Crossings on the fixed-seed samples), the crossing ss, 1.62 V, -20 C with res and cap low misses fc_high on 6 of 8 samples (up to 1070.6 kHz) and fc_low on 7 (up to 542.1 kHz). The crossing ff, 1.62 V, 85 C with res and cap low misses fc_low on one sample (526.3 kHz). signoff/pending lists both.

All 48 trim runs lie inside both windows, but the corner term is still there: the medians of the corners run from 980.0 kHz (fast, -20 C) to 1009.3 kHz (slow, -20 C) on the extracted core. The runs keep 1.0% to the top of the fc_high window (slow, -20 C, sample 8, 1039.3 kHz) and 1.6% to its bottom (fast, -20 C, sample 3, 965.4 kHz), after the node arrays were re-centred by about -1% for the samples that this landing's DAC and layout drew anew (design failures, section Cutoff over the window on the new draws).
A random term of about 0.83% (sigma) follows each sample through every corner on these draws, against 0.55% on the previous landing's and 1.6% with the two-period integration (run log, sections Trim at the corners after the run-time changes and Replica offset and the chop).
The corner term has a supply part, in which the Gm at which the replica trips falls 1.8 to 2.8% from 1.62 to 1.98 V (bench replica_trip, schematic), and a part of the replica against the filter's nodes: the replica follows its own MIM array within 1.5%, while the filter's nodes, of which about 15% is wiring and device capacitance, move less than the MIM.
Neither part is mended (design failures, section Cutoff high at slow, -20 C), and signoff/pending lists both.
At fast, -20 C two of the eight searches end at code 0 (code_at_rail = 1), at 972.0 and 994.6 kHz.

The logic bench and the reset test ran in the CI run of this landing (bench logic): no failure in 29,039 checks of the closed-loop bench and no unknown output in 491 checks of the reset test.

Response
--------

.. image:: response.png
   :alt: Gain and group delay of both ranges after trim at tt

Gain and group delay of both ranges after the trim at tt, from the Verilog-A model with its parameters from the tt block runs (model).
The picture was made on the previous landing's core (5 um fingers, node arrays one unit a half smaller) and was not made again.
Written to doc/response.png by doc/plot_response.py (`make model-plots`).

Trim procedure
--------------

The replica cell, driven with 25 mV from the ±12.5 mV taps, charges C_rep for four clock periods.
The search adjusts the code until the ramp just reaches the threshold (the ±100 mV taps), so the trimmed cutoff is set by the clock period, a resistor ratio and a capacitor ratio.
One comparison takes seven CLK periods, and a search makes five of them, one per bit from TRIM[4] down.

.. list-table:: One SAR step
   :header-rows: 1
   :widths: 18 14 68

   * - Phase
     - CLK periods
     - Action
   * - precharge
     - 2
     - C_rep is disconnected from the replica and charged to -(vthp - vthn) from the taps. The replica outputs are shorted, and vtune settles to the trial code.
   * - integrate
     - 4
     - The replica drives C_rep, one period straight, two with its input and the capacitor connection reversed (chop) and one straight again. The replica offset cancels, and so does the charge that the chop shares between the plates and the replica's own output capacitance, because the offset moves the plates by equal and opposite amounts at the two chops. Every part is a whole number of periods, so the duty cycle does not matter.
   * - decide
     - 1
     - The plates hold, and the chop is already off. The comparator clock rises at the falling CLK edge in the middle of the period, and the next rising edge writes the bit and starts the next precharge.

Counting rising CLK edges from the falling edge of CAL, edges 1 and 2 clear the CAL synchroniser, the first step starts at edge 3, and the bits are written at edges 10, 17, 24, 31 and 38.
The search therefore takes 37 periods from the first edge to the 38th (18.5 us at 2 MHz), and TRIM is final 18.5 to 19 us after CAL falls, depending on the clock phase.
During a search vtune follows the trial codes, so the filter output must not be used until TRIM holds.

.. image:: trim_search.png
   :alt: Replica capacitor voltage, threshold and trim code through one search

One search at tt on the schematic with nominal devices, outside CI (bench trim_record, `make trim-search-plot`). The picture is written by doc/plot_trim_search.py.
The search ended at code 8, and the ramp passed the threshold by 57.1, -1.9, 29.6, 14.4 and 6.4 mV at the five decisions.
The threshold sags while C_rep precharges from the taps and recovers before the decision.

Gm against code
~~~~~~~~~~~~~~~

.. image:: gm_code.png
   :alt: Unit Gm against trim code at tt and at the two range corners

Unit Gm against code on the schematic, outside CI (bench gm_code, `make gm-code-plot`). The picture is written by doc/plot_gm_code.py.

.. list-table:: Gm range of the DAC (schematic, bench gm_code, outside CI)
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Corner
     - Code 0 (uS)
     - Code 31 (uS)
     - Largest step
     - Smallest step
   * - tt, 1.80 V, 27 C
     - 33.43
     - 68.51
     - 3.14%
     - 1.76%
   * - ss, 1.62 V, 85 C, res and cap high
     - 28.65
     - 57.77
     - 3.09%
     - 1.61%
   * - ff, 1.98 V, -20 C, res and cap low
     - 38.74
     - 79.66
     - 3.17%
     - 1.76%

The quantisation step of about 3% is one-sided, because the SAR ends on the code below the crossing.

When to trim
~~~~~~~~~~~~

- After every power-up, with CAL held high until VDD, VREF and IREF have settled.
- After a change of temperature. With the code held, the cutoff falls by about 0.3% a degree below 27 C and 0.24% a degree above it, in both ranges (model, `make model-drift` at tt with the code 12 found at 27 C, run log, section Records from the model; made on an earlier core and not made again). A trim that ends 2% inside the window therefore holds ±5% for about 7 C either way, so the trim must be run again after any larger change of temperature.
- After a change of supply. At a held code the unit Gm, and with it the cutoff, rises by 3.1 to 3.3% from 1.62 V to 1.98 V at tt (bench gm_code, schematic, run log, section Supply and corner terms, continuous).

A change of RANGE needs no trim, because the replica never sees the banks.

CAL timing
~~~~~~~~~~

CAL high resets the logic at once to code 10000 with PRE high.
The logic has no minimum CAL width, and a pulse of any width resets it.
CAL must be free of glitches, because a glitch after a trim restarts the search, so TRIM drops to 10000 and the cutoff follows the trial codes for the 18.5 us of a search.
CAL must stay high until supply and references have settled. With CAL low at power-up the registers wake in an arbitrary state and the filter is not trimmed.

Clock
~~~~~

CLK must run at 2.000 MHz with a duty cycle from 45% to 55%.
The trimmed cutoff is proportional to the clock frequency, so a frequency error goes into fc one for one.
The duty cycle has no first-order effect, because every part of the integration is a whole number of periods (rows fc_duty45 and fc_duty55 above).

Special cases
-------------

CAL during a search
  A CAL pulse at any point resets the logic and restarts the search from its falling edge. The logic bench pulses CAL after every edge of a search, in both halves of the period and with widths from 1 ns up.

Stopped clock
  Every output holds while CLK stands still, in a search and after it. A stop while INTG is high lengthens that integration and clears its trial bit, so the code ends low unless that bit was to be cleared anyway. A stop in any other phase leaves the result right. The next CAL pulse, with the clock running, mends a spoiled search. In the logic bench (bench logic, RTL with a behavioural replica whose plates do not leak, in CI) 40 of 160 stops spoiled the code. Stops were not run on the transistor circuit. Once TRIM holds, CLK can stop for good, as it does in the HD3 runs after the search.

RANGE change
  The banks switch at once and the code is kept. The settling of the output after a change was not simulated.

Input common mode out of range
  The limits hold for an input common mode within VREF ± 10 mV (rows dc_gain_cm_high and dc_gain_cm_low, extracted). At a fixed vtune a cell's Gm follows its input common mode at about -0.4% a mV (run log, section Supply and corner terms, continuous), and only the input cell sees the mixer's common mode, so the DC gain moves with it. The cases at VREF ± 100 mV are run by benches trim_cm_high_reported and trim_cm_low_reported (schematic, `make review-runs`) and reported only.

Code at a rail
  A search that ends at code 0 or 31 prints code_at_rail = 1 in the trim benches, because the Gm needed may lie beyond the DAC range and the cutoff may be short of its target. This happens at fast, -20 C (see Figures).

Layout
------

.. image:: layout.png
   :alt: Drawn core

The core drawn by layout/croleap_core.py (written by doc/plot_layout.py, `make layout-plot`).


Its area is 167,264 um2 (about 482 by 347 um) in the CI run of this landing.

.. image:: trim_logic_layout.png
   :alt: Routed trim logic

The trim logic routed in the stock sky130_fd_sc_hd flow (written by doc/plot_trim_logic.py, `make trim-logic-plot`).
