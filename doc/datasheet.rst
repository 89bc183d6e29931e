majortrim datasheet
===================

majortrim is an inverting gain-of-two driver for a 10-bit sampling SAR on IHP SG13G2 (sg13_lv devices). It drives the SAR's sampling switch and 2 pF array from 0.45 V to 0.85 V around a 0.65 V common mode, and trims its own input offset after every reset with a 6-bit current DAC on the first-stage load. Between conversion bursts a power-down pin turns every bias current of the driver off and keeps the trim code.

The amplifier is a two-stage Miller op amp. An NMOS pair (M1, M2, 108 µm/1.2 µm) at 45 µA a side drives a PMOS mirror (M3, M4). The second stage is a PMOS common source (M6) with a cascoded NMOS sink (M7, M7C), whose cascode gate VBC comes from a diode fed by a copy of the load current. RZ (rppd, about 2.3 kΩ) and CC (cap_cmim, 1.5 pF) compensate the loop between the first-stage output O1 and VOUT. RIN and RF are rppd units of 4 kΩ, one for RIN and two in series for RF. The bias block takes IBIAS through a PMOS switch into a cascoded reference diode, copies it four times through a PMOS mirror from VDD into the line diode that drives VBN for M5 and M7, and filters the reference diode's gate voltage onto VBD for the DAC units.

.. code-block:: text

                 RIN 4 kohm          RF 8 kohm
    VIN ---------/\/\/\-----+--------/\/\/\---------------+
                            | X                           |
                      +-----+------+                      |
    VCM --------------| calsw      |-- GN --+   +---------+------+--- VOUT --- SAR switch --- 2 pF
                      |            |-- GP --+---| core           |      |
                      +------------+            | M1..M7, RZ, CC |      |
                            ^ CAL               | PRESET, DAC    |      |
                            |                   +----------------+      |
                            |                      ^ TRIM[5:0]  ^ VBN, VBD
    CLK,RST_N,EN,PD   +-----+---------+            | PRESET     |        +--------+
    ----------------->| majortrim_cal |------------+       +----+---+    | detect |
                      | (FSM)         |<-- DET ------------| bias   |    +---+----+
                      +---------------+                    +--------+        |
                            DONE                          IBIAS 10 uA        +---> DET

Every block is drawn: the core (op amp, RZ, CC, the preset switch and the trim DAC) and the five leaves (bias, gain, calibration switches, detector and power-down gating). Unless a line says otherwise, every figure below is simulated with the core and each leaf extracted from its own layout inside majortrim_top, and only the FSM's output buffers, which are standard cells, come from the kit's netlists. signoff's own tables call such figures schematic, because those buffers are not extracted. The model's figures come from the real-number model, with parameters that the model bench measures on the same netlists at each corner, and the logic's figures from the FSM's own benches and flow. The figures come from the sign-off run of 2026-12-26 08:15 (``signoff run signoff/majortrim.toml``, run by ``make test`` in CI on a fresh clone of commit bc05b57). The crossing and mismatch tables come from ``make crossings`` and ``make mismatch`` of 2026-12-26 03:19 to 03:46, made before the leaves were drawn and the series switch was widened, with the core extracted and the other blocks from their schematics, and they were not run again.

Pins
----

majortrim_top:

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.14 V to 1.26 V, ground
   * - IBIAS
     - input
     - 10 µA into the bias block's reference diode through its input switch, from the system. The pin sits at 0.613 V (fast_cold) to 0.775 V (slow_cold). In power-down the switch opens, so the pin rises to the source's supply and a source made of a PMOS mirror carries only leakage
   * - VCM
     - input
     - 0.65 V common mode, drives GP and the calibration shunt only, and nothing in power-down
   * - VIN
     - input
     - 0.55 V to 0.75 V for the 0.85 V to 0.45 V output range, through RIN = 4 kΩ
   * - VOUT
     - output
     - 0.45 V to 0.85 V into the sampling switch and 2 pF
   * - TRIM[5:0], CAL, PRESET
     - input
     - from majortrim_cal. CAL and PRESET reach the analog blocks only while PD is low
   * - DET
     - output
     - detector output to majortrim_cal, valid while CAL is high and PD is low
   * - PD
     - input
     - power-down, active high, from the system. Needs no clock

