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

   IREF, VREF -> bias -> vbn, vbp, vs_rep, taps at +-12.4 mV and +-74 mV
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
     - segmented current DAC (offset 53 units, steps of 4, 6, 9 and 16 units) into the tuning diode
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
     - 974.3
     - 996.9 (median at tt)
     - 1018.1
     - extracted
     - CI of this landing, met on 48 of 48 runs
   * - fc_low
     - -3 dB cutoff, low range, after trim
     - 475 to 525 kHz
     - 488.3
     - 498.5 (median at tt)
     - 509.2
     - extracted
     - CI of this landing, met on 48 of 48 runs
   * - dc_gain
     - DC differential gain, the range further from 0 dB
     - -1 to +1 dB
     - -0.245
     - -0.112 (median at tt)
     - +0.009
     - extracted
     - CI of this landing, met
   * - atten_3fc
     - attenuation at 3 fc, high range
     - at least 26 dB
     - 28.48
     - 28.67 (median at tt)
     - 28.88
     - extracted
     - CI of this landing, met
   * - hd3
     - 200 mVpp at 100 kHz, the worse range
     - at most -40 dBc
     - -53.97
     - -50.45
     - -50.10
     - extracted
     - CI of this landing, met, stretch met at the locked corners, fails at ff, 1.98 V, -20 C
   * - noise
     - input-referred, 10 kHz to 1 MHz, high range, estimate from .noise at the held code
     - at most 200 uVrms
     - 110.4
     - 124.8
     - 139.9
     - extracted
     - CI of this landing, met, stretch met at the locked corners, fails at ff, 1.98 V, -20 C
   * - idd
     - supply current after trim, CLK running, from a transient
     - at most 1.4 mA
     - –
     - 0.670
     - –
     - schematic
     - CI of this landing, met, tt only
   * - function_tt, function
     - whole circuit from power-up through the trim logic, gain at 1 MHz against 100 kHz, high range
     - -3.73 to -2.42 dB
     - -3.169
     - -3.026
     - -3.026
     - schematic
     - CI of this landing, met
   * - startup
     - common-mode error of any node 5 us after the supply ramp
     - 0 to 50 mV
     - 1.55
     - 1.55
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
     - 49.1
     - 55.1 / 56.3
     - 60.9
     - schematic
     - CI of this landing, met
   * - bias_follower_pm
     - phase margin, follower that makes vs_rep, DAC codes 0 and 31
     - at least 45 deg
     - 64.4
     - 66.7
     - 71.5
     - schematic
     - CI of this landing, met
   * - bank_switch
     - N1 bank switches, low range, differential
     - at most 200 Ohm
     - 37.0
     - 91.0
     - 182.5
     - schematic
     - CI of this landing, met
   * - dc_gain_cm_high, dc_gain_cm_low
     - DC gain with the input common mode at VREF + 10 mV and VREF - 10 mV, tt
     - -1 to +1 dB
     - -0.419
     - –
     - +0.282
     - extracted
     - CI of this landing, met
   * - fc_duty45, fc_duty55
     - fc_high after a trim at 45% and 55% CLK duty, tt, two samples
     - 950 to 1050 kHz
     - 983.8
     - 991.6
     - 999.5
     - extracted
     - CI of this landing, met
   * - model_fc
     - cutoff of the Verilog-A model against the transistors, same corner and code, high range
     - at most 3%
     - 0.36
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

