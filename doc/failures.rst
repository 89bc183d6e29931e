Design failures
===============

Each failure met while building is kept here with its cause and fix. Figures are from the schematic, on the bench and corner named.

Output noise above 0.4 mV at slow_hot
-------------------------------------

The first cut of the core gave 0.446 mV on the noise bench at slow_hot, against the specification's 0.4 mV.

Cause. The mirror M3, M4 at W/L = 40 had a gm close to gm1 and gave 31% of the output noise power, more than the input pair (15%). The output stage added a flat plateau of about 4 nV/√Hz at VOUT from 100 MHz to 1 GHz, where the current noise of M6 and M7 meets an output impedance of about 160 Ω that the loop no longer lowers. The resistors gave 12%. The plan's noise budget had neither the mirror nor the plateau.

Attempts, all on the noise and openloop benches at slow_hot:

.. list-table::
   :header-rows: 1

   * - change
     - noise
     - DC gain
     - result
   * - pair W/L = 30 µm/0.5 µm, mirror 30 µm, M6 110 µm, CC 0.8 pF
     - 0.3999 mV
     - 59.2 dB
     - gain missed. M2C fell into triode, because the cascode bias copy had the wrong ratio and lifted VCASN to 0.91 V with O1 at 0.58 V.
   * - pair W/L = 40 µm/1 µm
     - 0.4037 mV
     - 58.8 dB
     - both missed
   * - calibration switches twice as wide
     - 0.4379 mV
     - 
     - worse, and the phase margin fell 6° at fast_cold. Reverted.
   * - mirror 20 µm/1 µm, cascode bias copy 1.25 µm (1/16)
     - 0.432 mV
     - 64.6 dB
     - gain restored, noise still high
   * - the above with pair 30 µm/0.5 µm, CC 0.8 pF, RZ 7 squares
     - 0.3934 mV
     - 65.1 dB
     - met, kept

Fix. The mirror is W/L = 20 so gm3 is about half of gm1, the input pair is W/L = 60 near weak inversion for the largest gm1 at 30 µA, and the cascode bias is a 1/16 copy of the load current so that VCASN follows the tail. The noise bench now prints each group's share of the output power at every corner.

Input cascodes in triode at 85 °C
---------------------------------

The openloop bench of the first cut, with the new VDS − VDSAT figures, gave −52 mV for M1C and −6 mV for M2C at slow_hot, and the same at ff and tt with 1.14 V and 85 °C. M1 and M2 kept only 8 mV to 20 mV at every corner.

Cause. With the loop closed, O1 sits at VDD − VSG6 and the tail at VCM − VGS1. At ss, 85 °C and 1.14 V that leaves O1 − tail = 0.30 V, while M2 and M2C in weak inversion need VDSAT of 0.14 V and 0.15 V plus 50 mV each, 0.40 V in all. Lowering VSG6 for a higher O1 makes M6 several times wider, which the second pole cannot take, and raising VGS1 for a lower tail starves M5 at 0 °C. The stack cannot fit at 1.14 V with VCM at 0.65 V.

Attempts, openloop bench at slow_hot:

.. list-table::
   :header-rows: 1

   * - change
     - worst margin
     - DC gain
     - result
   * - first cut
     - M1C −52 mV
     - 65.1 dB
     - cascode in triode
   * - first stage at 90 µA, mirror W/L 60, cascode bias reset for M1
     - M2C −45 mV
     - 63.2 dB
     - M1 and M2 met, the cascodes still in triode
   * - no input cascodes, pair at L = 1 µm, M7 cascoded (M7C) from a diode fed by the load mirror
     - M1 75 mV
     - 61.2 dB
     - headroom met, gain short by 3 dB
   * - pair at L = 2 µm
     - M1 52 mV
     - 62.7 dB
     - phase margin fell to 31° at fast_cold, because the pair's gate capacitance puts a pole at GN near the crossover
   * - pair at L = 1.2 µm and 90 µA, M6 at L = 0.8 µm, M7C 500 µm/1 µm, CC 1.5 pF, RZ 9 squares, RIN 4 kΩ
     - M1 64 mV
     - 64.4 dB
     - met, kept

Fix. The input pair has no cascodes. The second stage is cascoded instead (M7C), because the lv PMOS M6 has an output resistance several times that of the lv NMOS sink and VOUT stays above 0.45 V. The DC gain now comes from a 25 dB first stage and a 39 dB second stage at slow_hot.

Offset before trim of 6 mV after the resize
-------------------------------------------

With the mirror at W/L = 30 and L = 1 µm, the cal bench gave offset_before_mv of 4.6 mV to 7.7 mV at slow_hot over 8 samples, all of one sign, and codes up to 47.

Cause. The mirror ran at twice M6's current density and at another length, so D1 and O1 differed by about 50 mV. The first stage has only 25 dB of gain, so that difference is a few millivolts at the input, and it spends a third of the trim range.