majortrim_cal (rtl/majortrim_cal.sv):

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - CLK
     - input
     - 500 kHz calibration clock
   * - RST_N
     - input
     - asynchronous reset, active low: state IDLE, held and trial code 100000, CAL, PRESET and DONE low
   * - EN
     - input
     - a rising edge starts a search, a falling edge clears DONE or aborts a search
   * - PD
     - input
     - power-down, active high, the same pin as majortrim_top's: freezes a search. Must not change from 10 ns before to 10 ns after a rising CLK edge
   * - DET
     - input
     - from majortrim_top
   * - TRIM[5:0]
     - output
     - trial code during a search, held code otherwise
   * - CAL, PRESET
     - output
     - to majortrim_top
   * - DONE
     - output
     - high from the end of a search until EN falls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply VDD
     - 1.14 V to 1.26 V
   * - temperature
     - 0 °C to 85 °C
   * - bias current into IBIAS
     - 10 µA, from a source that holds it with the pin at up to 0.775 V and whose output may rise to VDD in power-down. Every figure is for 10 µA unless stated. A higher current lowers the phase margin at fast_cold, which falls below 55° with VOUT at 0.45 V when IBIAS is 10% high
   * - common mode at VCM
     - 0.65 V, from the SAR's reference (500 Ω and 20 pF in every bench)
   * - output range
     - 0.45 V to 0.85 V
   * - VIN while CAL is high
     - 0.55 V to 0.75 V
   * - load
     - the SAR's sampling switch and 2 pF
   * - calibration clock CLK
     - 500 kHz

Trim procedure
--------------

After power-up, RST_N is pulsed low with the clock running. The reset sets the held and trial codes to 100000, clears CAL, PRESET and DONE and puts the FSM in IDLE. EN is then raised. EN passes a two-flop synchroniser, and the edges below are counted from the first rising CLK edge that samples EN high:

.. list-table::
   :header-rows: 1

   * - CLK edge
     - action
   * - 1, 2
     - synchroniser
   * - 3
     - CAL rises, trial code 100000
   * - 4 to 8
     - decide bits 5 to 1 from DET, set the next trial bit
   * - 9
     - decide bit 0, load the held code, CAL falls, DONE rises

DONE therefore rises 16 µs to 18 µs after EN, depending on the phase of EN against the clock (17.97 µs on the cal bench, where EN rises 30 ns after a clock edge). While CAL is high the series input switch is open, GN is tied to VCM, the detector is connected and a half-step DAC unit is on, so the op amp compares its own offset with the loop open. VIN must stay within its range of 0.55 V to 0.75 V while CAL is high. RF and RIN still load VOUT towards VIN and move each decision, and with VIN at VDD through the search the offset after calibration can exceed the specification's 1.5 mV. During the first half of each decision period PRESET shorts the first-stage output to VOUT, which clears the Miller capacitor's memory of the previous trial, and the next rising edge reads DET. A high DET keeps the trial bit. The held code drives TRIM until the next search, and DONE stays high until EN falls.

EN falling ends a search, with a latency. The FSM acts on a change of EN at the second rising CLK edge after the first edge that samples it, 4 µs to 6 µs after the change. A fall of EN first sampled by the 7th edge or earlier aborts the search: CAL and PRESET fall, TRIM returns to the held code and DONE stays low. A fall first sampled by the 8th edge or later (a fall during the last two decision periods) does not abort. The search completes, the new code is held, DONE rises on the 9th edge with EN already low, and it falls on the second edge after the one that first sampled EN low. A new rising EN searches again from 100000.

VOUT must be given 1 µs after DONE to return from the rail before it is sampled. The largest recovery to within 2 mV of the settled level measured on the cal bench is 26.4 ns (fast_cold, sign-off run of 2026-12-26 08:15, every block extracted) and 28.5 ns at the crossings (ff_85c_1v14_wcs, ``make crossings`` of 2026-12-26 03:19, core extracted).

