Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn (R1 to R10), the first cut as built was reviewed against the specification, the plan and its netlists (R11 to R16), the resized and drawn core was read again the same way (R17 to R22), the model was compared with the transistors (R23), the drawn core and the plan for the work after the specification were read again by hand calculation, with runs of the drawn core for the overload (R24 to R32), the power-down mode as built was read against its benches and the crossings (R33 to R36), and the power-down mode and the plan of the fully differential variant were read once more by hand calculation, with runs of the landed driver (R37 to R45). R31 belonged to the drawing of the other blocks, which is now built, and R37 to R42 belong to the fully differential variant, which is not built yet. Each finding below gives the failing case, its severity, the fix that was built (or the reason for none), and the test or run that covers it.

"Run" names the run that made the figure. Unless a line says otherwise, figures come from the sign-off run of 2026-12-26 04:04 (``signoff run signoff/majortrim.toml``, made by CI on a fresh clone) with the core extracted from its layout inside majortrim_top and the other blocks from their schematics, the crossing figures from ``make crossings`` of 03:19 to 03:30 and the mismatch figures from ``make mismatch`` of 03:30 to 03:46, both on the same netlists. Since then every leaf and the macro are drawn and the series switch is wider, and the sign-off run of 08:15 (made by CI on a fresh clone of commit bc05b57, every block extracted) moved the main figures as the datasheet's table by view gives, for example the phase margin at fast_cold from 58.8° to 58.3° and the noise at slow_cold from 0.349 mV to 0.336 mV. The findings' older figures were not all run again. The model's figures come from the model bench of the sign-off run, and the logic's from its FSM bench, reset test and flow. "Not yet run" means that the test or the part it needs does not exist yet. A part of the specification that is not built stands in signoff/pending, while R28 to R31 and R33 to R45 belong to work beyond the specification.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 30 29

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - serious
     - With β = 1/3 and 2.2 pF of load, the wide M6 that the balance condition asks for makes C1 large, so p2 is only 1.4 to 1.8 β·GB and the phase margin falls to 48° at tt and fast_cold. A short M6 cannot also give a 30 dB second stage.
     - I6 = I7 = 250 µA, M6 at L = 0.8 µm, RZ in rppd (9 squares), CC's bottom plate on VOUT, and the gain from a cascoded NMOS sink (M7C) instead of the input cascodes of the first cut (see R12).
     - loop at every corner (run: 58.8° worst, at fast_cold, extracted) and at every crossing (run: 59.7° worst, at ff_0c_1v14_bcs); openloop prints p2_mhz and both stage gains (run: p2 90 MHz to 138 MHz at the corners, extracted).
   * - R2
     - serious
     - 36 calibration transients of up to 4 CPU-minutes each, plus faults that rerun the offset row at every sample, push CI past 30 minutes on 8 cores before the flow, DRC and model.
     - cal ends 5 µs after DONE, after one power-down and its wake-up, and carries the mismatch samples. whole and pd_search run nominal devices only. Faults are aimed at short benches: loop, the FSM bench, the model bench, LVS and pd.
     - CPU time of every bench at tt and slow_cold with the extracted core, in the README (timing runs of 2026-12-26: model 133 s, pd_search 90 s, settle 87 s, cal 48 s and 57 s, flow 54 s, whole 46 s, overload 43 s, kickback 41 s, wake 31 s, fsm 29 s, pd 22 s, the others under 13 s each at tt). signoff/majortrim.toml took 13.1 minutes on 8 cores and 66.5 CPU-minutes, model, logic, flow and its four faults included, and the whole of CI on a fresh clone 15.1 minutes and 69.3 CPU-minutes (run). See R45.
   * - R3
     - serious
     - At slow_hot a truncating search, the Miller integrator's memory of the previous trial and minimum-width DAC units add up to 1.15 mV to 1.5 mV of residual offset.
     - Half-step unit on while CAL is high, PRESET for the first half of each decision period, DAC units on their own gate line VBD. See R20 for how the half-step unit and the decision bias combine.
     - cal at every corner with 8 samples, printing code and code_before (run: worst offset 0.542 mV at slow_hot, extracted); 40 samples at each corner by ``make mismatch`` (run: worst 0.686 mV at slow_hot, 2.10 mV at most before trim). FSM bench over a swept offset (run: 0 failures of 57,512 checks, the final code against the rounded ideal code for 376 offsets among them).
   * - R4
     - serious
     - Reading the offset just before a step from VIN = 0.75 V measures it at VOUT = 0.45 V with the finite-gain error in it, or leaves only a 0.2 V step.
     - VIN stays at VCM through calibration and the offset window (DONE + 0.5 µs to DONE + 1 µs), then moves to 0.75 V, waits 1 µs and steps to 0.55 V.
     - whole prints vin_window_v and vin_step_v, the mean VIN over the offset window and over the 100 ns before the step (run, every corner). cal prints offset_mv and gp_gn_mv (run).
   * - R5
     - serious
     - The DAC unit is fixed by IBIAS while gm1 rises at cold, so at fast_cold the trim range shrinks below the ±12 mV that the model sweep asks for.
     - Range sized for at least ±10 mV at VIN at the corner with the smallest step, and the model sweeps ±10 mV.
     - cal prints dac_step_mv, the step at VIN between operating points at codes 32 and 33 (run: −0.40 mV to −0.55 mV at the corners, −0.40 mV to −0.60 mV at the crossings, so at least ±31 steps give at least ±12 mV at VIN). The model bench sweeps the offset over ±10 mV and prints cal_residual_mv (run: 0.460 mV to 0.632 mV over the four corners, worst at slow_hot, model with the FSM).
   * - R6
     - serious
     - EN on a clock edge leaves the synchroniser's choice to buffer delays, so the worst phase is never simulated and a late DONE can hide.
     - Edge table with DONE on the 9th edge, EN 30 ns after the buffered clock edge at 1 µs in cal and whole.
     - cal prints done_us at every corner and sample (run: 17.97 µs). FSM bench with EN on an edge (sampled and missed), 1 ns after and mid-period (run: 0 failures of 57,512 checks).
   * - R7
     - minor
     - d_cosim hands the first RST_N value to Verilator before its first evaluation, so a reset that starts low may never fire.
     - RST_N starts high and is pulsed low from 10 ns to 0.3 µs with the clock running. IDLE is encoded as zero.
     - cal prints code_before (run: 32, that is 100000, in every sample at every corner). Icarus reset test (run: 0 unknown of 3,600 sampled output bits).
   * - R8
     - minor
     - At slow_hot the drain noise of M7 with the bias diode and the always-on GP switch bring the output noise near 0.37 mV.
     - cap_cmim decoupling on VBN, both terms in the noise budget. Since R32 VBN is driven by a diode at 40 µA with no rppd in series, and the bias block gives about 2% of the output noise power.
     - noise prints the share of each group (resistors, switches, bias, load, core) at every corner (run: 0.349 mV worst, at slow_cold, extracted).
   * - R9
     - minor
     - M3 and M4 carry (I5 + IDAC)/2, so a balance condition sized on I5/2 leaves a systematic offset, and one input device at 60 µA while slewing drops the tail node.
     - The mirror current includes the DAC. The mirror's W/L is set by noise and headroom (see Deviations), and the systematic offset is left to the trim.
     - openloop prints the tail node, O1 and the VDS − VDSAT margin of M5 (run at every corner and crossing, see R12). whole prints offset_before_mv at every corner with nominal devices (run).
   * - R10
     - minor
     - The FSM bench checks the sign of DET against the trim only on the model, so a reversed DAC or detector in the core passes it.
     - The model bench measures the DAC step and its sign on the core.
     - cal prints dac_step_mv with its sign (run: negative at every corner and crossing, as the design intends). The model bench prints trim_sign from the core's own DAC step (run: −1 at every corner), and the planted fault trim_polarity, which swaps the steering in the core's schematic and layout script alike, is caught on the model's calibration sweep (run).
   * - S1
     - serious
     - The specification binds the amplifier rows on the extracted core, but the configuration that held them judged schematics. Layout capacitance on O1 and GN could take the phase margin below 55° while every row still passes.
     - The core is drawn (layout/majortrim_core.tcl). signoff/majortrim.toml names its layout, so every bench runs with the extracted core inside majortrim_top at every corner. signoff/core.toml judges DRC, LVS and extraction and holds the open-loop gain of the core alone.
     - run: signoff/core.toml ends SIGNOFF PASS (DRC 0 errors, LVS match of 60 devices and 15 ports); every row of signoff/majortrim.toml is judged on the extracted core.
   * - R11
     - serious
     - Noise at slow transistors with best-case passives: 0.396 mV and 0.390 mV on the first cut, a 1% margin against 0.4 mV.
     - First stage at 90 µA with the pair at 108 µm/1.2 µm, RIN and RF lowered to 4 kΩ and 8 kΩ, CC 1.5 pF. The target is 0.38 mV (5% margin) at every corner and crossing.
     - noise at the four corners (run: 0.316, 0.349, 0.342 and 0.305 mV at tt, slow_cold, slow_hot and fast_cold, extracted) and at every crossing, the slow ones with bcs passives included (run: 0.341 mV worst, at ss_0c_1v14_bcs).
   * - R12
     - serious
     - First-stage stack at 1.14 V and 85 °C: the input cascode M1C in triode, and only 14 mV to 20 mV of margin for M1 and M2.
     - Analysis showed that the cascoded stack cannot fit at 1.14 V with VCM at 0.65 V (design failures, "Input cascodes in triode at 85 °C"). The input cascodes are gone, the pair runs at L = 1.2 µm, and the gain comes from a cascoded NMOS sink M7C in the second stage, whose gate VBC is a diode fed by a copy of the load current.
     - openloop prints VDS − VDSAT of M1, M2, M3, M4, M5, M6, M7C and M7 from replica devices at the closed-loop operating point, and of M6, M7C and M7 at VOUT = 0.45 V and 0.85 V; the project's own rows hold each at 50 mV (run: 62.8 mV worst, M7C at VOUT = 0.45 V at slow_hot, extracted; 57.7 mV worst, M7C at VOUT = 0.45 V at ff_85c_1v14_bcs, at the crossings). psrr prints psrr_1khz_db (run: 66.0 dB worst, at slow_hot; 66.6 dB at ss_85c_1v14_bcs).
   * - R13
     - minor
     - PRESET leaves VOUT at VDD − VSG6 while the detector's threshold moves about half as much with VDD, so the decision is biased and the search does not round.
     - Carried as a named term of the offset budget (about 0.6 of a DAC step), not removed. The datasheet states it.
     - cal prints offset_lsb beside offset_mv (run: −1.01 to −0.18 steps over the sign-off samples, −1.49 to −0.19 at the crossings; −1.33 to +0.01 over the 160 samples of ``make mismatch``). The model bench measures the bias on the core at each corner (run: 0.25 mV to 0.40 mV at VIN) and carries it into the calibration sweep.
   * - R14
     - minor
     - EN falling during the last two decisions does not abort the search, because the synchroniser delays it by two edges.
     - Behaviour kept; the EN-to-abort latency is stated in the datasheet's trim procedure.
     - FSM bench with EN falling at each of the last three decision edges, against the stated latency (run: 0 failures of 57,512 checks).
   * - R15
     - serious
     - ``make sim`` on a fresh clone with an empty HOME failed at its plot, because gnuplot was missing.
     - ``make setup`` installs the Debian packages that the targets use when one is missing, and both README commands run it first. gnuplot runs with HOME unset when HOME is empty (scripts/gnuplot.tcl, which every plot and table script uses), because gnuplot 6.0 crashes on an empty HOME.
     - .ci/run runs ``make sim`` and ``make test`` on a fresh clone with an empty HOME (run: see the closing note of the issue that drew the core).
   * - R16
     - minor
     - VCM was an ideal source, so the charge that CAL and the GP switch inject into it was never seen.
     - Every bench feeds VCM through the SAR reference's 500 Ω output resistance and its 20 pF decoupling capacitor (benches/harness.inc, reason in its comment).
     - cal and whole at every corner (run).
   * - R17
     - minor
     - The gain row is read at VOUT = VCM only. At the ends of the output range M6 (at 0.85 V) or M7 and M7C (at 0.45 V) come closest to triode and the gain drops, unseen.
     - openloop also prints the gain at VOUT = 0.45 V and 0.85 V, held by the project's own rows at 60 dB.
     - run: a0_high_db 60.8 dB worst, at slow_hot, extracted; 60.8 dB worst, at ss_85c_1v14_bcs, at the crossings. The margin over the project's 60 dB is thin (1.4%), see R26; the specification's gain row, read at VCM, keeps 9.8% (65.9 dB at slow_hot, 65.9 dB at ss_85c_1v14_bcs).
   * - R18
     - serious
     - M7C at VOUT = 0.45 V: the cascoded sink needs VDSAT7 + VDSAT7C below 0.45 V at slow_hot, so the low end of the output range can push M7C into triode.
     - M7C 500 µm/1 µm and M7 at L = 2 µm for small VDSAT, VBC from a diode sized for about 60 mV of margin on each.
     - vds_margin_m7c_low_mv and vds_margin_m7_low_mv as own rows (run: 62.8 mV for M7C at slow_hot and 63.1 mV for M7 at slow_cold, extracted; 57.7 mV for M7C at ff_85c_1v14_bcs and 63.1 mV for M7 at ss_0c_1v14_bcs, at the crossings).
   * - R19
     - minor
     - The DAC step is smallest at slow_cold, where gm1 is largest for the unit current, so the trim range is narrowest there rather than at fast_cold as R5 assumed.
     - None needed: the range stays far above the offset that mismatch gives.
     - dac_step_mv at every corner and crossing (run, see R5); offset_before_mv over the 160 samples of ``make mismatch`` (run: at most 2.10 mV, codes 27 to 37, steps of 0.39 mV to 0.57 mV).
   * - R20
     - minor
     - The decision bias of R13 points the same way as the half-step unit's shift, so the two add instead of the half-step unit making the search round: all residuals in ``make mismatch`` but one, within a hundredth of a step of zero, are negative.
     - None built. Dropping the half-step unit, or turning its sign, would centre the residual; the offset row holds with more than 50% margin as it is, so the change is left for a later cut.
     - offset_lsb at every corner and sample (run, see R13).
   * - R21
     - minor
     - While CAL is high VOUT is driven to a rail and the cascode sink's gate VBC, fed by a diode, is pulled with it; after DONE the output must recover before it is sampled.
     - None built. The datasheet asks for 1 µs after DONE before the first sample.
     - cal prints recovery_ns, the time from DONE until VOUT stays within 2 mV of its settled level (run: 24.7 ns at fast_cold, and 28.5 ns at ff_85c_1v14_wcs at the crossings, worst). An overload of the closed loop by the input in normal operation is measured by the overload bench (R32).
   * - R22
     - minor
     - The balance condition S6/S4 = 2·S7/S5 is not held: the netlist gives S6/S4 = 5.14 against 2·S7/S5 = 5.56, so a systematic offset remains.
     - None needed: the trim removes it, and the mirror is sized for noise and headroom (see Deviations).
     - offset_before_mv at every corner with nominal devices on whole (run) and over 8 samples on cal (run: 0.783 mV worst before trim, at fast_cold).
   * - R23
     - minor
     - The two-pole model settled the settle step in 37.5 ns where the extracted core took 32.6 ns at tt (15.2%, against the specification's 15%). The core's step overshoots and then undershoots, and the model's settling time was decided by a small undershoot at the edge of the band.
     - Short AC runs traced the undershoot to the zero of RZ and CC, which lifts the loop gain above an integrator near the crossover, not to VBC or the mirror node D1 (design failures, "The step's tail traced to the nulling zero"). The model bench now reads GB where the loop gain is still an integrator and p2 from the phase at the crossover. No pole-zero pair was added to the model, because none reproduced the transistors' ringing.
     - model bench at every corner (run: 2.2% at tt, 32.7 ns against 32.0 ns; 24.4%, 10.0% and 10.8% at slow_cold, slow_hot and fast_cold, printed only).
   * - R24
     - minor
     - The plan read the supply rejection at 1 MHz as the loop gain plus a CC : CGS6 divider. To hold VSG6 the loop must move O1 with VDD while VOUT stays put, so the first stage drives the ripple's current through CC and the rejection is about β·GB/f, far below 40 dB.
     - The analysis is corrected (see "Supply rejection at 1 MHz" below). Three recorded attempts inside the specified topology (more gm1, less CC with RZ retuned, more second-stage current) reached at most 29.2 dB at slow_hot with every binding row held with 5% margin, and 32.3 dB only by giving up the noise and gain rows (design failures, "Supply rejection at 1 MHz below 40 dB"). The design is unchanged and the stretch row is recorded as out of reach in signoff/pending.
     - psrr at the four corners against β·GB/f (run, table below); the three attempts at the four corners with PSRR, phase margin, noise and supply current (runs of 2026-12-25 15:34 to 15:50, schematic, and hand-edited copies of the extracted core).
   * - R25
     - minor
     - MXP copies M3's current, which swings while the first stage slews, so VBC rises at the end of a falling step and M7C, with about 60 mV to spare at VOUT = 0.45 V, was estimated to reach triode at slow_hot (VBC up about 90 mV).
     - None needed. The settle bench measured a VBC rise of 23.2 mV at most at the corners and 25.7 mV at the crossings, and M7C keeps its margin through the falling step.
     - settle prints m7c_fall_margin_mv from a copy of M7C at the schematic's size and vbc_rise_mv; the project's own row keeps M7C above triode at every corner (run: 59.5 mV at slow_hot, VBC up 23.2 mV) and at every crossing (run: 32.9 mV at ff_85c_1v14_bcs, VBC up 25.7 mV at most).
   * - R26
     - minor
     - The gain at VOUT = 0.85 V keeps 1.4% over the project's own 60 dB row at slow_hot (60.9 dB).
     - The row stands at 60 dB. It is the project's own check that the top of the output range keeps the specification's gain, which the specification reads at VCM, where the margin is 9.8% (65.9 dB at slow_hot). The recorded attempts to reach 63 dB at 0.85 V (design failures, "Open-loop gain below 60 dB at the top of the output range") cost the phase margin at fast_cold (52.6° with M6 at 600 µm) or the settling (74 ns at slow_hot with CC raised to win the margin back), because the gain there is set by the output conductance of M6 with about 0.1 V over its VDSAT at 1.14 V.
     - openloop a0_high_db at every corner (run: 60.8 dB at slow_hot) and crossing (run: 60.8 dB at ss_85c_1v14_bcs).
   * - R27
     - minor
     - The SAR's array is not always at the new level when its switch closes. From 0 V or VDD it kicks VOUT, and no bench showed the recovery.
     - None needed in the circuit. A kickback bench closes the sampling switch, driven through a standard-cell buffer, onto VOUT held at 0.45 V and 0.85 V with the array cleared to 0 V or charged to VDD.
     - kickback at the four corners, the time until VOUT and the array are both within 0.1% of their level, held to 100 ns by the project's own row (run: 40.1, 43.0, 47.6 and 44.1 ns at tt, slow_cold, slow_hot and fast_cold, worst with the array from VDD onto 0.45 V).
   * - R28
     - serious
     - Power-down through the EN abort acts only after the synchroniser and not at all with the clock stopped, and the detector and the preset switch draw tens of microamperes while CAL and PRESET stay high.
     - majortrim_pdgate gates CAL and PRESET with PD inside majortrim_top, with no clock. majortrim_cal reads PD without a synchroniser, so the edge that first samples PD takes no decision, none is taken while PD is high, and DONE does not rise.
     - pd at every corner, with CAL and PRESET high at the pins (run: 0.078 µA at slow_hot, CAL and PRESET low at the blocks within 1.85 ns at slow_cold); the FSM bench with PD in each decision period, the last two included, and with CLK stopped (run: 0 failed checks); pd_search at every corner (run: 0.078 µA at slow_hot with the FSM frozen). The planted fault pd_gating_dropped, which ties the gate's second inputs to VDD, raises the pd current to 36.6 µA at tt (``signoff sim`` of pd with --schematic on a patched copy, 2026-12-25) and is caught by the sign-off run.
   * - R29
     - serious
     - A PD that aborts to IDLE with EN high restarts the search at every wake-up, so a wearable whose bursts start before DONE never calibrates.
     - PD freezes the search (state, trial bit, trial code). After PD falls the FSM holds PRESET high for one whole period and then retakes the interrupted decision. EN rising during power-down starts the search after PD falls.
     - FSM bench with PD 10 µs high and 10 µs low from EN rising over 33 offsets (run: DONE on edge 20, codes equal to the uninterrupted search); pd_search at every corner with PD rising 50 ns before the 8th edge and falling 10 µs later, 50 ns before an edge (run: code 33 in both searches at every corner, DONE high at the end and low while frozen).
   * - R30
     - minor
     - Every deck draws IBIAS from VDD, so a power-down current read on them includes 10 µA, and the wake-up time is set by IBIAS charging the gates on VBN and VBD.
     - The power-down benches feed IBIAS and the logic from their own supplies, IBIAS since R44 from a PMOS-mirror source. The bias block's PMOS mirror of R32 is turned off by a switch on its gate. VBN is charged by the 40 µA line diode and recovers in well under the budget, and the wake-up is set by VBD's filter into the DAC's gates, not by VBN.
     - pd and wake at every corner (run: 0.078 µA at slow_hot; wake-up 294.3 ns at slow_hot, and 290.7 ns at slow_hot with IBIAS 10% low).
   * - R31
     - minor
     - The noise bench names devices inside the gain, calsw and bias leaves, whose names change once those leaves are drawn and extracted.
     - Built. The noise bench writes every device's noise density to a binary rawfile, and meas/noise_shares.tcl sums the densities by instance (xdut.xgain, xdut.xcalsw, xdut.xbias and the load) from 1 kHz to 1 GHz, with the core and the rest as the remainder, so a drawn leaf's renamed devices stay in its own share. The openloop bench still reads the core through copies at the schematic's sizes.
     - noise bench at every corner with every leaf extracted (sign-off run of 2026-12-26 08:15: at tt 21.9% of the output noise power from RIN and RF, 4.5% from the calibration switches, 2.2% from the bias block, 4.1% from the sampling switch and 67.3% from the core and the rest); tests/test_noise_shares.tcl on generated rawfiles; tests/test_replicas.tcl, which compares the openloop bench's copies with circuits/majortrim_core.sp (passes).
   * - R33
     - serious
     - A PD pulse between two clock edges, or a PD that stops the clock before the next edge, left no trace in the first power-down logic, whose record of PD was taken only on rising edges. The next edge decided on the detector that PD had gated off (design failures, "A power-down that no clock edge sees").
     - PD sets its record at once, and the first edge that samples PD low clears it, so every power-down costs the decision in progress and one hold period.
     - FSM bench with pulses that no edge samples and with the clock stopped low and high (run: 0 failed checks; the first logic failed 497 checks of the same bench).
   * - R34
     - minor
     - PD reaches about 20 flip-flops of majortrim_cal unsynchronised. A PD edge inside their setup and hold window could load part of a decision, for example shift the trial bit but keep the untried code bit, or start a search with no trial bit left, which would never end.
     - None in the logic, since a synchroniser would let the next edges decide on a gated detector (R28). The system must keep PD from 10 ns before to 10 ns after a rising CLK edge, for example by changing it on the falling edge, and the flow times PD against that window. The datasheet states the requirement under Burst-mode use.
     - flow at its slow and fast corners with PD arriving 10 ns to 1990 ns after the edge (run: setup slack 8.89 and 9.57 at the slow and fast corners ns, hold 0.31 and 0.13 ns). Zero-delay simulation cannot show a split update, so the FSM bench covers only the two clean outcomes of a PD change on an edge.
   * - R35
     - minor
     - During the wake-up VOUT leaves VIN's level and undershoots to about 0.14 V at tt before it settles, because M7 is biased before the loop pulls O1 down from VDD.
     - None needed: the SAR must not sample during the wake-up in any case, and the datasheet says so. VOUT stays within the supply.
     - wake at every corner (run: VOUT settles within 0.1% after at most 294.3 ns at slow_hot).
   * - R36
     - minor
     - With D1 and O1 held at VDD and the pair's gates at VCM, the input pair stayed on in power-down and the tail rose to 0.62 V, where M5 leaked about 0.76 µA at ff and 85 °C, so the pd bench gave 1.07 µA at those crossings (design failures, "Power-down current above 1 µA at ff, 85 °C").
     - The series and GP switches open in power-down and GN and GP are pulled to VSS, so the pair is off in series with the tail.
     - pd at every corner (run: 0.078 µA at slow_hot) and at every crossing, where the figure is printed (run: 0.749 µA at ff_85c_1v14_bcs).
   * - R32
     - serious
     - Overload: the input drives VOUT into a rail for 0.5 µs and then back into range. Back from the low rail to 0.45 V the first bias block took 132.6 ns at slow_hot to settle within 0.1% (135.7 ns with VIN at VDD), because the gate charge of M7 kicked VBN, which recovered through about 9 kΩ into 6 pF to 9 pF of gate.
     - VBN is driven by a diode at four times IBIAS, fed from VDD through a cascoded 1:4 copy, and VBD is taken from the reference diode (design failures, "Overload recovery above 100 ns after the low rail"). The bias block adds 50 µA to the supply current.
     - overload at every corner, each rail returned to 0.45 V and to 0.85 V with VIN at VDD or 0 V, held to 100 ns by the project's own row with VBN's and VBC's excursions printed (run: 65.7, 68.8, 72.8 and 65.8 ns at tt, slow_cold, slow_hot and fast_cold, VBN kicked by at most 21.2 mV) and at every crossing (run: 73.5 ns at ff_85c_1v14_wcs, VBN kicked by at most 21.2 mV).
   * - R37
     - serious
     - Fully differential variant: during calibration RF still ties each output to the source through RIN, so the open-loop gain is the loaded one, about 130 at slow_hot, and a 10 mV detector offset becomes 1.3 DAC steps at the op amp input.
     - In the variant's plan: the decision is budgeted with the loaded gain, and the detector's offset is held to 2 mV or removed while PRESET holds the outputs together. Not built yet.
     - Not yet run: the variant's cal bench with 8 samples a corner, printing the decision error.
   * - R38
     - serious
     - Fully differential variant: the noise budget left out the two series switches at a noise gain of 3 and took the noise bandwidth as 1.6 times the crossover where majortrim's resistor share gives 1.9, so the plan's 0.15 mV was 0.17 mV to 0.22 mV.
     - In the variant's plan: bandwidth 1.9 times the crossover, RF about 1.6 kΩ, switches at most 150 Ω a side at slow_cold, gm1 about 2.5 mS. Not built yet.
     - Not yet run: the variant's noise bench at every corner with each share printed.
   * - R39
     - serious
     - Fully differential variant: sensing the outputs directly gives the common-mode loop a feedback factor of 1, and with VCMFB driving the whole load the common-mode phase margin is about 26°.
     - In the variant's plan: VCMFB drives about a quarter of the load current and the CMFB pair is degenerated, for a crossover near 10 MHz and the VCMFB pole above 100 MHz. Not built yet.
     - Not yet run: the common-mode loop bench at every corner with PRESET open and closed.
   * - R40
     - serious
     - Fully differential variant: a settle deck with reltol 1e-5 and 0.1 ns steps over a whole majortrim-style record takes about 250 s at tt and 90 CPU-minutes over the configuration.
     - In the variant's plan: at most 60 CPU-minutes over its four corners and 3 minutes a bench, one step each way, and a make target outside CI at half the step and a tenth of reltol. Not built yet.
     - Not yet run: the CPU time of each of the variant's benches at tt and slow_cold.
   * - R41
     - serious
     - Fully differential variant: two stages like majortrim's give 63 dB to 66 dB against the 74 dB target, and the gain loaded by RF, which sets the gain error, had no row.
     - In the variant's plan: PMOS cascodes on the first-stage loads, the loaded gain printed and a closed-loop gain row within 0.5% of −2. Not built yet.
     - Not yet run: the variant's open-loop bench at both loads and the closed-loop gain on its settle bench.
   * - R42
     - minor
     - Fully differential variant: calibration switches that leave GP and GN floating in power-down bring back R36's leak through the pair, about 1.7 µA at ff and 85 °C.
     - In the variant's plan: GP and GN pulled to VSS in power-down, as in majortrim_calsw. Not built yet.
     - Not yet run: the variant's pd bench at every corner and at ff, 85 °C, 1.26 V.
   * - R43
     - minor
     - The line's cascode diode MLC had the current density of the reference cascode, so MP2's drain sat near the IBIAS pin and MP2 saw 0.39 V at slow_cold against MP1's 0.57 V, while its comment said the two were matched. (The review put MP1's VSG at 0.7 V, the figure of a 4 µm/1 µm diode. MP1, 16 µm/2 µm at 10 µA, sits at 0.47 V to 0.57 V.)
     - MLC is removed, and MP2 drains into the line diode. Its VSD is then VDD − VBN, 0.21 V to 0.51 V above MP1's VSG, and the line runs 0.5% to 2.6% above four times the copy (operating point of the bias block alone at the four corners). No diode closes that gap at every corner, since it would need a VGS from 0.2 V to 0.5 V, and the comment now says so. The overload and settle figures moved by less than 2% (timing runs of 2026-12-26 at tt and slow_cold against those of the circuit before).
     - psrr prints MP1's VSG and MP2's VSD at every corner (run: VSG 0.470 V to 0.566 V, VSD 0.778 V to 0.975 V); overload and settle at every corner (run: 72.8 ns and 42.3 ns worst, at slow_hot, against 73.4 ns and 42.6 ns in the sign-off run of 2026-12-25 21:22).
   * - R44
     - minor
     - In power-down the bias block sank IBIAS to VSS, so a system whose IBIAS source stays on kept 10 µA flowing, 128 times the 0.078 µA given as the power-down current, while the burst-mode procedure let the source stay on.
     - A PMOS switch (10 µm/0.5 µm) between the pin and the reference diode opens in power-down, and the diode node is pulled to VSS, so the pin rises to the source's supply and a source made of a PMOS mirror leaves saturation. The pd, wake and pd_search benches feed IBIAS from such a source: a 1:1 mirror of 4 µm/4 µm devices on its own supply, with its own 10 µA reference and 100 fF of wire.
     - pd at every corner, the source's current 2 µs after PD held to 0.1 µA by the project's own row (run: 0.18 nA worst, at slow_hot; 2.3 nA at ff_85c_1v14_bcs, printed at the crossings); wake at every corner with the source coming out of triode (run: 294.3 ns worst, at slow_hot, against 301.1 ns with the bias block before, and 293.9 ns after a 20 ns PD pulse).
   * - R45
     - serious
     - CI on a clean clone took 47 minutes and 265 CPU-minutes on the review's machine, against the project's aim of 30 minutes, and the longest benches ran 2 µs to 4.3 µs at a 0.1 ns step through long flat stretches (overload, kickback), at 1 ns through a whole calibration (whole) or close to their time-outs under load.
     - Each bench steps as finely as its figure needs (design failures, "Settling figures lengthened by a 1 ns step"): overload and kickback at 0.5 ns with shorter windows, settle from 0.2 µs, cal at 50 ns and pd_search at 20 ns, whose figures are levels, codes and edge times, and whole at 20 ns with a breakpoint every 2.5 ns through the step. The model and the FSM bench are built at -O2, and the trim-polarity fault runs the model bench at one corner. pd_search keeps its two searches, because its row compares the interrupted search with an uninterrupted one on the same devices in the same run.
     - the README's table of each bench's CPU time at tt and slow_cold (timing runs of 2026-12-26); signoff/majortrim.toml in the sign-off run of 2026-12-26 04:04 (run: 66.5 CPU-minutes and 13.1 minutes on 8 cores, against the 80 CPU-minutes asked and 119 for the whole of CI before); the whole of CI on a fresh clone with an empty HOME (run: 15.1 minutes and 69.3 CPU-minutes on 8 cores).
   * - R46
     - minor
     - The datasheet gave no range for VIN during the search and no tolerance for IBIAS. Either, chosen otherwise, fails the offset or phase-margin row.
     - The datasheet names both conditions.
     - None. Benches hold VIN at VCM, IBIAS at 10 µA.