Fix. M3 and M4 were set to M6's length and current density with the DAC current included, as the balance condition asks (40 µm/0.8 µm, later 70 µm/0.8 µm with M6 at 360 µm, see below). The nominal offset before trim fell to 0.37 mV at tt.

M7C out of saturation at the bottom of the output range when hot
----------------------------------------------------------------

With VOUT held at 0.45 V by the openloop bench's servo, M7C kept only 42 mV over VDSAT at ff, 85 °C and 1.14 V, and 47 mV at tt, 85 °C and 1.14 V, while M7 had 88 mV there and only 53 mV at 0 °C.

Cause. The cascode gate VBC came from a 1/16 copy of the load current into a long, weakly inverted diode (1 µm/4 µm). Its VGS fell more slowly with temperature than VGS of M7C plus the VDSAT of M7, so the spare voltage moved from M7C to M7 as the die heated.

Fix. MXP copies an eighth of the load current into a short diode near strong inversion (0.6 µm/0.8 µm), whose temperature slope matches. M7 and M7C both keep at least 58 mV at 0.45 V at every corner and crossing on the schematic.

Open-loop gain below 60 dB at the top of the output range
---------------------------------------------------------

With VOUT held at 0.85 V, the open-loop gain was 58.6 dB at slow_hot, 58.7 dB at tt, 85 °C, 1.14 V and 59.0 dB at ff, 85 °C, 1.14 V, against 64.3 dB at VCM. The specification's row is measured at VCM, where it was met.

Cause. With M7 cascoded the second stage's gain is set by the output conductance of M6, and at 0.85 V and 1.14 V M6 has only 0.29 V across it, about 0.1 V over its VDSAT at W/L 300.

Attempts, openloop and loop benches on the schematic:

.. list-table::
   :header-rows: 1

   * - change
     - gain at 0.85 V, slow_hot
     - phase margin, fast_cold
     - result
   * - M6 360 µm/1.2 µm
     - 60.7 dB
     - 54.9°
     - phase margin missed
   * - M6 480 µm/0.8 µm, mirror 80 µm/0.8 µm
     - 62.3 dB
     - 61.8°
     - both met, the gain still 0.7 dB short of 63 dB. Not taken further, because the next step costs phase margin
   * - M6 600 µm/1 µm, mirror 100 µm/1 µm
     - 63.6 dB
     - 52.6°
     - phase margin missed, 56.3° even with RIN 3 kΩ. With RZ 12 squares and CC 1.8 pF it reached 64.1°, but settling at slow_hot grew to 74 ns
   * - M6 360 µm/0.8 µm, mirror 70 µm/0.8 µm
     - 60.9 dB
     - 63.6°
     - kept: the gain holds 60 dB at both ends at every corner and crossing, with no loss in settling or noise

Fix. M6 is W/L 450 and the mirror W/L 87, both at 0.8 µm and at one current density. The gain at the top of the range is printed by openloop (a0_high_db) at every corner and crossing. It is above the specification's 60 dB but short of the 63 dB that a 5% margin would give, see the design review.

Benches that named the schematic's devices
------------------------------------------

Once the models configuration named the core's layout, openloop and noise stopped with "no such device or model name n.xcore.xm6.nsg13_lv_pmos", and the dc_gain and noise rows had no value.