A high TRIM bit steers its group to the diode side of the mirror, which pulls VOUT down and the offset at VIN with it. One code step moves the offset at VIN by 0.39 mV to 0.60 mV over the corners, crossings and mismatch samples (cal's dac_step_mv), smallest at slow, cold and low supply, so the range is at least ±12.0 mV at VIN. The detector's decision is biased in the same direction as the half-step unit, so the search tends to end one code past the nearest one, and the residual after calibration was negative in every sample of the sign-off and crossing runs and in all but one of the 160 samples of the mismatch run of 2026-12-26 (by 0.51 to 0.75 of a step on average over the 40 samples at each corner). This term is part of the offset budget and is not removed.

The offset is calibrated after every reset. A new search is needed after a change of supply or temperature that moves the offset by more than the margin left in the offset row (0.96 mV at slow_hot in the sign-off run).

Power-down
----------

PD high turns the driver off between conversion bursts. Inside majortrim_top a gate (majortrim_pdgate) passes CAL and PRESET to the analog blocks only while PD is low, so the calibration switches, the half-step unit, the detector and the preset switch turn off with PD and need no clock. The bias block opens its input switch and pulls the reference diode, VBN and VBD to VSS and its PMOS mirror's gate to VDD. The IBIAS pin is then released: it rises to the supply of the system's source, and a source made of a PMOS mirror leaves saturation and carries only leakage. The core pulls O1 and D1 to VDD, so M6, the mirror and MXP are off and VBC falls through MXN. The series and GP switches open and GN and GP are pulled to VSS, so the input pair is off in series with the tail, which would otherwise leak about 1 µA at ff and 85 °C. VOUT floats and follows VIN through RF and RIN, and VCM carries no load. majortrim_cal stays powered and holds the trim code.

.. list-table::
   :header-rows: 1

   * - figure
     - worst, at its corner
   * - VDD current 2 µs after PD rises in a search, IBIAS and the logic on their own supplies
     - 0.078 µA at slow_hot
   * - current of the IBIAS source, a PMOS mirror on its own supply, 2 µs after PD
     - 0.18 nA at slow_hot
   * - CAL and PRESET at the analog blocks after PD rises at its buffer
     - 1.85 ns at slow_cold
   * - wake-up, PD falling until VOUT stays within 0.1% of its settled level (VIN at 0.75 V, code 111111)
     - 294.3 ns at slow_hot
   * - the same with IBIAS 10% low (printed only)
     - 290.7 ns at slow_hot
   * - the same after a 20 ns PD pulse (printed only)
     - 293.9 ns at slow_hot, VOUT down to 0.137 V at slow_cold
   * - offset at VIN after a 2 µs power-down and the wake-up, 8 fixed-seed samples a corner
     - 0.542 mV at slow_hot
   * - change of that offset across the power-down
     - below 0.001 mV at every corner

Every corner is in the table "Power-down, IBIAS and the logic on their own supplies" under Electrical characteristics. The wake-up is set by the DAC's gate line, whose filter resistor charges the DAC's gates with a time constant of roughly 80 ns (estimated from the resistor and the gate area). At code 111111 the DAC's current differs most between the two sides, so the time is longest there. Before it settles, VOUT swings down from VIN's level and undershoots to about 0.14 V at tt, because the sink M7 is biased before the loop has pulled O1 down from VDD.

.. figure:: wake_tt.png

   VOUT and the VDD current on the wake bench at tt, every block extracted, PD falling at time zero with VIN at 0.75 V and the code held at 111111 (sign-off run of 2026-12-26 08:15; plot by ``make plots``).

Burst-mode use
~~~~~~~~~~~~~~

1. After power-up, pulse RST_N low and raise EN as under Trim procedure. PD may already be high, or rise at any time during the search.
2. Raise PD after the last conversion of a burst. The IBIAS source may stay on, because the bias block releases the pin and a PMOS-mirror source then carries only leakage at most 0.18 nA on the pd bench at the four corners and 2.3 nA at the crossings. A source whose current does not collapse when its output reaches its own supply must be turned off by the system.
3. Lower PD at least 1 µs before the first sample of the next burst. The SAR must not sample VOUT during the wake-up. A PD pulse of any length costs a whole wake-up: after a 20 ns pulse VOUT dips to as low as 0.137 V (slow_cold) and returns to within 0.1% after up to 293.9 ns (slow_hot, wake bench), as long as after a long power-down, because the pulse already pulls the bias lines to VSS and O1 and D1 to VDD.
4. The clock may stop while PD is high. PD must not change from 10 ns before to 10 ns after a rising CLK edge, because majortrim_cal reads it without a synchroniser so that the edge that first samples it takes no decision. Changing PD on the falling edge of CLK, or while CLK is stopped, meets this.
5. A new calibration is needed only when the supply or temperature moves the offset, as after any search. A power-down with the code held does not.

Power-down during a search
~~~~~~~~~~~~~~~~~~~~~~~~~~

A search that PD interrupts freezes. Its state, trial bit, trial code and held code are kept, CAL stays high at majortrim_cal's output (the analog blocks see it low), no decision is taken and DONE does not rise. After PD falls, the FSM holds PRESET high for one whole period and then retakes the interrupted decision, so the search ends with the code of an uninterrupted one. Edges are rising CLK edges, A is the first one after PD falls, and T is the 2 µs clock period:

.. list-table::
   :header-rows: 1

   * - event
     - majortrim_cal
   * - PD rises
     - no output moves. CAL and PRESET fall at the analog blocks within 2 ns, and DET goes low
   * - every edge with PD high
     - no decision. PRESET is high until A + 1.5 T
   * - A, also after a PD pulse that no edge saw high
     - no decision. PRESET stays high through the whole period A to A + 1
   * - A + 1
     - no decision. PRESET stays high for the first half of the period, as in every decision period
   * - A + 2
     - the interrupted decision is retaken, and the search goes on
   * - EN rising while PD is high, FSM idle
     - CAL rises at A + 1, the MSB is decided at A + 2, DONE rises at A + 7
   * - EN falling while PD is high, clock running
     - the search is aborted two edges after the edge that first samples EN low, as without PD
   * - RST_N low while PD is high
     - reset as at any time: IDLE, code 100000

The retaken decision comes 4 µs to 6 µs after PD falls. DONE rises on edge 11 + n after EN instead of edge 9, where n is the number of edges that sampled PD high, and n is 0 for a pulse between two edges. With PD 10 µs high and 10 µs low from EN rising, DONE rises on edge 20. A power-down while the FSM is idle or done changes nothing in majortrim_cal.

Simulation corners
------------------

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 °C
     - typical
   * - slow_cold
     - slow
     - 1.14 V
     - 0 °C
     - worst case
   * - slow_hot
     - slow
     - 1.14 V
     - 85 °C
     - worst case
   * - fast_cold
     - fast
     - 1.26 V
     - 0 °C
     - best case

The crossings that the ranges also allow are listed with their results under Crossings.

Electrical characteristics
--------------------------

Closed loop at gain −2 into the sampling switch and 2 pF, nominal devices, unless stated. The settle bench holds the trim at code 32. The whole bench calibrates first and then steps, and gives the supply current over the offset window. The calibration table is the worst (or the range) of 8 fixed-seed mismatch samples at each corner on the cal bench, with VIN at VCM through the search.

.. include:: signoff.rst.inc

The noise figures are .noise estimates of a circuit that is clocked only during calibration. The extracted blocks' devices carry no schematic names, so the shares are summed by block instance from every device's noise density, and the core's share is the remainder after the named blocks, which includes the small terms of the detector and the sources. The falling step overshoots by up to 12.0% at fast_cold, a large-signal effect of the slewing first stage, and still settles in 43.2 ns. The supply current includes about 51 µA that the bias block's mirror draws from VDD.

The overload bench drives VOUT into each rail for 0.5 µs with VIN at VDD or at 0 V and returns it to 0.45 V and to 0.85 V. The slowest return is 73.2 ns, from the low rail to 0.45 V at slow_hot, and at the other three corners a return from the high rail is the slowest (66.0 ns to 68.7 ns). At the low rail M7C and M7 leave saturation, and on the way back the gate charge of M7 kicks VBN by up to 21 mV, which the line diode pulls back in about 10 ns. The tail that remains follows the cascode gate VBC, which moves by up to 344 mV during the overload. The kickback bench closes the sampling switch onto VOUT, held at 0.45 V and at 0.85 V, with the 2 pF array cleared to 0 V or charged to VDD. VOUT and the array are within 0.1% of their level after at most 47.7 ns (array from VDD, slow_hot). On the falling step of the settle bench VBC rises by at most 23.2 mV while M3's slewing current flows through MXP, and M7C keeps at least 59.9 mV over its VDSAT (slow_hot).

.. figure:: whole_tt.png

   VOUT and the trim code on the whole bench at tt with nominal devices: reset, calibration from 7 µs to 19 µs, the offset window, VIN to 0.75 V and the step to 0.55 V at 21.05 µs. Written by ``make sim`` (scripts/plot_whole.tcl from ``signoff sim signoff/majortrim.toml whole --corner tt --samples 0``), here from the ``make sim`` of the CI run of 2026-12-26 that made the sign-off run of 08:15, with every block extracted.

.. figure:: settle_tt.png

   VOUT on the settle bench at tt with nominal devices and the extracted core: the 0.45 V to 0.85 V step and the step back, trim held at code 32 (sign-off run of 2026-12-26 08:15, every block extracted; plot by ``make plots``, scripts/plot_curves.tcl).

.. figure:: loop_tt.png

   Loop gain and phase at β = 1/3 at tt, every block extracted, from the loop bench (sign-off run of 2026-12-26 08:15; plot by ``make plots``).

.. figure:: noise_tt.png

   Closed-loop output noise density at tt, .noise estimate with VOUT at VCM, every block extracted, from the noise bench (sign-off run of 2026-12-26 08:15; plot by ``make plots``).

Figures by view
---------------

Every row of signoff/majortrim.toml from two runs of the same benches: with every block simulated from its schematic (``make schematic-run``, which runs a copy of the configuration without the layout keys) and with the core and the five leaves extracted from their layouts, each alone. The FSM's buffers are standard cells simulated from the kit's netlists in both, so signoff's own status reads "on the schematic" in both. The table is written by ``make tables`` (scripts/view_tables.tcl) from the two runs' row tables, with the worst corner in parentheses and the change from the schematic to the layout.

.. include:: views.rst.inc

Sixteen rows move by more than 3% from the schematic to the layout. The phase margin falls from 61.4° to 58.3° at fast_cold and the noise from 0.354 mV to 0.336 mV at slow_cold, both through the wiring capacitance of the extracted core and leaves, which lowers the loop's crossover. The 0.1% settling is the last exit from a narrow band of a ringing tail, so a small change of the ringing moves it by a whole ripple: 47.0 ns to 42.7 ns at slow_hot on the settle bench (both rows of that bench, and the whole bench at every corner), and 32.0 ns to 36.8 ns on the whole bench at tt, where the settle bench stays at 32.0 ns. The model's error against the transistors at tt follows the transistors' settling (1.0% to 2.3%). The wake-up after PD lengthens from 252 ns to 295 ns at slow_hot, since the extracted DAC gate lines and VBD filter carry more capacitance, and the gated CAL and PRESET fall 0.15 ns later (1.86 ns to 2.00 ns at slow_cold) behind the extracted gating and its wires. M7C's margin on the falling step moves from 62.7 mV to 59.9 mV with the ringing. The offsets before trim (0.80 mV to 0.92 mV, printed only) and after the wake-up (0.647 mV to 0.624 mV) move because the extracted blocks renumber their devices, so each fixed-seed sample gives them other draws. The offset change across power-down stays at the simulator's resolution (1e-7 mV to 1.5e-7 mV).

The macro extracted flat against the leaves extracted alone, 0.1% settling of the settle bench's rising step (signoff/top.toml and signoff/majortrim.toml in the CI run that made the sign-off run of 2026-12-26 08:15, compared by ``make macro-check``, at most 5%):

.. list-table::
   :header-rows: 1

   * - corner
     - macro extracted flat (ns)
     - leaves extracted alone (ns)
     - change
   * - tt
     - 32.11
     - 31.97
     - +0.44%
   * - slow_hot
     - 42.76
     - 42.70
     - +0.14%
   * - fast_cold
     - 35.43
     - 35.25
     - +0.51%

Crossings
---------

Each block's shortest bench was run once at the crossings that the specification's ranges allow, with 8 fixed-seed mismatch samples of the cal bench and 2 of every other bench, by ``make crossings`` (sweeps/crossings.toml, never run by CI). The run of 2026-12-26 03:19 to 03:30 (``make crossings SWEEP_JOBS=8``, schematic blocks with the extracted core, the same netlists as the sign-off run of 2026-12-26 04:04) met every binding row and every row of the project's own at every crossing. The closest were the phase margin (59.7° at ff_0c_1v14_bcs), the noise (0.341 mV at ss_0c_1v14_bcs), the gain at VOUT = 0.85 V (60.8 dB at ss_85c_1v14_bcs, against the project's own 60 dB), the headroom of M7C at VOUT = 0.45 V (57.7 mV at ff_85c_1v14_bcs) and of M7 (63.1 mV at ss_0c_1v14_bcs), and the settling (46.1 ns at ff_85c_1v14_wcs). On the falling step M7C kept 32.9 mV over its VDSAT at ff_85c_1v14_bcs, the least of any corner or crossing, and the overload recovery took at most 73.5 ns (ff_85c_1v14_wcs). The calibration met its rows in all 56 samples (worst offset 0.894 mV at ff_85c_1v14_wcs, codes 31 to 35, recovery after DONE at most 28.5 ns). The power-down current was at most 0.749 µA (ff_85c_1v14_bcs), nearly all of it leakage of the fast devices at 85 °C, and the IBIAS source carried at most 2.3 nA in power-down (ff_85c_1v14_bcs and ff_85c_1v14_wcs). The PSRR stretch row missed at every crossing (28.9 dB to 32.7 dB), as at the four corners.