Supply rejection at 1 MHz
-------------------------

With the supply ripple on VDD, VSG6 must stay constant for VOUT to stay put, so O1 has to move with VDD. The ripple across CC then needs a current of ω·CC·v from the first stage, whose input must move by ω·CC·v/gm1 = v·f/GB, and that input error appears at VOUT multiplied by 1/β. The rejection at f is therefore about β·GB/f. Capacitance from O1 to VDD does not change this, because O1 must follow VDD in any case. The psrr bench against 20·log10(β·GB / 1 MHz), with the GB that the model bench reads where the loop gain is an integrator, and against the loop's crossover (run):

.. list-table::
   :header-rows: 1

   * - corner
     - PSRR at 1 MHz (dB)
     - β·GB (MHz)
     - β·GB/f (dB)
     - loop crossover (MHz)
     - fc/f (dB)
     - crossover needed for 40 dB
   * - tt
     - 30.9
     - 28.2
     - 29.0
     - 28.3
     - 29.1
     - 2.8 times
   * - slow_cold
     - 30.7
     - 26.8
     - 28.6
     - 27.1
     - 28.6
     - 2.9 times
   * - slow_hot
     - 28.3
     - 21.2
     - 26.5
     - 21.2
     - 26.5
     - 3.8 times
   * - fast_cold
     - 32.9
     - 35.3
     - 31.0
     - 35.2
     - 30.9
     - 2.3 times

