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
     - ota1 and ota2 benches; model_sndr; model test of a 350 MHz OTA1
     - closed: every ota row met at every corner, also over four mismatch samples for OTA1 (loop 618 MHz at worst, ss_hot). The loop moved to k1 = 0.65, k2 = 1.4 with a resonator. The model takes both lags from its block decks and gives at least 57.5 dB at every corner and sample (CI run of 5fcae1d). Its test shows the old coefficients losing over 5 dB with OTA1 at 350 MHz and the present ones under 1 dB
   * - 2
     - With FS_q = +-0.3 V the outer comparators decide with their input pairs steered fully, so
       gm at the threshold is a few percent, the trim LSB grows to volts, and comparators 6 and 7
       never fire at +250 mV.
     - serious
     - FS_q was set to +-0.15 V (outer threshold 128.6 mV) and later widened to +-0.225 V for loop
       stability. Each preamplifier pair compares one input with one reference (inp with refp,
       inn with refn), so both pairs are balanced at every comparator's trip point.
     - latency and offset benches on comparator 7; dc_code at +-250 mV
     - closed: dac_latency and dc_code met at every corner on the schematic (see the second review). FS_q is +-0.225 V (outer threshold 193 mV); both pairs stay balanced at every trip point
   * - 3
     - Calibration switches in series with the loop signal. At ss_cold a transmission gate near
       0.52 V is about 0.5 MOhm and delays the preamplifier input by 2.5 T.
     - serious
     - No switch in the signal path. During trim both integrators are reset and cal moves each
       reference pair to the centre tap, a DC node.
     - latency bench through the real input path; offset bench
     - closed: latency through the real input path at every corner; offset trimmed at zero input
   * - 4
     - An overload burst leaves the quantizer in a clipped limit cycle for thousands of clocks,
       which only a new trim clears.
     - serious
     - The logic detects 24 equal extreme codes in a row and pulses hold for 2 clocks, keeping
       the trim. A -1 dBFS tone gives at most 15 in the model.
     - model test (1.2 FS burst, -1 dBFS tone); logic bench; co-simulated in the modulator deck
     - closed: the model recovers within 20 clocks after a 1.2 FS burst and never trips at -1 dBFS;
       the logic bench checks the detector against its model (CI run of 5fcae1d). In the model the
       loop also recovers without the detector, because the clipped limit cycle does not appear
       with its estimated output swing (design notes, Model tests)
   * - 5
     - A PMOS input pair at vcm = 0.45 V has no headroom at ss_cold, and a rail-to-rail switch
       drive sets the node under the DAC switch.
     - serious
     - vcm = 0.6 V and NMOS input pairs with L near 1 um in both OTAs. The DAC switches are driven
       rail to rail in this cut and work in triode (NMOS) and saturation (PMOS) with the headroom
       shown in the design notes.
     - ota1 and ota2 at ss_cold; headroom_bias at ss_cold; dc_code at ss_cold
     - closed: ota rows and dc_code met at ss_cold, every OTA and bias stack in saturation there (design notes). The DAC switches are driven rail to rail, an accepted deviation (below)
   * - 6
     - The DAC mismatch budget took the median of one draw. With 0.25 % unit sigma, 12 % of seed
       sets fail 56 dB at ss.
     - serious
     - Unit sources are sized by area for 0.15 % (450 um2 NMOS, 800 um2 PMOS per cell).
     - model_sndr with four samples
     - closed: the model takes the seven unit steps of each sample, and model_sndr holds at 57.5 dB
       at worst over four samples at every corner (CI run of 5fcae1d)
   * - 7
     - CI time did not close: offset runs of 560 clocks and repeated modulator runs made about
       290 CPU minutes.
     - serious
     - The offset bench uses a short tracking servo; the modulator bench will run the model at the
       same corner and input itself; faults aim at short rows.
     - wall time printed by .ci/run
     - closed: an offset run takes 19 to 21 s per sample, and the clean-clone .ci/run of 8c99880 took 2536 s and 233 CPU minutes (design notes)
   * - 8
     - The DC error budget left out the 50 Ohm source, which reads 0.6 % low against 8 kOhm.
     - moderate
     - The benches drive the input through 50 Ohm per side and the budget carries 1.7 mV for it.
     - dc_code, model_agreement
     - closed: every bench drives through 50 Ohm, and the model takes the source with R_in and the unit currents; model_agreement is at most 0.22 % of FS at every corner (CI run of 5fcae1d)
   * - 9
     - Resetting integrator 2 with a switch across Rz and C2 shorts its common-mode level shift.
     - moderate
     - Planned as differential resets. Built instead as one PMOS switch per capacitor and a
       180 Ohm switch from each OTA2 summing node to the opposite output, because a differential
       switch leaves the OTA without feedback and its outputs run apart.
     - startup bench with the integrators held; dc_code after the release from trim
     - closed as an accepted deviation (below): per-capacitor switches; dc_code met at every corner after the release from trim
   * - 10
     - The search always stops on one side, so the residual lies in [-1 LSB, 0).
     - moderate
     - A half-LSB unit, on only while cal is low, centres the residual to +-0.5 LSB.
     - offset bench; logic bench checks the final codes against a model of the search
     - closed: offset after trim at most 3.75 mV over 20 samples at every corner; logic bench passes
   * - 11
     - Every unit current copies vref/R_ref, so reference noise reaches the output in proportion to
       the code, about 52 nV/rtHz at seven ones.
     - moderate
     - RC filters (10 kOhm with over 50 pF of gates, near 300 kHz) on the DAC mirror gates. The
       noise bench holds the idle code of four ones.
     - noise bench; bias and startup benches with the filters in place
     - closed: noise 28.5 to 35.3 nV/rtHz over the four corners at the idle code, R_g included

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
     - Held. The first cut fell by 34 ps per e-fold of overdrive at tt. The second cut has a
       double-tail latch after a preamplifier with a gain near 3, and project rows hold the slope
       to 40 ps and the rise-fall difference to 30 ps at every corner (finding 13 below). The
       model takes the delay law of each corner and sample from its own latency deck.
     - latency bench at 1, 10 and 43 mV both ways; rows latency_slope and latency_skew
     - closed on the schematic: at most 24.3 ps per e-fold and 5.7 ps of rise-fall difference over the four corners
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
     - A trim bench runs the seven comparators of the quantizer with the real logic under
       mismatch and servos each after the search (finding 20 below).
     - trim bench, rows quantizer_trim and quantizer_trim_tt; planted fault quantizer_trim_reversed
     - closed on the schematic: worst residual at most 4.51 mV at every corner, and the reversed trim bus is caught (finding 20)
   * - 5
     - The search may run before the bias and mirror filters settle, and is never repeated.
     - The logic waits 2560 clocks (10 us) after reset; the co-simulation wrapper uses 16
       because ngspice starts settled. rst_n may only be released with a valid supply.
     - logic bench; co-simulation test
     - fixed

