majortrim datasheet
===================

majortrim is an inverting gain-of-two driver for a 10-bit sampling SAR on IHP SG13G2 (sg13_lv devices). It drives the SAR's sampling switch and 2 pF array from 0.45 V to 0.85 V around a 0.65 V common mode, and trims its own input offset after every reset with a 6-bit current DAC on the first-stage load.

Every figure in this datasheet comes from the schematic netlists with the PDK's estimated wire loads. No layout exists yet, so no figure is extracted. The figures are from the sign-off run ``signoff run signoff/majortrim.toml`` of 2026-12-25, except where a line names another run.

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
     - 10 µA into the bias diode, from the system
   * - VCM
     - input
     - 0.65 V common mode, drives GP and the calibration shunt only
   * - VIN
     - input
     - 0.55 V to 0.75 V for the 0.85 V to 0.45 V output range, through RIN = 5 kΩ
   * - VOUT
     - output
     - 0.45 V to 0.85 V into the sampling switch and 2 pF
   * - TRIM[5:0], CAL, PRESET
     - input
     - from majortrim_cal
   * - DET
     - output
     - detector output to majortrim_cal, valid while CAL is high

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

Trim procedure
--------------

After power-up, RST_N is pulsed low with the clock running, and then EN is raised. EN passes a two-flop synchroniser, so CAL rises on the third clock edge after EN with trial code 100000. CAL opens the series input switch, ties GN to VCM, connects the detector and turns on a half-step DAC unit, so the op amp compares its own offset with the loop open and the search rounds to the nearest code. During the first half of each decision period PRESET shorts the first-stage output to VOUT, which clears the Miller capacitor's memory of the previous trial. Edges 4 to 8 decide bits 5 to 1. The 9th edge decides bit 0, loads the held code, lowers CAL and raises DONE, 17.97 µs after EN at the worst EN phase. The code is held until the next search.

VOUT must be given 1 µs after DONE to return from the rail before it is sampled. The largest recovery to within 2 mV of the settled level measured on the cal bench is 24.3 ns (slow_hot).

A high TRIM bit steers its group to the diode side of the mirror, which pulls VOUT down. One code step moves the offset at VIN by about 0.86 mV (tt and fast_cold, nominal devices), so the range is about ±27 mV at VIN.

Corners
-------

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

The crossings that the ranges also allow (fast devices hot at 1.14 V, passives against transistors) have not been run yet.

Amplifier
---------

Schematic, nominal devices, closed loop at gain −2 into the sampling switch and 2 pF unless stated.

.. list-table::
   :header-rows: 1

   * - figure (schematic)
     - limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - 0.1% settling, 0.45 V to 0.85 V (ns)
     - at most 100
     - 57.8
     - 61.4
     - 78.1
     - 50.1
   * - 0.1% settling, 0.85 V to 0.45 V (ns)
     - 
     - 61.3
     - 64.1
     - 82.1
     - 53.9
   * - overshoot, rising step (%)
     - 
     - 0.18
     - 0.20
     - 0.20
     - 0.18
   * - phase margin at β = 1/3 (°)
     - at least 55
     - 75.5
     - 81.4
     - 79.0
     - 71.2
   * - gain margin (dB)
     - 
     - 25.0
     - 22.2
     - 25.1
     - 24.5
   * - loop crossover (MHz)
     - 
     - 29.8
     - 28.2
     - 22.6
     - 36.7
   * - open-loop DC gain, capacitive load (dB)
     - at least 60
     - 68.0
     - 68.6
     - 65.1
     - 68.8
   * - first and second stage gain (dB)
     - 
     - 40.2, 27.8
     - 41.3, 27.3
     - 37.8, 27.3
     - 40.6, 28.2
   * - GB (MHz)
     - 
     - 81.9
     - 94.2
     - 65.8
     - 96.1
   * - second pole (MHz)
     - 
     - 408
     - 439
     - 388
     - 344
   * - output noise, 1 kHz to 1 GHz (mV rms)
     - at most 0.4
     - 0.348
     - 0.393
     - 0.393
     - 0.320
   * - PSRR at 1 MHz (dB)
     - stretch, at least 40
     - 31.3
     - 30.8
     - 27.7
     - 33.1
   * - PSRR at 1 kHz (dB)
     - 
     - 64.3
     - 65.2
     - 34.1
     - 67.0
   * - supply current, calibration idle (mA)
     - at most 0.6 (tt)
     - 0.367
     - 0.358
     - 0.360
     - 0.375

The settling rows of the settle bench hold the trim at 100000. The supply current and the whole-circuit settling come from the whole bench, which calibrates first (schematic): 57.9 ns at tt, 61.4 ns at slow_cold, 77.3 ns at slow_hot and 50.6 ns at fast_cold.

The noise figures are schematic .noise estimates of a circuit that is clocked only during calibration. At slow_hot the output noise power divides as the input pair 15%, the mirror 19%, M6 14%, M7 9%, RZ 6%, RIN and RF 16%, the calibration switches 11%, the DAC 3% and the sampling switch 4%, with M5 and the rest below 2%. The 1 kHz PSRR drops to 34 dB at slow_hot against 64 dB to 67 dB at the other corners; the cause has not been looked into.

Calibration
-----------

Schematic, eight fixed-seed mismatch samples at each corner on the cal bench.

.. list-table::
   :header-rows: 1

   * - figure (schematic)
     - limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - done time after EN, worst (µs)
     - at most 20
     - 17.969
     - 17.970
     - 17.970
     - 17.969
   * - offset at VIN after calibration, worst (mV)
     - at most 1.5
     - 0.442
     - 0.283
     - 0.564
     - 0.533
   * - offset at VIN before trim, largest (mV)
     - printed only
     - 4.27
     - 4.13
     - 4.95
     - 4.15
   * - final codes
     - 
     - 011100 to 100101
     - 011011 to 100110
     - 011101 to 100110
     - 011100 to 100101
   * - VOUT recovery after DONE, worst (ns)
     - 
     - 17.3
     - 22.1
     - 24.3
     - 13.3

Every sample starts from code_before = 100000. With nominal devices (whole bench) the offset at VIN after calibration is 0.539 mV at tt, 0.184 mV at slow_cold, 0.140 mV at slow_hot and 0.597 mV at fast_cold.

.. figure:: whole_tt.png

   VOUT and the trim code on the whole bench at tt with nominal devices: reset, calibration from 7 µs to 19 µs, the offset window, VIN to 0.75 V and the step to 0.55 V at 21.05 µs. Written by ``make sim`` (scripts/plot_whole.tcl from ``signoff sim signoff/majortrim.toml whole --corner tt --samples 0``).

Runs made and not made
----------------------

.. list-table::
   :header-rows: 1

   * - bench
     - runs in sign-off
     - CPU time of one run at tt
   * - openloop
     - 4 corners
     - 3.1 s
   * - loop
     - 4 corners
     - 5.5 s
   * - settle
     - 4 corners
     - 21.9 s
   * - noise
     - 4 corners
     - 2.8 s
   * - psrr
     - 4 corners
     - 2.8 s
   * - cal
     - 4 corners × 8 samples
     - 12.7 s (12.4 s at slow_cold)
   * - whole
     - 4 corners
     - 32.1 s

The CPU times were measured with ``signoff sim`` on one bench at one corner and nominal devices, including signoff's own work.

Not made yet: the real-number model and its bench, the FSM bench, the Icarus reset test, the OpenROAD flow of the FSM, the core layout with its DRC, LVS and extraction, every figure on the extracted core, the planted faults, and the crossings listed under Corners. These stand in signoff/pending.