.. include:: crossings.rst.inc

Calibration over mismatch
-------------------------

The cal bench was run with 40 fixed-seed samples at each of the four corners by ``make mismatch`` (sweeps/mismatch.toml, never run by CI). The run of 2026-12-26 03:30 to 03:46 (``make mismatch SWEEP_JOBS=8``, schematic blocks with the extracted core, the same netlists as the sign-off run of 2026-12-26 04:04) met the done and offset rows in all 160 samples. The worst offset after calibration was 0.686 mV at slow_hot (mean 0.24 mV to 0.40 mV over the corners), against up to 2.10 mV before trim, and the codes ran from 27 to 37. All residuals but one were negative (offset_lsb −1.33 to +0.01 of a step, mean −0.51 to −0.75 at each corner), which is the decision bias of the trim procedure. The one positive residual, 0.005 mV at tt, is within a hundredth of a step of zero. The samples are not those of the mismatch run of 2026-12-25, because the bias block's input switch and the PMOS-mirror IBIAS source of the cal bench take their own draws from the same seeded sequence, so the spread before trim differs from that run's (1.54 mV at most then) without any change in the input pair.

.. include:: mismatch.rst.inc

.. figure:: mismatch_hist.png

   Offset at VIN before trim and after calibration over the 160 samples of ``make mismatch`` (run of 2026-12-26 03:30 to 03:46).