Cause. The extracted core has one device a finger (X0 to X458, in Magic's order), so the probes of the stack margins and the per-device noise shares found nothing.

Fix. openloop reads VDS − VDSAT on copies of the stack devices at their schematic sizes, driven by sources that copy the core's node voltages, and tests/test_replicas.tcl holds the copies to the schematic's sizes. noise names only the blocks that stay schematic and gives the core as the remainder.

Calibration record with a repeated time
---------------------------------------

One cal run (tt, sample 1) on the extracted core failed in meas/offset.tcl with "time 1.6001e-5 does not increase".

Cause. ngspice took steps of a few attoseconds at a breakpoint of the co-simulated FSM, and with 10 digits wrdata printed three equal times.

Fix. The decks that write records set numdgt to 15. The measurement still rejects a time that does not increase.

Layout broken by a wider MXP
----------------------------

Widening MXP from 2.5 µm to 7.5 µm in the size table gave DRC errors and an LVS mismatch, because the device grew taller than its row and its gate lost D1.

Cause. The row heights of the layout script followed the pair, the mirror and M6, but not MXP and MXN.

Fix. The rows now take the tallest device placed in them, MXP is drawn with the finger count of the table, and the size table is again the only place that holds sizes.

make sim on a fresh clone without the drawn core
------------------------------------------------

The first CI run after the core was drawn stopped in ``make sim``: signoff found no build/layout/majortrim_core.gds, because only ``make test`` built the layout and ``make sim`` runs first.

Cause. The sign-off configuration names the core's layout, so every bench of signoff/majortrim.toml needs the GDS, while ``make all`` built only the co-simulation library.

Fix. ``make all`` builds the layout too, so ``make sim``, ``make signoff``, ``make crossings`` and ``make mismatch`` all have it.

Model settling 23.5% faster than the transistors at tt
------------------------------------------------------

The first run of the model bench gave a model settling time of 31.3 ns at tt against 40.9 ns for the extracted core (23.5%, against the specification's 15%), and 30.1 ns against 43.0 ns at slow_cold. At slow_hot and fast_cold the two agreed within 5%.

Cause. The output step kicks the output cascode bias VBC by about 52 mV through the gate capacitance of M7C. The diode MXN ran at an eighth of the load current and pulled VBC back with a time constant of about 18 ns, which held VOUT 0.1% above its final value until 41 ns. The two-pole model has no such term. On a hand-edited copy of the extracted netlist, 1 µF on VBC brought the transistors to 31.5 ns. The slow node was a fault of the circuit, so the circuit was changed rather than the model.

Attempts, each on hand-edited copies of the extracted netlists of the sign-off run, with MXP and MXN scaled:

.. list-table::
   :header-rows: 1

   * - MXP, MXN
     - settle bench
     - headroom (openloop)
     - result
   * - both 8 times wider
     - 74.9 ns at tt
     - 
     - much slower, not pursued
   * - both 4 times wider
     - 32.6 ns at tt
     - M7 at VOUT = 0.45 V 41.5 mV at slow_cold
     - VBC fell about 30 mV (the narrow 0.6 µm diode's threshold differs), so M7 missed its 50 mV
   * - MXP 4, MXN 3 times wider
     - 
     - M7C at VOUT = 0.45 V 50.8 mV at slow_hot
     - too little for M7C
   * - MXP 4, MXN 3.25 times wider
     - 32.6, 35.8, 43.4 and 35.0 ns at tt, slow_cold, slow_hot and fast_cold; falling step 34 ns to 42 ns
     - M7C 61.7 mV (slow_hot), M7 62.9 mV (slow_cold) at VOUT = 0.45 V
     - phase margin 59.1° at fast_cold
   * - the same, drawn (MXP in 8 fingers of 4.375 µm, MXN 1.95 µm), sign-off run of 2026-12-25 11:03
     - 32.6, 35.8, 43.6 and 35.0 ns; the model agreed within 14.5% at tt
     - M7C at VOUT = 0.45 V 43.5 mV at slow_hot, M7 79 mV at slow_cold
     - VBC about 17 mV higher than the scaled copies gave, since eight narrow fingers of MXP carry more current than two wide ones, so M7C missed its 50 mV
   * - drawn, MXN 2.2 µm and 2.3 µm (hand-edited copies of that run's extraction)
     - 
     - 60.3 mV and 66.3 mV for M7C (slow_hot), 65.4 mV and 60.6 mV for M7 (slow_cold)
     - 2.25 µm kept, between the two

Fix. MXP is 35 µm/0.8 µm in 8 fingers (half the load current) and MXN 2.25 µm/0.8 µm, in the schematic and the layout script. The core grows to 13,324 µm², and the supply current by about 20 µA.

Model settling 15.2% slower than the transistors at tt
------------------------------------------------------

With MXN at 2.25 µm the sign-off run of 2026-12-25 11:50 gave 37.5 ns for the model and 32.6 ns for the extracted core at tt (15.2%, against the specification's 15%). The run before it, with MXN at 1.95 µm, had met the row at 14.5%. This is the third recorded attempt on the row, which stays on the pending list.

Cause, as far as it was traced. The transistors' 0.4 V step overshoots 0.8% and then undershoots 1.1% before it settles, and a 20 mV step on the same deck does the same (1.3% and 0.7%), so the shape is linear. The step computed from the loop gain that the loop bench measures (Tian's injection at GN) reproduces it, with the undershoot and its tail of about 6 ns. The two-pole loop that the model takes has the loop's crossover and phase margin, but it overshoots 2.7% and undershoots only 0.11%, just outside the 0.1% band, so its settling time is decided by that small undershoot: on the same parameters, p2 at 70 MHz or at 55 MHz instead of 63 MHz gives 30.5 ns or 42.2 ns. Least-squares fits of the measured loop gain from 1 MHz to 150 MHz or 300 MHz, with a second and a third pole, or with the first-stage mirror's pole and zero, overshoot 3% to 6% and give no such tail either (numbers from a scratch script on that run's loop records, not kept).

Fix. None yet. The loop's magnitude stays within 0.05 dB of an integrator up to the crossover while its phase falls about 0.8° a megahertz, and the tail is a feature of that size; a model term for it (a measured doublet with its own ports) is the next step, and the row is judged again after it.

Model bench stopped at fast_cold on the slew transient
-------------------------------------------------------

After MXN was widened, the model bench's open-loop deck stopped at fast_cold on its first transient ("Timestep too small" at 2.3 ps, at node vbn), so the model, its random steps and its calibration sweep had no value there, and the planted DAC polarity fault could not be judged. An earlier cut of the deck had stopped in the same place at the reference's capacitor, and VCM was then held ideal in that deck.

Cause. After ``reset``, the transient re-solves the operating point with the DC servo's inductor and capacitor and fails on its first steps. The same deck with trapezoidal integration, a smaller gmin or a 1 TΩ shunt from every node to ground runs through; it is a convergence failure, not a property of the circuit.

Fix. ``.option rshunt=1e12`` in benches/model_open.sp, and VCM again through the reference's 500 Ω and 20 pF, as in every other bench. The slew rates move by less than 0.3% at the other three corners (hand runs of the deck at each corner with and without the option).

The step's tail traced to the nulling zero
-------------------------------------------

The model's miss at tt (15.2%) was traced with short AC runs on copies of the loop bench's deck at tt with the extracted core (2026-12-25, from ``signoff sim signoff/majortrim.toml loop --corner tt``). The small-signal step of each case was computed from its closed-loop response (VIN to VOUT), and the loop gain T by Tian's injection at GN.

.. list-table::
   :header-rows: 1

   * - case
     - loop gain
     - small-signal step
   * - as built
     - fc 28.0 MHz, 66.4°
     - overshoot 1.5% at 14.4 ns, undershoot 0.66% at 22.4 ns, 0.1% at 30.0 ns
   * - VBC held at its operating point (1 F to VSS)
     - fc 27.8 MHz, 66.6°
     - 1.35%, undershoot 0.43%, 28.4 ns
   * - VBN, VBD or VCM held
     - 
     - undershoot 0.60%, 0.66% and 0.85%, 29.7 ns to 31.5 ns
   * - D1 alone, impedance with an AC current into it
     - 
     - the mirror's pole at 280 MHz (zero at 560 MHz), ten times fc
   * - RZ 6, 7.5, 10.5 and 12 squares instead of 9
     - 61.5°, 64.2°, 67.8°, 68.3°
     - undershoot 0.31%, 0.10%, 2.6% and 5.0%

Cause. Neither candidate of the plan makes the tail. Holding VBC removes a third of the undershoot, and the mirror pair at D1 lies far above the crossover. The undershoot follows the nulling resistor: the zero of RZ and CC lifts the loop gain above an integrator from about 10 MHz, by 0.8 dB at fc and 1.8 dB at 100 MHz against the two-pole loop with the same fc and phase margin. T/(1 + T) of the measured loop gain reproduces the closed loop's step within 0.05 ns, so the loop gain holds all of it. The two-pole loop fitted to fc and the phase margin therefore took a GB of 92.0 MHz, 10% above the 83.7 MHz at which the loop gain falls as an integrator (at fc/8), and its own step overshot 4% and undershot 0.16%, just outside the 0.1% band. Least-squares fits of the loop gain or of the closed loop with a third pole and a real zero, with the zero before or after the two poles, and time-domain fits of a pole-zero pair added to the two poles did not reproduce the transistors' ringing either (overshoot 2.5% to 5%, scratch scripts on these runs, not kept), so no measured doublet was added to the model.

Fix. The model bench reads GB where the loop gain is still an integrator, three octaves below fc (beta_gb_mhz on the loop bench), and takes p2 so that the two-pole loop has the transistors' phase at their crossover (meas/two_pole.tcl). The model's loop then crosses at 25.8 MHz with 68.1° at tt. The model bench gave 33.1 ns against the transistors' 32.6 ns at tt (1.6%), and 13.8%, 12.3% and 11.5% at slow_cold, slow_hot and fast_cold (``signoff sim signoff/majortrim.toml model`` at each corner, 2026-12-25, extracted core). The model matches the settling time, not the shape: it overshoots 2% and approaches from above, where the transistors overshoot 0.8% and undershoot 1.2% on the 0.4 V step. The core was not changed. After the bias block was changed for the overload (below), the sign-off run of 2026-12-25 17:41 gave 33.0 ns against 32.3 ns at tt (2.3%), and 23.7%, 10.4% and 10.9% at slow_cold, slow_hot and fast_cold. The transistors at slow_cold went from 35.7 ns to 40.7 ns, because their step now leaves the band for the last time on a ringing peak near 40 ns that reaches 0.41 mV against the band's 0.39 mV.

Supply rejection at 1 MHz below 40 dB
-------------------------------------

The psrr bench gave 30.7, 30.6, 28.2 and 32.6 dB at tt, slow_cold, slow_hot and fast_cold with the extracted core (``signoff sim signoff/majortrim.toml psrr`` at each corner, 2026-12-25 15:24, the same figures as the sign-off run of 12:48), against the stretch row's 40 dB.

Cause. To hold VSG of M6 against a supply ripple, the loop must move O1 with VDD while VOUT stays put, so the first stage drives the ripple's displacement current through CC. The rejection at 1 MHz is therefore about β·GB/f. It measured 1.7 dB to 2.0 dB above 20·log10(fc / 1 MHz) from the loop's crossover at every corner, and about as much above β·GB/f with the GB that the model bench reads where the loop gain is an integrator. It does not depend on RZ (28.93 dB at slow_hot with RZ at 9 and at 10 squares). 40 dB needs 2.3 times today's crossover at fast_cold and 3.9 times at slow_hot. The crossover is held by the phase margin at fast_cold. The second pole follows gm6 over the gate capacitance of M6 on O1, so more second-stage current at the same current density hardly moves it. A denser or shorter M6 moves it, but it lowers the second stage's gain, and the wider closed-loop bandwidth raises the output noise.

Attempts, each on the schematic core at the four corners (``signoff sim`` on a copy of signoff/majortrim.toml in build/ without the core's layout, runs of 2026-12-25 15:34 to 15:44). The schematic baseline gave 30.6, 30.4, 28.1 and 32.5 dB, 62.3° at fast_cold, 0.363 mV at slow_cold and 0.368 mA at tt. Phase margin is given at fast_cold, noise at slow_cold, and supply current at tt from the psrr deck's operating point without IBIAS (the whole bench at tt agreed within 0.3 µA on the baseline and on the fourth attempt):

.. list-table::
   :header-rows: 1

   * - change
     - PSRR at 1 MHz, tt, slow_cold, slow_hot, fast_cold
     - phase margin, noise, current
     - result
   * - more gm1: tail 105 µA (M5 105 µm), mirror 81 µm for the balance condition
     - 31.7, 31.5, 29.2, 33.6 dB
     - 58.5°, 0.378 mV, 0.382 mA
     - every binding row held, 1.1 dB gained. 110 µA gave 57.3°, and 180 µA with the pair at 216 µm gave 36.5 dB at slow_hot with 28.8°
   * - less CC: 30.5 µm square (1.40 pF), RZ 9 squares
     - 31.4, 31.2, 28.9, 33.3 dB
     - 58.0°, 0.369 mV, 0.368 mA
     - held on the schematic. On a hand-edited copy of the extracted netlist the same CC gave 54.8°, and CC 31.5 µm with RZ 10 squares held 58.3° for 28.5 dB at slow_hot
   * - less CC with RZ retuned: 30.2 µm, RZ 11 squares
     - 31.6, 31.4, 29.1, 33.5 dB
     - 57.9°, 0.393 mV, 0.368 mA
     - noise margin lost
   * - more second-stage current: M6, M7 and M7C 1.74 times wider, 435 µA at the same current density
     - 30.0, 29.8, 27.6, 31.9 dB
     - 63.4°, 0.350 mV, 0.544 mA
     - phase margin up only 1.1°, because the gate capacitance of M6 grew with gm6. Settling at slow_hot 53.1 ns
   * - 435 µA with M6 kept at 360 µm (mirror 40.5 µm and MXP 20.3 µm for the balance condition), CC 29 µm, RZ 9 squares
     - 32.2, 32.0, 29.7, 34.1 dB
     - 58.8°, 0.376 mV, 0.546 mA
     - gain at VOUT = 0.85 V fell to 57.8 dB at slow_hot, below its 60 dB row
   * - the same with M6, the mirror and MXP at L = 0.6 µm (M6 270 µm), CC 25.3 µm, RZ 12 squares
     - 34.8, 34.8, 32.3, 36.7 dB
     - 58.2°, 0.463 mV, 0.546 mA
     - noise missed at tt, slow_cold and slow_hot, and the DC gain fell to 61.9 dB at slow_hot

Result. With the phase margin held, no attempt came within 7 dB of the row at slow_hot, and the 180 µA tail that gave up the phase margin still missed it by 3.5 dB. The best figure with every binding row held with 5% margin was 29.2 dB at slow_hot on the schematic, where the phase margin at fast_cold reads 3.2° above the extracted core's, and 28.5 dB on the extracted core. The first and fourth attempts were not drawn or run on an extracted core. The design is unchanged, and the row is recorded as out of reach with this analysis.

Overload recovery above 100 ns after the low rail
-------------------------------------------------

The first run of the overload bench (``signoff sim signoff/majortrim.toml overload``, 2026-12-25, extracted core) took 106.5 ns at tt and 132.6 ns at slow_hot to return from the low rail to VOUT = 0.45 V within 0.1%, with VIN at 1.0 V and 0.3 V during the overload. With VIN at VDD and at 0 V, the hardest overdrive within the supply, a copy of the slow_hot deck took 135.7 ns. The return from the low rail to 0.45 V was the slowest of the four at every corner.

Cause. At the low rail M7C and M7 leave saturation and S7 falls to about 8 mV. On the way back S7 jumps to about 0.3 V, and the gate charge of M7 kicks VBN up by 25 mV to 31 mV. VBN was held only by the 10 µA diode behind RBN, about 9 kΩ into 6 pF to 9 pF of gate, so it recovered with a time constant near 56 ns, and the currents of M5 and M7 followed it. At tt VOUT was still 1.5 mV off at 50 ns and 0.5 mV off at 100 ns. The kick also reached VBD through the diode node.

Attempts, overload bench on the extracted core with the bias block changed:

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - VBN from a diode at 40 µA, fed by an uncascoded 1:4 copy of IBIAS through a PMOS mirror
     - 50.7 ns at tt, but VBN sat 5.7 mV (tt) to 9.0 mV (fast_cold) above the reference diode, 10% to 16% more current in M5 and M7 with only 1.35° of phase margin to spare at fast_cold. Dropped
   * - the same with the reference, the copy and the PMOS output cascoded
     - 65.7, 69.0, 73.4 and 66.1 ns at tt, slow_cold, slow_hot and fast_cold, VBN within 1 mV of the reference. Kept

Fix. VBN is driven by a diode at four times IBIAS, whose 1/gm is about 1.6 kΩ, fed from VDD by a cascoded 1:4 copy, and VBD is taken from the reference diode, which the kick does not reach. The line returns in about 10 ns, and the tail that remains follows VBC. The bias block now draws 50 µA from VDD, so the supply current at tt rose from 0.378 mA to 0.429 mA, and the IBIAS pin sits at 0.58 V to 0.76 V instead of 0.28 V to 0.36 V because of the cascode diode. Start-up was checked on the bias block alone with 9 pF on VBN, IBIAS stepped on and VDD ramped: VBN was within 0.1% 255 ns after the IBIAS step at slow_cold and 219 ns at fast_cold (scratch decks, not kept). The block has no loop, so it has no zero-current state.

Sweep test crashed gnuplot with an empty HOME
---------------------------------------------

The first CI run on a fresh clone with an empty HOME (2026-12-25 17:52) failed in the measurement tests: the new test of the mismatch table script made its histogram and gnuplot stopped with a segmentation violation, so two checks failed (sweep.mismatch.run and sweep.mismatch.png).

Cause. gnuplot 6.0 crashes when HOME is set but empty. The Makefile unset HOME for the plot targets it ran, but the tests call the table script directly, outside those targets.

Fix. scripts/gnuplot.tcl, through which every plot and table script runs gnuplot, unsets HOME for gnuplot when it is empty, and the Makefile's own wrapper is gone. ``HOME= tclsh tests/run.tcl`` passes every test.

A power-down that no clock edge sees
------------------------------------

The FSM bench with the first power-down logic (2026-12-25, real-number model at nominal tt parameters) gave a wrong code when PD rose 0.5 µs before the 4th edge and fell in the time step of that edge, so that the edge sampled it low: with an offset of 2.71 mV the MSB was decided on DET low, DONE rose on the 9th edge and the code was 011111 instead of 100110, 7 steps or about 3.4 mV at VIN. A PD held from edge 3 to edge 4 gave the same code. 497 checks of the final bench failed on that logic, all in runs where no rising edge sampled PD high (short pulses and a clock stopped during power-down).

Cause. PD's last level was registered only on rising edges, so a pulse between two edges left no trace in the FSM. The core had gated CAL off during the integration half, the detector's input was clamped low, and the next edge decided on that level with no hold period, on a core that could still be waking up.

Fix. PD sets pd_last at once, and the first rising edge that samples PD low clears it, so every power-down costs the decision in progress and one hold period with PRESET high, whether or not an edge saw PD high. Reset sets pd_last too. The 145 power-down runs of the FSM bench, short pulses and a stopped clock included, end with the code of the uninterrupted search.

Model bench's slew run stopped at slow_cold
-------------------------------------------

The first sign-off run with the power-down switches (2026-12-25 19:43) stopped the model bench at slow_cold: the rising slew transient of benches/model_open.sp ended on its first step with "timestep too small" at VCM, the slew rate had no value, and the model's rows and the trim-polarity fault, which needs them, failed.

Cause. The transient starts from the operating point that reset solves again with the servo's 1 F and 1 MH, which leaves the first steps stiff. The same deck had stopped at fast_cold before the 1 TΩ shunts were added, and the switches' small capacitances moved slow_cold onto the edge.

Fix. Both slew transients hold their step to 50 ps. The slew rates at the four corners moved by less than 0.1% against the run of 17:41 (54.04 V/µs rising and 50.51 V/µs falling at slow_cold).

Power-down current above 1 µA at ff, 85 °C
-------------------------------------------

The first crossing run with the power-down mode (``make crossings SWEEP_JOBS=8``, 2026-12-25 20:36 to 20:57) gave 1.07 µA on the pd bench at ff_85c_1v14_bcs and ff_85c_1v14_wcs, against the project's 1 µA, while the four sign-off corners gave at most 0.12 µA.

Cause. The power-down switches hold D1 and O1 at VDD, and the input pair's gates stayed at VCM through the series and GP switches, so M1 and M2 were on and the tail rose to 0.62 V. M5, with its gate at VSS, then leaked about 0.76 µA at that drain voltage (a copy of M5 at the schematic's size in a scratch deck of the crossing), because the lv NMOS leaks about 5 nA/µm at ff and 85 °C. Splitting the supply current by block put 0.97 µA of the 1.11 µA in the core.

Fix. In power-down the series and GP switches open and two small NMOS switches pull GN and GP to VSS, so the pair is off in series with the tail (the tail fell to 65 mV in the scratch deck). The pd bench then gave 0.745 µA at ff_85c_1v14_bcs and 0.024 µA at tt, with the phase margin at fast_cold (58.9°), the noise at slow_cold (0.346 mV) and the wake-up at slow_hot (301 ns) unchanged. The rest is subthreshold leakage of the long NMOS devices (M5 with the pair off, M7, the DAC units) and of M6, which no switch of this size removes.

Settling figures lengthened by a 1 ns step
------------------------------------------

The whole bench ran its whole record, calibration included, at a 1 ns maximum step, and gave 38.3 ns for the 0.1% settling of the step at tt against 32.3 ns on the settle bench, which takes the same step at 0.1 ns (sign-off run of 2026-12-25 21:22, extracted core). The two benches differ in the trim code (33 after calibration against 32), which moves the offset by half a millivolt and not the settling time. A trial of the overload bench at tt with a 1 ns step everywhere (scratch copy of its deck, 2026-12-26, before the bias block changed) gave 60.8 ns for the return from the high rail to 0.85 V against 55.2 ns at 0.1 ns.

Cause. In these records the simulator takes the maximum step almost everywhere, since its truncation error allows more, so the step sets how finely the tail is followed. At 1 ns the last exit from the 0.4 mV band moved onto a different ripple of the tail.

Fix. Each bench now steps as finely as its figure needs and no finer. The overload and kickback benches run at 0.5 ns, which gave the four overload returns within 0.6% of the 0.1 ns figures on the same deck (66.2 ns against 65.8 ns for the worst at tt), and the settle bench stays at 0.1 ns. The whole bench runs at 20 ns through the calibration, whose figures are levels and edge times, and a pulse train on a node of its own puts a breakpoint every 2.5 ns through the step, so the simulator's step stays at or below 1 ns there. It now gives 32.1 ns at tt and 41.6 ns at slow_cold against 32.0 ns and 40.8 ns on the settle bench (timing runs of 2026-12-26, ``signoff sim`` at each corner with nominal devices). In the sign-off run of 2026-12-26 04:04 the function rows read 32.1 ns at tt (38.3 ns before) and 42.2 ns at worst (slow_hot, 43.2 ns at slow_cold before). The bias block changed in the same work and moved the settle bench by less than 1%, so nearly all of the change comes from the step.

Series switch above its 500 Ω budget at slow_cold
-------------------------------------------------

The first draw of majortrim_calsw came with its own row, the on-resistance of the series switch from X to GN with X at VCM (calsw_series bench), against the plan's budget of 500 Ω at slow_cold. The switch of the first cut (NMOS 10 µm, PMOS 20 µm) gave 1109 Ω at slow_cold and 703 Ω at slow_hot, drawn and on the schematic alike (run of ``signoff run`` on a copy of signoff/leaves.toml holding that leaf alone, 2026-12-26 05:45).

Cause. At 1.14 V with X at 0.65 V the NMOS has about 0.49 V of gate drive, within a few tens of millivolts of its threshold at 0 °C, and the PMOS carries nearly all of the current with about 0.65 V. The width had been set for the noise budget, which the output noise row met, and the resistance itself had not been measured.

Attempts, each with the switch on the schematic: calsw_series at slow_cold and the loop bench at fast_cold, where the phase margin is least (``signoff sim`` on copies of the two configurations in build/, 2026-12-26 05:50 to 05:54). The phase margin must stay at or above 57.75°, 5% over the specification's 55°.

.. list-table::
   :header-rows: 1

   * - NMOS, PMOS width
     - on-resistance
     - phase margin
     - result
   * - 10 µm, 20 µm (first cut)
     - 1109 Ω
     - 58.9°
     - budget missed
   * - 30 µm, 60 µm
     - 368 Ω (drawn)
     - 57.3°
     - margin on the phase margin lost, by the capacitance that the switch adds to X
   * - 20 µm, 40 µm
     - 552 Ω
     - 58.2°
     - budget missed
   * - 10 µm, 40 µm
     - 563 Ω
     - 58.5°
     - budget missed
   * - 5 µm, 50 µm
     - 456 Ω
     - 58.3°
     - met, but 1.75 kΩ with X at 0.55 V
   * - 10 µm, 60 µm
     - 378 Ω
     - 57.9°
     - met, with little margin on the phase margin
   * - 10 µm, 50 µm
     - 452 Ω
     - 58.2°
     - met, kept

Fix. The PMOS is 50 µm in ten 5 µm fingers and the NMOS stays at 10 µm. At slow_cold NMOS width buys little: 10 µm more of it lowered the resistance by 2% and cost 0.3° (20 µm and 40 µm against 10 µm and 40 µm), while 5 µm less left the resistance at X = 0.55 V, where the NMOS matters more, at 1.75 kΩ. The GP switch stays at 40 µm and 80 µm, outside the loop.

Lone via pads of the bias leaf below the metal area rules
---------------------------------------------------------

The first draw of majortrim_bias failed the kit's DRC with four Metal1 pads under the minimum area (0.074 µm² against 0.09 µm², the poly contacts of the one-finger power-down switches), eight Metal2 pads (0.086 µm² against 0.144 µm², the via2 on the gate contacts of the cascode pair and of the input switch, and on both ends of the VBD filter resistor) and one TopMetal1 corner (1.58 µm across against 1.64 µm, where the strap to the top plate of the VBD capacitor ended 1.2 µm inside the plate).

Cause. The kit's via procedures draw only the enclosure of the cut, and the gate contacts carry no Metal2 of their own. The first padding of the Metal2 pads, widened to 0.5 µm, came within 0.06 µm of the drain columns (M2.b).

Fix. The Metal1 pads are 0.42 µm by 0.26 µm, the Metal2 gate pads are drawn 0.37 µm long away from the device instead of wider, the resistor's end pads are 0.6 µm by 0.5 µm, and the TopMetal1 strap reaches 1.8 µm into the plate. The block then passed DRC and LVS.

Macro's VBD landing on the opening of the gate plate
----------------------------------------------------

The first macro failed DRC with an isolated Metal4 pad (M4.d) where the VBD column came down at (40 µm, 60 µm). The core's VBD Metal4 is a U around the DAC, open in the middle, and its bounding box had been read as a solid plate. The column now lands on the right leg of the U at 45.05 µm.

Macro script that loaded a stray copy of itself
-----------------------------------------------

A trial of the macro script saved the cell with a path as its name, which Magic took as the cell's new name, and left majortrim_top.mag in the project's root. The next build found that file first on Magic's search path, placed every leaf a second time on top of the first, and wrote an empty GDS. The script now sets the cell's file path to build/layout and writes the macro alone, and the stray file was deleted. The leaves are written only by their own scripts, since a macro that rewrote them would change make's targets behind its back.

Flat macro settling 17% above the leaves' at tt
-----------------------------------------------

The first macro placed the leaves in the order bias, gain, switches, gating and detector, and its settle bench with the macro extracted flat gave 37.5 ns at tt against 32.0 ns with each leaf extracted alone (``signoff sim signoff/top.toml settle --corner tt``, 2026-12-26 07:35, against the CI run's sign-off run of 2026-12-26, interrupted during its faults), with the rising overshoot at 1.53% against 1.12%.

Cause. The switches' GN port lay at the far right of the row, so GN, the op amp's inverting input, ran 123 µm along the channel to its pin at the core's left edge. Its capacitance sits on the node that sets the feedback factor, so the loop rang more and the last exit from the 0.1% band moved one ripple later.

Fix. The switches and the gain are mirrored and placed first, so GN runs about 4 µm in the channel and X stays short. The flat macro then gave 32.1 ns at tt, and 0.44%, 0.14% and 0.51% above the leaves' figures at tt, slow_hot and fast_cold in the CI run that made the sign-off run of 2026-12-26 08:15.

Time-outs of the settle and model benches in CI
-----------------------------------------------

Two sign-off runs of signoff/majortrim.toml on this machine lost rows to time-outs: the settle bench passed its 6 minutes while another configuration ran beside it (2026-12-26 06:40), and in a CI run on a fresh clone the model bench passed its 6 minutes (2026-12-26 07:30).

Cause. Every bench runs about three times slower here than on the machine of the timing runs that set the time-outs. The settle bench of the commit of the run of 04:04 took 252 s at tt here against 87 s there, and the model bench took more than 6 minutes against 133 s.

Fix. The time-outs were set again from the CI run's longest bench times with room for twice as long: settle 12 minutes (203 s measured), model 15, cal 8 (213 s), pd 5 (102 s) and fsm 4 (74 s). The figures themselves do not depend on the time-outs.