The measured rejection lies 1.8 dB to 2.1 dB above β·GB/f at every corner, and the three attempts kept the same offset. The crossover is limited by the phase margin at fast_cold (58.8°, against 55° with 5% margin kept at 57.75°). A wider second stage at the same current density does not raise the second pole, because the gate capacitance of M6 on O1 grows with gm6, and a denser or shorter M6 that does raise it costs the second stage's gain and, through the wider bandwidth, the noise row. 40 dB at 1 MHz is therefore out of reach within the 0.6 mA supply current and the specified topology.

Deviations from the architecture
--------------------------------

The input pair has no cascodes, because the cascoded stack cannot fit at 1.14 V and 85 °C with VCM at 0.65 V (R12). The DC gain comes instead from the second stage, whose NMOS sink is cascoded (M7C, gate VBC from a diode fed by a copy of the load current). This changes the architecture, and the change has had only the reading in R17 to R22, not an independent review.

The first stage runs at 90 µA rather than the planned current, for gm1 against noise, and CC is 1.5 pF with RZ of 9 squares of rppd. RIN and RF are 4 kΩ and 8 kΩ, lowered for noise (R11).

The GP calibration switch is four times wider than the first cut's, for the noise of the switch, which is on whenever PD is low and opens in power-down (R36).

The series switch's PMOS is 50 µm, two and a half times the first cut's, while its NMOS stays at 10 µm, so that the switch meets the plan's 500 Ω at slow_cold (452 Ω against 1109 Ω before). Each micrometre of it loads X, so the phase margin at fast_cold fell from 58.9° to 58.2° on the schematic (design failures, "Series switch above its 500 Ω budget at slow_cold").