Model
-----

model/majortrim_amp.sv is a real-number SystemVerilog model of majortrim_top in closed loop. The op amp is a Miller integrator whose input current follows tanh of the input and saturates at the slew rate, with its dominant pole at GB/A0 and a second pole on the output, and the loop is closed with β = 1/3 for the gain of −2. The trim code adds an offset step per code, referred to VIN. While CAL is high the model compares its own offset, shifted by the half-step unit and the detector's decision bias, and PRESET clears the integrator. The parameters are real inputs, so one Verilator build serves every corner.

The model bench (model/bench.tcl, a command bench of the sign-off run) simulates the extracted core inside the top at its corner, and prints each number that it hands to the model:

.. list-table::
   :header-rows: 1

   * - parameter
     - measurement
   * - A0
     - open loop at 10 Hz with the SAR load and RF to a summing node at VCM, through a DC servo (benches/model_open.sp)
   * - GB
     - β·GB where the loop gain by Tian's injection at GN still falls as an integrator, at a frequency of fc/8 (benches/loop.sp, beta_gb_mhz), divided by β = 1/3
   * - p2
     - the second pole that gives the two-pole loop with that GB the transistors' phase at their crossover fc (meas/two_pole.tcl)
   * - slew rate, rising and falling
     - VOUT from 0.55 V to 0.75 V after a 0.2 V step at GP, open loop (benches/model_open.sp)
   * - offset and DAC step
     - loop closed, VIN at VCM, at codes 32 and 33 (benches/model_trim.sp)
   * - half-step unit
     - input offset that CAL adds under the DC servo (benches/model_open.sp)
   * - decision bias
     - the source in series with GP at which DET flips after one decision (PRESET high, then 1 µs open loop), by bisection to 1/16 of the DAC step, less the offset and the half-step unit (benches/model_decision.sp)