Second review: the loop after the first transistor cut
------------------------------------------------------

The first transistor cut was read again by a reviewer outside the design, with the netlists,
decks and logs beside the plan, and the loop was worked through a behavioural model at each
corner. The plan now carries a resonator, k1 = 0.65, k2 = 1.8 and a pure-delay budget of 0.2 T at
ss.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 12
     - With k1 = 0.57 the loop coefficient falls to 0.39 at RC 1.21, and with the measured latency
       and OTA loops the quantization-limited SQNR is near 54 dB at ss_cold and ss_hot, below the
       56 dB row before any other error.
     - serious
     - A resonator (R_g from integrator 2's outputs to integrator 1's summing nodes, g = 0.02),
       k1 = 0.65, k2 = 1.8, and a pure delay of at most 0.2 T at ss.
     - model_sndr at every corner; dc_code and quantizer_peak on transistors at every corner
     - closed: on transistors dc_code is met at every corner (at most 0.89 % of FS) with the quantizer peak at most 1.10 FS_q, and model_sndr reads 57.5 dB at worst, at ss_cold (CI run of 5fcae1d, k2 = 1.4)
   * - 13
     - The DAC delay fell by about 118 ps per e-fold of comparator overdrive at ss_cold, so the
       DAC edges spread by about 3 % of T with the toggling comparator's overdrive.
     - serious
     - A faster latch with more preamplifier gain ahead of it. Project rows hold the slope of
       delay against ln(overdrive) to 40 ps and the rise-fall difference to 30 ps at every corner.
     - latency bench (1, 10 and 43 mV both ways), rows latency_slope and latency_skew
     - closed on the schematic: slope at most 25.0 ps per e-fold and rise-fall difference at most 7.8 ps at every corner, 0.583 ns at 10 mV at ss_cold (sign-off run on c616934)
   * - 14
     - The latency bench steps its input half a period before the edge, so the preamplifier has
       settled and its lag (0.24 ns at tt) never shows in the delay figure.
     - moderate
     - The delay budget counts the preamplifier lag, held to 0.16 ns at ss by a project row on
       the preamp_step bench. The model takes the pole from a deck of its own.
     - preamp_step bench, row preamp_lag; model
     - closed: lag 0.153 ns at ss_cold and ss_hot on the extracted comparator, and the model takes the pole from its own preamplifier deck at each corner and sample (CI run of 5fcae1d)
   * - 15
     - The first cut read 5.58 % of FS at ss_cold at -250 and +250 mV, the same 128 codes under
       every simulator setting, while a run whose latches started resolved read 0.45 %.
     - serious
     - Every modulator run starts from a defined state: the operating point is solved in hold with
       the logic's reset outputs and every SR latch set by .ic. The bench refuses a run whose log
       shows source stepping or whose latches start unresolved, and prints the seven trim codes.
     - dc_code at every corner; tolerance and start-state comparisons in the design notes
     - closed: dc_code at most 0.89 % of FS at every corner (CI run of 8c99880); at reltol 3e-4 the +250 mV means at every corner and the -250 mV mean at ff_cold equal those at 1e-3, with peaks of at most 0.99 FS_q. The four-code cycle that the tighter tolerance had found at ff_cold with k2 = 1.8 is gone with k2 = 1.4
   * - 16
     - The kit's MOS and passive corners are independent. Slow transistors with RC 0.81 drove the
       first-cut loop to 5.2 FS_q at the quantizer.
     - serious
     - The coefficients were chosen with both crossings as constraints (no overload, quantizer
       peak under 3.5 FS_q). SNDR below 56 dB there is expected until RC tuning.
     - `make crossed` (outside CI), recorded in the design notes
     - measured: no crossed corner overloads (peak at most 1.17 FS_q) and every DC error is within 1.12 % (circuits of 8c99880); OTA1 margin at ff_rchigh, the held input at ss_rclow and ss_highv_hot, and the latency deck's operating point at ss_rclow miss and are listed
   * - 17
     - A modulator run took 16 to 21 CPU minutes and the sign-off about 310 CPU minutes, 45 to
       58 minutes of CI on 8 cores.
     - serious
     - Shorter co-simulated search waits and 4 settling clocks through parameters of the logic,
       32 settling codes, 200 clocks in all.
     - per-run CPU times in the design notes; CI wall time printed by .ci/run
     - closed: the clean-clone .ci/run of 8c99880 took 2536 s and 233 CPU minutes; in the run of 37bc24a, alone on the machine, each modulator run took at most 821 s of wall time on its own core. A maximum step of T/32 stopped once with a time step too small and was dropped
   * - 18
     - The offset deck passed cal and trim from the logic through behavioural selectors to set a
       bench code before the search.
     - moderate
     - The untrimmed offset is taken with a code set by the bench at the comparator's pins, and
       the logic is wired straight to the comparator for the trimmed offset.
     - offset bench (comparator_offset rows)
     - closed: offset rows met at every corner, at most 3.75 mV after trim over 20 samples
   * - 19
     - The co-simulated logic drove hold and cal low until its first event, so the operating point
       was solved with both integrators open and railed, and at ss_cold needed source stepping.
     - serious
     - The co-simulation wrapper sends hold and cal inverted and kit inverters restore them, so
       the operating point is taken with both asserted, as the logic drives them in reset.
     - modulator runs (start check); co-simulation test of the logic
     - closed: every modulator run at the four corners and the four crossed corners started in hold with its latches set, by dynamic gmin stepping; the bench probes the gmin step factor (3, 2, then 1.5) with a short run of the same deck and refuses source stepping (design notes)
   * - 20
     - Without mismatch every search ends at the same code, so a trim bus routed to the wrong
       comparator passes every row.
     - serious
     - A trim bench runs the ladder, the seven comparators of the quantizer and the real logic
       under one mismatch sample and servos each comparator after the search. A planted fault
       reverses the trim bus at the quantizer.
     - trim bench (rows quantizer_trim and quantizer_trim_tt); planted fault quantizer_trim_reversed
     - closed on the schematic: after the ladder went to 4 I_ref, the worst residual is at most 4.51 mV over two samples at every corner, and the reversed trim bus read 15.0 mV at tt and was caught (sign-off run on c616934, design notes)
   * - 21
     - The ota1, ota2 and preamp_step benches fed a fixed 31.25 uA, while the bias gives
       vref / R_ref, about 9 % less at the wcs corners and 10 % more at bcs.
     - moderate
     - The benches take the real bias, and the OTA benches carry R_g, R2, Rz and C2 as the
       integrators do.
     - ota1, ota2 and preamp_step benches
     - closed: ota1, ota2 and preamp_step take dhalo_bias, and every ota row is met at every corner

