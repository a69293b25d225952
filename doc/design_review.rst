Plan review
===========

The plan was read against the specification by reviewers outside the design, who worked concrete
cases through it by hand and with behavioural loop models. A second reading added five more cases.
Each finding below keeps its failing case in short, the fix that the design carries, and the run
that covers it. Status is what the runs listed under "Covered by" showed; "open" means that the
covering run does not exist yet or does not yet pass.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - Coefficients were searched for comparator latency alone. Each closed integrator adds about
       1/(2 pi f_u) of delay, and with OTA1 at 350 MHz and OTA2 at 700 MHz the old k1 = 0.95,
       k2 = 1.7 lose SNDR at ss and let the ff quantizer input reach 2.6 FS_q.
     - serious
     - Both integrator lags are in the coefficient search (k1 = 0.85, k2 = 1.4). OTA1 is designed
       for a loop UGF near 1 GHz at tt, integrator 2 for a closed-loop bandwidth near 1 GHz.
     - ota1 and ota2 benches; model_sndr once the model exists
     - open: OTA1 loop UGF 841 MHz and OTA2 548 MHz at tt, every ota row met on the schematic. The loop still had too much delay and ran in a limit cycle, so the coefficients moved to k1 = 0.57 and k2 = 1.2 (see the design notes). model_sndr not built
   * - 2
     - With FS_q = +-0.3 V the outer comparators decide with their input pairs steered fully, so
       gm at the threshold is a few percent, the trim LSB grows to volts, and comparators 6 and 7
       never fire at +250 mV.
     - serious
     - FS_q was set to +-0.15 V (outer threshold 128.6 mV) and later widened to +-0.225 V for loop
       stability. Each preamplifier pair compares one input with one reference (inp with refp,
       inn with refn), so both pairs are balanced at every comparator's trip point.
     - latency and offset benches on comparator 7; dc_code at +-250 mV
     - closed at tt: dac_latency 0.52 ns and dc_code_tt at +-250 mV. FS_q later moved to +-0.225 V (outer threshold 193 mV) to cut the loop gain; both pairs stay balanced at every trip point
   * - 3
     - Calibration switches in series with the loop signal. At ss_cold a transmission gate near
       0.52 V is about 0.5 MOhm and delays the preamplifier input by 2.5 T.
     - serious
     - No switch in the signal path. During trim both integrators are reset and cal moves each
       reference pair to the centre tap, a DC node.
     - latency bench through the real input path; offset bench
     - closed: latency through the real input path 0.52 ns at tt; offset trimmed at zero input
   * - 4
     - An overload burst leaves the quantizer in a clipped limit cycle for thousands of clocks,
       which only a new trim clears.
     - serious
     - Planned: the logic detects a run of extreme codes and pulses hold for 2 clocks, keeping the
       trim. Not built in this cut.
     - model test and logic bench, both to come
     - open
   * - 5
     - A PMOS input pair at vcm = 0.45 V has no headroom at ss_cold, and a rail-to-rail switch
       drive sets the node under the DAC switch.
     - serious
     - vcm = 0.6 V and NMOS input pairs with L near 1 um in both OTAs. The DAC switches are driven
       rail to rail in this cut and work in triode (NMOS) and saturation (PMOS) with the headroom
       shown in the design notes.
     - ota1 and ota2 at ss_cold; headroom_bias at ss_cold; dc_code at ss_cold
     - open: ota rows met at ss_cold; DAC switches are driven rail to rail, not from low-swing drivers; dc_code at ss_cold reads 5.58 % of FS at +-250 mV
   * - 6
     - The DAC mismatch budget took the median of one draw. With 0.25 % unit sigma, 12 % of seed
       sets fail 56 dB at ss.
     - serious
     - Unit sources are sized by area for 0.15 % (450 um2 NMOS, 800 um2 PMOS per cell).
     - model_sndr with four samples, to come
     - open
   * - 7
     - CI time did not close: offset runs of 560 clocks and repeated modulator runs made about
       290 CPU minutes.
     - serious
     - The offset bench uses a short tracking servo; the modulator bench will run the model at the
       same corner and input itself; faults aim at short rows.
     - wall time printed by .ci/run
     - open: a modulator run takes about 17 CPU minutes and an offset run about 65 s
   * - 8
     - The DC error budget left out the 50 Ohm source, which reads 0.6 % low against 8 kOhm.
     - moderate
     - The benches drive the input through 50 Ohm per side and the budget carries 1.7 mV for it.
     - dc_code, model_agreement
     - open: every bench drives through 50 Ohm, and the dac_gain bench gives a full scale of 498.4 mV through it at tt; the model is not built
   * - 9
     - Resetting integrator 2 with a switch across Rz and C2 shorts its common-mode level shift.
     - moderate
     - Planned as differential resets. Built instead as one PMOS switch per capacitor and a
       180 Ohm switch from each OTA2 summing node to the opposite output, because a differential
       switch leaves the OTA without feedback and its outputs run apart.
     - startup bench with the integrators held; dc_code after the release from trim
     - open: per-capacitor switches instead (see below); the common mode moves to vcmq during hold and returns in about 22 ns
   * - 10
     - The search always stops on one side, so the residual lies in [-1 LSB, 0).
     - moderate
     - A half-LSB unit, on only while cal is low, centres the residual to +-0.5 LSB.
     - offset bench; logic bench checks the final codes against a model of the search
     - closed: offset after trim at most 3.5 mV over 20 samples at tt; logic bench passes
   * - 11
     - Every unit current copies vref/R_ref, so reference noise reaches the output in proportion to
       the code, about 52 nV/rtHz at seven ones.
     - moderate
     - RC filters (10 kOhm with over 50 pF of gates, near 300 kHz) on the DAC mirror gates. The
       noise bench holds the idle code of four ones.
     - noise bench; bias and startup benches with the filters in place
     - closed: noise 27.2 to 34.3 nV/rtHz over the four corners at the idle code

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 20 8

   * - #
     - Case
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - Rz with OTA2's input capacitance puts a feedback pole near 135 MHz, so integrator 2 cannot
       reach 1 GHz with 45 deg of margin.
     - Held. The first OTA2 crossed at 389 MHz with 46 deg (42.7 at ff_cold). R2 and Rz were cut
       and C2 raised by 3, and the OTA2 pair shortened to 0.35 um: 750 MHz and 56 deg.
     - ota2 bench
     - fixed
   * - 2
     - The SR latches drive the DAC directly, so a latch delay that depends on overdrive becomes a
       charge error, which the model's fixed latency leaves out.
     - Held in part. The latency bench stepped to overdrives of 1 to 43 mV at tt gives
       delay = a - tau ln(overdrive) with tau = 34 ps, so 34 ps rms for an overdrive uniform over
       0 to 43 mV. That is 0.054 % of FS in band, 59 dB below a -3 dBFS tone, and about 55 dB
       with the 57.3 dB budget. A retiming latch and the model's delay curve are not built yet.
     - latency bench at one overdrive; pending row latch_delay_retiming
     - still open
   * - 3
     - If each pair compares inp with inn and refp with refn, a trim made at zero leaves up to
       14 mV at the outer thresholds.
     - Each pair compares one input with one reference (inp with refp, inn with refn), so both
       are balanced at the trip point as in trim.
     - offset bench on comparator 7
     - fixed
   * - 4
     - No run would see trim codes routed to the wrong comparator, because without mismatch every
       search ends at the same code.
     - A whole-modulator run with one fixed mismatch seed and a residual check on all seven
       comparators is not built yet.
     - pending row trim_routing_check
     - not built yet
   * - 5
     - The search may run before the bias and mirror filters settle, and is never repeated.
     - The logic waits 2560 clocks (10 us) after reset; the co-simulation wrapper uses 16
       because ngspice starts settled. rst_n may only be released with a valid supply.
     - logic bench; co-simulation test
     - fixed

Changes after the review
------------------------

The first whole-modulator runs ran in a limit cycle, because the loop delay came to about 0.4 T.
The preamplifier load, the quantizer full scale (now +-0.225 V) and Rz (now Rz / R2 = 0.55) were
changed, which moves the loop to k1 = 0.57 and k2 = 1.2. This change was chosen from transistor
runs and a behavioural delay model and has not had a plan review of its own, so it stays on the
pending list as loop_coefficients_review.