The zero of RZ and CC lifts the loop gain above an integrator from about 10 MHz, so neither the open loop's unity-gain crossing nor a two-pole loop fitted to the crossover and the phase margin gives the GB of the first stage. Both read it about 10% high, and the two-pole loop then undershoots where the transistors do not (design failures, "The step's tail traced to the nulling zero"). The model's own loop therefore crosses over somewhat below the transistors' fc. The model takes the slew rate of the direction in which each step moves.

The transistors and the model then run the settle bench's step (VIN from 0.75 V to 0.55 V, trim held at code 32), and meas/settle.tcl measures both records. The model carries 10,000 random output levels from 0.45 V to 0.85 V (seed 1, steps of at least 10 mV, 500 ns each) and settles each by the same rule, which the bench checks against meas/settle.tcl on the settle step. The FSM of rtl/majortrim_cal.sv then calibrates the model after a reset, with EN raised 30 ns after a clock edge, for an offset swept from −10 mV to +10 mV around the offset at code 32 in steps of an eighth of the DAC step. The residual is the offset at VIN averaged from DONE + 0.5 µs to DONE + 1 µs. The figures of the model bench in the sign-off run are in the table "Real-number model, parameters and results" under Electrical characteristics. trim_sign is the sign of the DAC step, so −1 means that a higher code lowers the offset at VIN.

The model settles the settle step in 32.7 ns against 32.0 ns for the transistors at tt (2.3%, against at most 15%, sign-off run of 2026-12-26 08:15). The model matches the settling time but not the shape of the step: it overshoots about 2% and approaches from above, while the transistors overshoot 1.0% and then undershoot about 1.2% before they enter the band. The specification compares the two at typical only. At the other corners the model bench printed 27.5% at slow_cold, 33.0% at slow_hot and 10.4% at fast_cold (24.4%, 10.0% and 10.8% in the run of 04:04, before the leaves were drawn). At slow_cold the transistors' step leaves the 0.1% band for the last time on a ringing peak near 40 ns that reaches 0.41 mV against the band's 0.39 mV, so their settling time there moves by several nanoseconds with a small change in the circuit (35.7 ns with the previous bias block, 40.8 ns now).

.. figure:: model_tt.png

   VOUT of the transistors and of the model for the settle step at tt, and the error of each against the 0.1% band, from the model bench that ``make model-plot`` ran on 2026-12-26 after the sign-off run of 04:04, on that run's netlists (scripts/plot_model.tcl), and not run again since the leaves were drawn.

Calibration logic
-----------------

rtl/majortrim_cal.sv is synthesisable SystemVerilog that Yosys reads with read_slang. It has 26 flip-flops. Three benches of the sign-off run judge it, and their figures are in the table "Calibration logic" under Electrical characteristics.

The FSM bench (benches/majortrim_cal_tb.sv, built by Verilator) runs the FSM against the real-number model with fixed nominal parameters (A0 68.7 dB, GB 97.9 MHz, p2 117 MHz and a DAC step of −0.48 mV, taken from the sign-off run of 2026-12-25 09:04 at tt, before the last change of the core, and 60 V/µs). For the code check the decision bias is zero and the half-step unit is exactly half a step, so the check judges the logic's rounding alone. After every edge the bench checks CAL, DONE, PRESET in both halves of each period and TRIM against a reference search fed with the DET values that the FSM sampled. It checks DONE on the 9th edge for EN on a clock edge (both sampled and missed, since a zero-delay simulation cannot show a metastable flop), 1 ns after an edge and mid-period. It checks EN falling at each of the last three decision edges against the latency stated under Trim procedure, aborts before edges 3 and 5 with a second calibration after each, and the final code against the rounded ideal code for 376 offsets (−10 mV to +10 mV in eighths of a step, then whole steps out to ±19.8 mV so that both clamps are reached). About 145 more runs drive PD against a reference of the rules under Power-down, which checks TRIM, CAL, DONE and PRESET after every edge, in the second half of each period and before the next edge, also while the clock is stopped: PD rising in each decision period (mid-period, and on an edge both sampled and missed) for one and for three periods, pulses that no edge samples, the clock stopped low and high, PD 10 µs high and 10 µs low from EN rising over 33 offsets of the sweep, PD and EN changing in the same time step, a second PD during the wake-up, and EN rising, EN falling and a reset while PD is high. Each run checks its DONE edge and its code against the uninterrupted search. The model takes PD as the analog does: DET is low, CAL and PRESET are gated, VOUT holds while PD is high, and the integrator restarts from rest.

