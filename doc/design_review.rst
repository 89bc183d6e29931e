Design review
=============

The architecture was reviewed by reading and hand calculation before any circuit was drawn. Each finding below gives the failing case, its severity, the fix that was built (or the reason for none), and the test or run that covers it. "Run" means the test was made in the sign-off run of 2026-12-25 on the schematic netlists. "Not yet run" means the test or the part it needs does not exist yet, and the part stands in signoff/pending.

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
     - I6 = I7 = 250 µA, M6 at L = 0.5 µm, gain from a cascoded long-L first stage and M7 at L = 2 µm, RZ in rppd from (1 + (C1 + CL)/CC)/gm6, CC's bottom plate on VOUT.
     - loop bench at every corner (run: 71.2° worst, at fast_cold); openloop prints p2_mhz and both stage gains (run: p2 344 MHz to 439 MHz). Extracted core and the crossings: not yet run.
   * - R2
     - serious
     - 36 calibration transients of up to 4 CPU-minutes each, plus faults that rerun the offset row at every sample, push CI past 30 minutes on 8 cores before the flow, DRC and model.
     - cal ends 1 µs after DONE and carries the 32 mismatch runs. whole runs nominal devices only. Faults are aimed at short benches.
     - one cal run at slow_cold timed before the samples were used (run: 12.4 s CPU); the spec check of the sign-off runs took about 100 s on 8 cores (run). Faults: not yet run, none is built.
   * - R3
     - serious
     - At slow_hot a truncating search, the Miller integrator's memory of the previous trial and minimum-width DAC units add up to 1.15 mV to 1.5 mV of residual offset.
     - Half-step unit on while CAL is high, PRESET for the first half of each decision period, DAC units 0.5 µm by 8 µm on their own gate line VBD.
     - cal at every corner with 8 samples, printing code and code_before (run: worst offset 0.564 mV at slow_hot). FSM bench over a swept offset: not yet run.
   * - R4
     - serious
     - Reading the offset just before a step from VIN = 0.75 V measures it at VOUT = 0.45 V with the finite-gain error in it, or leaves only a 0.2 V step.
     - VIN stays at VCM through calibration and the offset window (DONE + 0.5 µs to DONE + 1 µs), then moves to 0.75 V, waits 1 µs and steps to 0.55 V.
     - whole prints vin_window_v (run: 0.650 V) and vin_step_v, the mean VIN over the 100 ns before the step (run: 0.749 V at every corner). cal prints offset_mv and gp_gn_mv (run).
   * - R5
     - serious
     - The DAC unit is fixed by IBIAS while gm1 rises at cold, so at fast_cold the trim range shrinks below the ±12 mV that the model sweep asks for.
     - Range sized at fast_cold for at least ±10 mV at the op amp input, and the model sweeps ±10 mV.
     - whole at fast_cold printed 0.258 mV at code 100000 and −0.597 mV at code 100001 (run). The search moved towards zero, so the step is 0.86 mV at VIN (0.57 mV at the op amp input) and the range about ±18 mV. The model bench that prints the step and cal_residual_mv: not yet run.
   * - R6
     - serious
     - EN on a clock edge leaves the synchroniser's choice to buffer delays, so the worst phase is never simulated and a late DONE can hide.
     - Edge table with DONE on the 9th edge, EN 30 ns after the buffered clock edge at 1 µs in cal and whole.
     - cal prints done_us at every corner and sample (run: 17.969 µs to 17.970 µs, at least 17.9 µs). FSM bench with EN on an edge, 1 ns after and mid-period: not yet run.
   * - R7
     - minor
     - d_cosim hands the first RST_N value to Verilator before its first evaluation, so a reset that starts low may never fire.
     - RST_N starts high and is pulsed low from 10 ns to 0.3 µs with the clock running. IDLE is encoded as zero.
     - cal prints code_before (run: 100000 in every sample at every corner). Icarus reset test: not yet run.
   * - R8
     - minor
     - At slow_hot the drain noise of M7 with the bias diode and the always-on GP switch bring the output noise near 0.37 mV.
     - cap_cmim decoupling on VBN behind a 2.6 kΩ rppd, both terms in the noise budget.
     - noise prints the main contributors at every corner (run: M7 9.3% and the switches 11.2% of the output power at slow_hot, total 0.393 mV).
   * - R9
     - minor
     - M3 and M4 carry (I5 + IDAC)/2, so a balance condition sized on I5/2 leaves a systematic offset, and one input device at 60 µA while slewing drops the tail node.
     - The mirror current includes the DAC. The mirror's W/L was later set by noise instead of by the balance condition (see Deviations), and the systematic offset is left to the trim.
     - openloop prints the tail node and O1 (run: 0.256 V and 0.580 V at slow_cold). whole prints offset_before_mv at tt with nominal devices (run: 0.307 mV). VDS5 over VDsat and VSD6 at VOUT = 0.85 V: not yet printed.
   * - R10
     - minor
     - The FSM bench checks the sign of DET against the trim only on the model, so a reversed DAC or detector in the core passes it.
     - The model bench measures the DAC step and its sign on the core.
     - trim_sign and the planted fault that swaps the steering polarity: not yet run, neither is built. cal and whole converge at every corner (run), which a reversed sign would not.
   * - S1
     - serious
     - The specification binds the amplifier rows on the extracted core, but the configuration that holds them judges schematics. Layout capacitance on O1 and GN could take the phase margin below 55° while every row still passes.
     - None yet, because the core is not drawn. Once it is, the models configuration names the core's layout so that every binding row runs with the extracted core inside majortrim_top at every corner, and the core's analog configuration repeats the binding amplifier rows.
     - not yet run (pending rows majortrim_core_layout and extracted_rows).

Deviations from the architecture
--------------------------------

The input pair is cascoded (M1C, M2C), with the cascode gate VCASN set by a 1/16 copy of the load current through a small diode on the tail. The kit's sg13_lv_nmos has an Early voltage near 2 V at L = 0.5 µm, so the plain pair gave a first stage of only 25 dB and the DC gain row could not be met with a short M6. This changes the architecture, and the change has not had an independent review like the one above. Its headroom was checked only on the openloop bench (tail node 0.256 V and O1 0.580 V at slow_cold, 65.1 dB at slow_hot).

The mirror M3, M4 is W/L = 20 rather than the size that the balance condition gives, because at W/L = 40 it was the largest noise source (see Design failures). The systematic offset that this leaves (0.31 mV at VIN at tt with nominal devices) is removed by the trim.

The DAC step is 0.57 mV at the op amp input, against 0.32 mV in the plan, because gm1 is lower after the noise resizing. The offset budget with this step is 1.5 × (0.29 + 0.2 + 0.15 + 0.1 + 0.1) = 1.26 mV at VIN, still inside 1.5 mV.

The output noise is 0.393 mV at slow_hot against a design target of 0.32 mV, because the plan's budget left out the mirror and the output stage's noise above 100 MHz. The supply current is 0.367 mA at tt against a budget of 0.35 mA. Both meet the specification.