Every locked row is met in the CI run of this landing. The stretch goals are met at the three locked corners (noise_stretch by 0.1 uVrms at fast) and fail at ff, 1.98 V, -20 C, where the trim ends at its lowest codes (runs outside the project's benches, whose figures are not given here; design review, section Finding on the stretch goals).
HD3 and noise worsen as the trim code falls, so both are worst at fast and cold, where the search ends lowest.

All 48 trim runs lie within ±4% in both ranges, fc_high from 974.3 to 1018.1 kHz and fc_low from 488.3 to 509.2 kHz on the extracted core.
The medians of the corners run from 994.3 kHz (tt, -20 C) to 1007.5 kHz (fast, 85 C), and the searches end at codes 3 to 28, so every search keeps at least two codes to each rail.
A random term of 0.48% (sigma) follows each sample through every corner on these draws (signoff/pending, replica_random_term).
The replica's corner and supply terms were found in its phase changes and mended there (design failures, section Corner and supply terms in the replica's phase changes). The cutoff at the replica's continuous trip moves by -0.8% from 1.62 V to 1.98 V, and lies within -1.0% and +1.5% of tt at the locked corners and the crossings (bench corner_term, extracted core, nominal devices; run log, section Corner term at its cause).
Outside CI, the four crossings on the eight fixed-seed samples (ss, 1.62 V, -20 C and ss, 1.98 V, 85 C with res and cap low; ff, 1.62 V, 85 C with res and cap low; ff, 1.98 V, -20 C with res and cap high) give fc_high from 973.8 to 1026.1 kHz and fc_low from 486.0 to 516.2 kHz on the extracted core, all within ±4% (run log, section Crossings after the mend).

The logic bench and the reset test ran in the CI run of this landing (bench logic): no failure in 29,039 checks of the closed-loop bench and no unknown output in 491 checks of the reset test.

Response
--------

.. image:: response.png
   :alt: Gain and group delay of both ranges after trim at tt

Gain and group delay of both ranges after the trim at tt (code 15), from the Verilog-A model with its parameters from the tt block runs on the core of this landing (model, `make model-records model-plots`, outside CI).
The group delay is 321 ns at low frequency and peaks at 443 ns near 813 kHz in the high range, and 638 ns and 874 ns near 407 kHz in the low range (run log, section Records from the model).
Written to doc/response.png by doc/plot_response.py.

Trim procedure
--------------

The replica cell, driven with 24.7 mV from the ±12.4 mV taps, charges C_rep for four clock periods.
The search adjusts the code until the ramp just reaches the threshold (the ±74 mV taps, six times the input), so the trimmed cutoff is set by the clock period, a resistor ratio and a capacitor ratio.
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
The search ended at code 11, and the ramp passed the threshold by 27.3, -21.5, 4.7, -7.9 and -1.5 mV at the five decisions.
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
     - 30.62
     - 69.48
     - 3.80%
     - 1.95%
   * - ss, 1.62 V, 85 C, res and cap high
     - 26.29
     - 58.49
     - 3.73%
     - 1.88%
   * - ff, 1.98 V, -20 C, res and cap low
     - 35.45
     - 80.80
     - 3.84%
     - 1.96%

The quantisation step of 2 to 3.8% is one-sided, because the SAR ends on the code below the crossing, so the trim sits on average about half a step below the replica's continuous trip, which C_rep is centred for.

When to trim
~~~~~~~~~~~~

- After every power-up, with CAL held high until VDD, VREF and IREF have settled.
- After a change of temperature. With the code held, the cutoff falls by about 0.29% a degree below 27 C and 0.23% a degree above it, in both ranges (table below). A trim that ends 2% inside the window therefore holds ±5% for about 7 C either way, so the trim must be run again after any larger change of temperature.
- After a change of supply. At a held code the unit Gm, and with it the cutoff, rises by 3.1 to 3.3% from 1.62 V to 1.98 V at tt (bench gm_code, schematic, run log, section Supply and corner terms, continuous).

A change of RANGE needs no trim, because the replica never sees the banks.