The reset test (benches/majortrim_cal_reset_tb.sv, Icarus) runs the clock from time zero with RST_N pulsed low and EN and DET unknown until the reset has been applied. It then drives EN and DET to known values through a full search, an aborted search and a second reset during a search, and counts the output bits that are X or Z, sampled every 250 ns for 100 µs. PD is unknown until the reset like EN, and then pulses during a search, between two edges, across EN falling, across a second reset and in 10 µs bursts.

The flow bench (flow/run.tcl) takes the FSM through the stock OpenROAD flow on sg13g2_stdcell with the slow and fast corners (CORNERS = slow fast), a 2 µs clock and a derate of 0.95 early and 1.05 late (flow/majortrim_cal.sdc), on a die of 100 µm by 100 µm for the power ring, and reads the route violations and the worst setup and hold slack of each corner from the flow's own reports. The inputs EN and DET are constrained to arrive 10 ns to 1800 ns after the rising clock edge and PD 10 ns to 1990 ns after it, which is the window that Burst-mode use asks of the system, and RST_N is timed against the falling edge, where the benches release it. The flow's own KLayout DRC of the block reports only the metal and active density rules over the whole die, which the block leaves to the level that places it, and the bench does not count them.

.. figure:: majortrim_cal_flow.png

   The FSM after the stock OpenROAD flow (plot by ``make flow-png``).

Layout
------

.. figure:: majortrim_top_layout.png

   The macro majortrim_top as ``make layout`` draws it from layout/majortrim_top.tcl and the block scripts (plot by ``make layout-png``).