The macro places the leaves in one row under the core, with a channel of Metal4 tracks and Metal5 columns between them, and mirrors the calibration switches and the gain so that GN stays short. The plan asks only for the five leaf layouts placed and joined by straight wires between their labelled ports. The wire loads (cparasitic) of the bias and gain schematics are gone, since every leaf is now simulated from its extraction.

The decision bias is carried as a term of the offset budget (about 0.6 of a DAC step at VIN) rather than removed (R13, R20).

The mirror M3, M4 is sized for noise and headroom rather than by the balance condition, and the systematic offset that this leaves is removed by the trim (R22).

The bias block is no longer a plain mirror with no current from VDD. VBN is driven by a diode at four times IBIAS, fed from VDD through a cascoded 1:4 copy, so that the line recovers from an overload (R32). It adds about 51 µA, so the supply current at tt is 0.434 mA against the plan's 0.4 mA for majortrim_top (the specification's limit is 0.6 mA), and the IBIAS pin sits at up to 0.775 V. The line's cascode diode is gone (R43). In power-down the block releases IBIAS through a PMOS switch, where the plan had it sunk to VSS or the source turned off (R44). These changes have had the readings in R24 to R32 and R43 to R45.

The power-down mode follows the plan's section on power-down, in which PD freezes a search, and not its table of blocks, in which PD aborts a search like EN falling (R29). The gating of CAL and PRESET is a block of its own, majortrim_pdgate, which the plan's table does not list, and majortrim_cal reads PD without a synchroniser, which puts a timing requirement on the system (R34).

The model takes GB where the loop gain is an integrator, not from the two-pole loop with the transistors' crossover and phase margin (R23).

Kind models judges no DRC or LVS, so the drawn core has its own configuration of kind analog (signoff/core.toml), as the plan states.