.. list-table:: Cutoff with the code held after a trim at tt, 27 C (code 15), outside CI (`make model-drift`)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Temperature
     - High range, extracted (kHz)
     - Against 27 C
     - High range, model (kHz)
     - Low range, extracted (kHz)
   * - -20 C
     - 1139.0
     - +13.8%
     - 1134.5
     - 570.3
   * - 0 C
     - 1075.3
     - +7.5%
     - 1071.2
     - 538.3
   * - 27 C
     - 1000.5
     - 0
     - 996.2
     - 500.6
   * - 50 C
     - 943.5
     - -5.7%
     - 939.5
     - 472.0
   * - 85 C
     - 866.7
     - -13.4%
     - 863.4
     - 433.6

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
With CLK running after the trim and no input, the output carries a spur at 2 MHz of less than 2 nV differential and 0.1 uV in common mode, less than 15 nV referred to the input through the third-order Butterworth magnitude at 2 MHz for the measured cutoff, about 18 dB (bench system, schematic with an ideal supply source and no package, eight fixed-seed samples at tt, outside CI; run log, section Spur at CLK after the trim). The nominal circuit of the CI run is symmetric and cancels the differential spur to below 1 nV.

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
  A search that ends at code 0 or 31 prints code_at_rail = 1 in the trim benches, because the Gm needed may lie beyond the DAC range and the cutoff may be short of its target. No search of the CI run or of the crossings ends there: the codes run from 3 to 28 (see Figures).

Layout
------

.. image:: layout.png
   :alt: Drawn core

The core drawn by layout/croleap_core.py (written by doc/plot_layout.py, `make layout-plot`).


Its area is 169,560 um2 in the CI run of this landing, against a goal of 170,000 um2.

.. image:: trim_logic_layout.png
   :alt: Routed trim logic

The trim logic routed in the stock sky130_fd_sc_hd flow (written by doc/plot_trim_logic.py, `make trim-logic-plot`).

I/Q variant
-----------

croleap_iq holds two Croleap ladders on one trim, with sixteen cross cells that make the pair a complex band-pass filter in mode 1 (README, section I/Q variant, for its block diagram and pins).
It is a schematic, run at tt only, and every figure below comes from `signoff run signoff/croleap_iq.toml` in the CI run of this landing (commit 93bfba3), on eight fixed-seed samples, schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Mode
     - Response
     - Figures after trim, tt
   * - 0 (MODE low)
     - two third-order Butterworth low-pass channels, I and Q, on one code
     - fc 970.9 to 1017.2 kHz (high range) and 486.6 to 509.4 kHz (low range); I against Q from DC to fc -0.22 to +0.33 dB and -1.37 to +1.82 degrees at 3 sigma about the mean; 1.06 to 1.16 mA
   * - 1 (MODE high)
     - complex band-pass, passband fc to 3 fc for I leading Q by 90 degrees
     - centre 1955 to 2036 kHz and bandwidth 1952 to 2034 kHz (high range), 974 to 1015 kHz and 974 to 1017 kHz (low range); image rejection 35.8 to 36.2 dB; 1.90 to 2.07 mA

In mode 1 a signal at +f is one in which Q lags I by 90 degrees, and its image at -f, in which Q leads I, is attenuated by the low-pass prototype at twice the IF, 36.1 dB for an exact pair.
Two in-band tones of 100 mVpp give in-band intermodulation of -35.3 to -33.2 dBc, which misses the variant's goal of -42.5 dBc (design failures, section In-band IM3 in the band-pass mode).
The gain match of I and Q misses its goal of 0.3 dB at 3 sigma (0.333 dB).

MODE must be held during a search. A change switches the cross cells' cascode bias line against vbp, which the replica, the comparator and the DAC share, and the kick can spoil the comparison under way, so a new CAL pulse is needed after it. A MODE change during a search was not run.
Once TRIM holds, MODE can change at any time. The trim does not depend on it, since the replica sees neither the cross cells nor the banks, and the code is kept. The node common modes are within 16 mV of VREF 5 us after MODE rises and 2.5 us after it falls (row mode_change_iq).
After MODE falls, the cross cells' cascode gates discharge through their own bias diodes, and until they have, the cells draw current from the nodes. The differential offsets of the outputs were up to 6.7 mV away from their settled values between 0.75 and 2.75 us after a fall (eight samples at tt, an earlier arrangement of bench iq), and how long the transient lasts was not measured.