The macro measures 166.8 µm by 145.7 µm (24,304 µm² over its outline) with the core's origin at its own, from (−5.00, −61.89) µm to (161.84, 83.78) µm. The core lies at the top. The five leaves sit in one row below it with their tops level, from left to right majortrim_calsw and majortrim_gain, both mirrored left to right, then majortrim_bias, majortrim_pdgate and majortrim_detect. The switches come first so that GN, the op amp's inverting input, runs only a few micrometres in the channel to its pin at the core's left edge, and the mirrored gain puts X beside the switches' X. Between the core and the leaves a channel carries one Metal4 track for each net that joins them (GN, GP, VBN, VBD, PDB, CALG, PRESETG, PD and VOUT), and Metal5 columns run from the leaves' ports up to the tracks and from the tracks into the core, which they cross only on Metal5. The script refuses any two nets' Metal5 columns that would come within the space rule. Inside the blocks the wiring is on Metal1 to Metal4, and the MIM capacitors (CC, the bias block's decoupling) put their top plates on TopMetal1 over their Metal5 bottom plates, so Metal5 is free over the core outside RZ and CC. VDD runs on a Metal3 strap between the channel and the leaves and VSS on one below the leaves, each 1 µm wide, and both reach the core's left supply trunks through 1 µm Metal5 columns with via arrays. The trim inputs rise on Metal5 through the core to its top edge, VDD and VSS leave at the left edge, and the other pins at the bottom edge.

.. include:: macro_pins.rst.inc

The leaves, each with its own row in signoff/leaves.toml (sign-off run of signoff/leaves.toml in the CI run of 2026-12-26, extracted layouts, every corner):

.. list-table::
   :header-rows: 1

   * - block
     - size
     - matching and placement
     - own row, worst
   * - majortrim_bias
     - 58.7 µm by 43.8 µm
     - reference and copy pairs on one diffusion with their cascodes above, MP1 on the middle drain of MP2, the line diode XML beside its decoupling XCBN
     - line current against four times IBIAS, 2.64% (fast_cold), at most ±5%
   * - majortrim_gain
     - 18.2 µm by 37.0 µm
     - RF1, RIN and RF2 as three equal rppd units (2 µm by 30.4 µm) in one row between two dummies
     - RF over RIN against 2, −4.7·10⁻⁵ % (slow_hot), within ±0.1%
   * - majortrim_calsw
     - 32.0 µm by 18.5 µm
     - series switch and GP switch in the same two rows of 5 µm fingers with vertical poly, logic at the left
     - series on-resistance with X at VCM, 452 Ω (slow_cold), at most 500 Ω
   * - majortrim_pdgate
     - 12.4 µm by 6.7 µm
     - one row of one-finger devices
     - gated CAL or PRESET high after PD, 0.74 ns (slow_cold), at most 20 ns
   * - majortrim_detect
     - 9.2 µm by 5.2 µm
     - one row of one-finger devices
     - supply current while CAL is low, 0.39 nA (fast_cold), at most 10 nA

signoff/top.toml judges the macro: the kit's DRC and LVS of the whole macro, and the settle bench with the macro extracted flat at tt, slow_hot and fast_cold. ``make macro-check`` (scripts/macro_settle.tcl) then holds that settling within 5% of the same bench with each leaf extracted alone in the sign-off run of signoff/majortrim.toml; the figures are under "Figures by view" below.

.. figure:: majortrim_core_layout.png

   The core as ``make layout`` draws it from layout/majortrim_core.tcl (plot by ``make layout-png``).

The core measures 152.0 µm by 87.7 µm (13,324 µm²). The input pair sits in a two-dimensional common centroid (ABBA over BAAB) with dummies at the row ends, and M5 below it shares the VBN gate line with M7. The mirror is interdigitated between dummies with MXP beside it, and M6 runs along the same NWell row. M7C sits above M7 with its bias diode MXN in the gap between the columns. The 64 active DAC units (63 plus the half-step unit) form one array in a ring of dummies, with each binary group point-symmetric about the centre. RZ and CC lie to the right of the DAC, between the O1 gate line and the VOUT trunk. The power-down switches of O1 and D1 sit in the NWell of the logic row, left of the first trim slice, with short risers to the O1 and D1 buses, and they add about 1 fF to each node on the extracted core.

signoff/core.toml judges the drawn core: the kit's KLayout DRC finds no error, LVS matches 62 devices and 16 ports, and the extracted core alone has 65.9 dB of open-loop gain at slow_hot with a kit bias diode in the bench. The project's own script (layout/rules.tcl, run by ``make layout-rules``) measures two of the kit's rules on the whole macro, flattened, core and leaves included (run of 2026-12-26 06:01 on the built macro):

.. list-table::
   :header-rows: 1

   * - rule
     - measured
     - limit
   * - largest distance from an N+ area outside an NWell to a substrate tie (LU.b)
     - 12.85 µm
     - at most 20 µm
   * - smallest space beside a wide line, Metal1
     - 0.400 µm
     - at least 0.22 µm
   * - smallest space beside a wide line, Metal2
     - 1.015 µm
     - at least 0.24 µm
   * - smallest space beside a wide line, Metal3
     - 0.275 µm
     - at least 0.24 µm
   * - smallest space beside a wide line, Metal4
     - 0.400 µm
     - at least 0.24 µm
   * - smallest space beside a wide line, Metal5
     - 0.400 µm
     - at least 0.24 µm

TopMetal2 has no line wider than 5 µm. On the core alone the same script gives 7.02 µm for LU.b, so the largest distance lies in a leaf. The kit's LU.b check flags only N+ shapes that lie wholly beyond 20 µm of every tie, so the script's figure is the stricter of the two.

Runs made and not made
----------------------

Each bench's CPU time at tt and slow_cold, and how often a sign-off run runs it, is in the README under "CPU time of the benches". In the sign-off run of 2026-12-26 08:15, which CI made on a fresh clone with an empty HOME, signoff/majortrim.toml took 163.7 CPU-minutes and 30.3 minutes on 8 cores, the model, the logic, the flow and the four planted faults included, signoff/top.toml 6.9 CPU-minutes, signoff/leaves.toml 2.2 and signoff/core.toml 1.7. The whole of that CI run took 38.0 minutes and 179.7 CPU-minutes (user plus system), above its 30-minute budget. The CI run of commit 4f20dae, whose macro script draws the same GDS, gave the same figures in its sign-off run of 09:19 and took 39.2 minutes and 172.7 CPU-minutes. The CI run of commit 9e72be6, which changed only documents, gave the same figures in its sign-off run of 18:55 and took 28.4 minutes and 134.4 CPU-minutes. The benches run about three times slower on this machine than on the one that made the 15.1-minute CI run of 04:04 (69.3 CPU-minutes): the settle bench of that run's commit took 252 s at tt here against 87 s there.

The benches step only as finely as their figures need (design failures, "Settling figures lengthened by a 1 ns step"): settle at 0.1 ns, overload and kickback at 0.5 ns, wake and pd at 1 ns, whole at 20 ns through the calibration with a breakpoint every 2.5 ns through its step, pd_search at 20 ns and cal at 50 ns. On the cal bench at tt and slow_cold with nominal devices the offsets, codes, done time and recovery after DONE agreed within 0.001 mV and 0.01 ns at 5 ns, 20 ns and 50 ns (scratch copies of the cal deck, 2026-12-26, the one at slow_cold before the bias block changed). No such comparison was made at the other corners or with mismatch samples.

Not made: the crossings, the 40-sample mismatch run and the model plot were not repeated with the drawn leaves, no corner with the sf or fs process was run, the noise was estimated only with VOUT at VCM, the kickback, wake and pd_search benches were not run at the crossings, the 20 ns PD pulse was run only on the wake bench with the code held at 111111, pd_search was run with nominal devices only, a PD change inside a flip-flop's setup and hold window cannot be shown by the zero-delay FSM bench (design review, R34), and the PSRR stretch row is missed and stands in signoff/pending as out of reach.