Third review: the corners cut, before the comparator is drawn
-------------------------------------------------------------

The corners cut (k1 = 0.65, k2 = 1.4, g = 0.02, double-tail comparator with a driven SR latch,
ladder at 4 I_ref) was read again by a reviewer outside the design, with the drawn comparator and
the model as the next steps. Runs on the landed circuits (commit 1672d57, schematic) added
finding 22.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 22
     - The OTA benches give OTA1 and OTA2 no differential DC path, so a mismatch sample runs them
       open loop on their own offset. Over 20 samples at ff_cold, ota1 read 35.0 dB of DC gain and
       2.0 deg of common-mode margin at worst, with 0.70 V across the outputs.
     - serious
     - The OTA benches hold their outputs at balance with a DC-only servo, and project rows hold
       the OTA1 figures over the model's samples at every corner.
     - ota1 and ota2 with samples; model inputs
     - closed: each OTA bench holds its outputs at balance with a bounded DC servo, the nominal
       figures did not move, and OTA1's four rows hold over four samples at every corner (gain
       52.0 dB at worst, ss_hot, CI run of 5fcae1d). OTA2 over four samples is in the design notes
       (53.4 deg at worst, ff_cold). The model's OTA1 deck is the bench's netlist
   * - 23
     - amp_p and amp_n each join ten devices beside the trim array. About 35 um of Metal1 and the
       coupling between them give about 5 fF a node against the 2 fF estimated, which takes the
       preamplifier lag past 0.16 ns at ss, and the clock net inside the comparator carried no
       estimate at all.
     - serious
     - The schematic carries loads estimated from the floorplan (section Wire loads of the design
       notes), and the preamplifier load and the clock buffer were resized to hold the lag and
       latency rows with them before the cell was drawn.
     - preamp_step and latency, schematic and extracted, every corner
     - open: lag, slope and skew are met on the extracted comparator at every corner (lag
       0.153 ns, slope 2.3 ps per e-fold and skew 8.2 ps at worst, CI run of 5fcae1d); the
       latency at 10 mV reads 0.668 ns at ss against the loop's 0.62 after four recorded
       layouts (signoff/pending)
   * - 24
     - The latency bench centred its steps on the preamplifier's zero, which leaves out the latch
       offset (3 to 4 mV sigma at the input), so in most mismatch samples a 1 mV step does not
       toggle the decision and the run has no figure.
     - serious
     - The bench finds the trip point from the decision itself and centres its steps there.
     - latency at every corner; four mismatch samples at ss_cold in the design notes
     - closed: four mismatch samples at ss_cold give all six delays with the trip point up to
       5.4 mV from the preamplifier's zero
   * - 25
     - A model with relative DAC weights misses the agreement row at ss_cold, where the
       transistors' full scale is 491.2 mV.
     - serious
     - The model takes the absolute full scale of each corner and sample from its block
       simulations.
     - model_agreement; model unit test
     - closed: the model takes the unit steps, R_in and the source at each corner and sample; at
       ss_cold and +250 mV it reads 5.2812 ones against the transistors' 5.2812, and
       model_agreement is at most 0.22 % of FS (CI run of 5fcae1d); a DAC 2 % low moves the mean
       by 2 % in the unit test
   * - 26
     - Sixteen model runs that each repeat the block decks would take about 112 CPU minutes and
       break the sign-off budget.
     - serious
     - Short block decks of the model's own, at most 3 CPU minutes per corner and sample, and a
       fault on a model row names a copy of the row at tt with one sample.
     - CPU time printed by .ci/run
     - closed: a model run takes 1.8 CPU minutes and the agreement about 30 s, the resonator
       fault's copy of model_sndr runs the nominal sample alone, and the whole CI run of 5fcae1d
       took 236 CPU minutes and 2182 s
   * - 27
     - headroom_core read about 20 comparator device parameters by schematic name, which the flat,
       renumbered extracted netlist does not have.
     - moderate
     - The comparator part reads node voltages only. VDSAT of each comparator device that must
       saturate comes from a replica outside the cell, driven at the original's node voltages.
       Rows on headroom_core and hold put both decks in the sign-off.
     - headroom row (headroom_core) and hold_residual and hold_reset rows (hold), every corner
     - closed: in the CI runs of 48cb9bd and 5fcae1d the smallest margin is 6.1 / 32.5 / 2.0 / 3.9 mV at
       tt / ss_cold / ss_hot / ff_cold (comparator load mirror, tail B at ss_cold), and hold reads
       at most 0.69 mV and 1.02 clocks (ss_cold)
   * - 28
     - Delay law fitted at 10 and 43 mV hid 40 ps per e-fold below 10 mV at ss.
     - serious
     - Compact, resized integrating latch stage; model measures 0.3 to 43 mV.
     - model_sndr; latency; make tone
     - closed: model_sndr 57.5 dB at worst; make tone at reltol 3e-4 reads 57.4 dB at ss_cold and 60.6 dB at ss_hot (circuits of 5fcae1d)

Accepted deviations
-------------------

The plan review accepted these departures of the transistor cuts, and the runs above hold with
them:

- Each integrating capacitor has its own PMOS reset switch, and each OTA2 summing node a switch to
  the opposite output, because a differential switch leaves an OTA without feedback and its
  outputs run apart.
- The DAC switch drivers swing rail to rail instead of the plan's low-swing drivers. Their delay
  slope and the DC error are met at every corner (findings 13 and 15).
- The quantizer full scale is +-0.225 V.
