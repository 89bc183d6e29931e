.. list-table:: Every row from the schematic (run of 2026-12-26 06:06) and from the extracted layout (run of 2026-12-26 08:15)
   :header-rows: 1

   * - row
     - limit
     - schematic
     - layout
     - change (%)
     - status, layout
   * - 0.1% settling of the 0.45 V to 0.85 V output step, gain -2, into 2 pF and the sampling switch
     - at most 100
     - 47.005 ns (slow_hot)
     - 42.696 ns (slow_hot)
     - -9.2
     - met on the schematic
   * - stretch: 0.1% settling of the same step within 60 ns
     - at most 60
     - 47.005 ns (slow_hot)
     - 42.696 ns (slow_hot)
     - -9.2
     - met on the schematic (stretch)
   * - loop phase margin at a feedback factor of one third with the sampling load
     - at least 55
     - 61.407 deg (fast_cold)
     - 58.327 deg (fast_cold)
     - -5.0
     - met on the schematic
   * - open-loop DC gain with the capacitive load only
     - at least 60
     - 65.897 dB (slow_hot)
     - 65.897 dB (slow_hot)
     - +0.0
     - met
   * - closed-loop output noise from 1 kHz to 1 GHz, estimated by .noise
     - at most 0.4
     - 0.35415 mV (slow_cold)
     - 0.33573 mV (slow_cold)
     - -5.2
     - met on the schematic
   * - stretch: power-supply rejection at 1 MHz, closed loop
     - at least 40
     - 28.247 dB (slow_hot)
     - 28.34 dB (slow_hot)
     - +0.3
     - missed on the schematic (stretch)
   * - supply current after calibration with the trim code held, taken from the transient of the whole circuit
     - at most 0.6
     - 0.43381 mA (tt)
     - 0.43386 mA (tt)
     - +0.0
     - met on the schematic
   * - done flag after enable on a 500 kHz calibration clock, fixed-seed mismatch
     - at most 20
     - 17.97 us (slow_cold sample 1)
     - 17.97 us (slow_cold sample 1)
     - +0.0
     - met on the schematic
   * - magnitude of the offset referred to VIN after calibration, \|VOUT - VCM\| / 2 with VIN at VCM, worst mismatch sample
     - at most 1.5
     - 0.64728 mV (slow_hot sample 8)
     - 0.62379 mV (slow_hot sample 6)
     - -3.6
     - met on the schematic
   * - magnitude of the offset referred to VIN at the reset trim code, printed only
     - no limit
     - 0.80175 mV (tt sample 1)
     - 0.92419 mV (tt sample 1)
     - +15.3
     - measured on the schematic (stretch)
   * - whole circuit on transistors with its logic: calibrates, then settles the step to 0.1%
     - at most 100
     - 31.972 ns (tt)
     - 36.831 ns (tt)
     - +15.2
     - met on the schematic
   * - whole circuit on transistors with its logic: calibrates, then settles the step to 0.1%, at every corner
     - at most 100
     - 46.918 ns (slow_hot)
     - 42.508 ns (slow_hot)
     - -9.4
     - met on the schematic
   * - model settling time against the transistor settling time of the same step
     - at most 15
     - 0.98799 % (tt)
     - 2.2677 % (tt)
     - +129.5
     - met on the schematic
   * - random output steps carried by the model at the corner's parameters
     - at least 10000
     - 10000  (tt)
     - 10000  (tt)
     - +0.0
     - met on the schematic
   * - worst residual offset of the model's calibration over the swept input offset
     - at most 1.5
     - 0.6308 mV (slow_hot)
     - 0.6329 mV (slow_hot)
     - +0.3
     - met on the schematic
   * - failed checks of the self-checking bench around the model
     - at most 0
     - 0  (tt)
     - 0  (tt)
     - 
     - met
   * - outputs left unknown after reset
     - at most 0
     - 0  (tt)
     - 0  (tt)
     - 
     - met
   * - routing and DRC violations after the stock OpenROAD flow on sg13g2_stdcell
     - at most 0
     - 0  (tt)
     - 0  (tt)
     - 
     - met
   * - worst setup or hold slack at the slow corner with a 5% derate
     - at least 0
     - 0.31 ns (tt)
     - 0.31 ns (tt)
     - +0.0
     - met
   * - worst setup or hold slack at the fast corner with a 5% derate
     - at least 0
     - 0.13 ns (tt)
     - 0.13 ns (tt)
     - +0.0
     - met
   * - VDS - VDSAT of M5 at VOUT = VCM, with the loop closed by the DC servo
     - at least 50
     - 174.46 mV (slow_cold)
     - 174.46 mV (slow_cold)
     - +0.0
     - met
   * - VDS - VDSAT of M1 at VOUT = VCM, with the loop closed by the DC servo
     - at least 50
     - 167 mV (slow_hot)
     - 167 mV (slow_hot)
     - +0.0
     - met
   * - VDS - VDSAT of M2 at VOUT = VCM, with the loop closed by the DC servo
     - at least 50
     - 172.61 mV (slow_hot)
     - 172.6 mV (slow_hot)
     - -0.0
     - met
   * - VDS - VDSAT of M3 at VOUT = VCM, with the loop closed by the DC servo
     - at least 50
     - 282.06 mV (fast_cold)
     - 282.06 mV (fast_cold)
     - +0.0
     - met
   * - VDS - VDSAT of M4 at VOUT = VCM, with the loop closed by the DC servo
     - at least 50
     - 272.03 mV (fast_cold)
     - 272.04 mV (fast_cold)
     - +0.0
     - met
   * - VDS - VDSAT of M6 at VOUT = VCM, with the loop closed by the DC servo
     - at least 50
     - 321.75 mV (slow_hot)
     - 321.74 mV (slow_hot)
     - -0.0
     - met
   * - VDS - VDSAT of M7C at VOUT = VCM, with the loop closed by the DC servo
     - at least 50
     - 256.57 mV (slow_hot)
     - 256.44 mV (slow_hot)
     - -0.1
     - met
   * - VDS - VDSAT of M7 at VOUT = VCM, with the loop closed by the DC servo
     - at least 50
     - 69.74 mV (slow_cold)
     - 69.844 mV (slow_cold)
     - +0.1
     - met
   * - VDS - VDSAT of M6 at VOUT = 0.45 V
     - at least 50
     - 522.34 mV (slow_hot)
     - 522.34 mV (slow_hot)
     - +0.0
     - met
   * - VDS - VDSAT of M6 at VOUT = 0.85 V
     - at least 50
     - 120.85 mV (slow_hot)
     - 120.85 mV (slow_hot)
     - +0.0
     - met
   * - VDS - VDSAT of M7C at VOUT = 0.45 V
     - at least 50
     - 62.9 mV (slow_hot)
     - 62.767 mV (slow_hot)
     - -0.2
     - met
   * - VDS - VDSAT of M7C at VOUT = 0.85 V
     - at least 50
     - 451.15 mV (slow_hot)
     - 451.02 mV (slow_hot)
     - -0.0
     - met
   * - VDS - VDSAT of M7 at VOUT = 0.45 V
     - at least 50
     - 62.984 mV (slow_cold)
     - 63.086 mV (slow_cold)
     - +0.2
     - met
   * - VDS - VDSAT of M7 at VOUT = 0.85 V
     - at least 50
     - 75.162 mV (slow_cold)
     - 75.267 mV (slow_cold)
     - +0.1
     - met
   * - lowest VDS - VDSAT of M7C during the falling step of the settle bench, from a copy at the schematic's size: M7C stays out of triode
     - at least 0
     - 62.707 mV (slow_hot)
     - 59.882 mV (slow_hot)
     - -4.5
     - met on the schematic
   * - open-loop DC gain with VOUT held at 0.45 V, capacitive load only
     - at least 60
     - 68.126 dB (slow_hot)
     - 68.126 dB (slow_hot)
     - +0.0
     - met
   * - open-loop DC gain with VOUT held at 0.85 V, capacitive load only
     - at least 60
     - 60.835 dB (slow_hot)
     - 60.835 dB (slow_hot)
     - +0.0
     - met
   * - 0.1% settling after the input has held VOUT in either rail for 0.5 us, back to 0.45 V and to 0.85 V, worst of the four returns
     - at most 100
     - 75.503 ns (slow_hot)
     - 73.243 ns (slow_hot)
     - -3.0
     - met on the schematic
   * - time from the sampling switch closing until VOUT and the 2 pF array are within 0.1% of their settled level, array starting at 0 V or at VDD, VOUT held at 0.45 V or 0.85 V
     - at most 100
     - 48.325 ns (slow_hot)
     - 47.692 ns (slow_hot)
     - -1.3
     - met on the schematic
   * - VDD current of the driver 2 us after PD rises in the middle of a search (CAL and PRESET high at the pins)
     - at most 1
     - 0.077794 uA (slow_hot)
     - 0.077931 uA (slow_hot)
     - +0.2
     - met on the schematic
   * - current of the IBIAS source, a PMOS mirror on its own supply, 2 us after PD rises in the middle of a search
     - at most 0.1
     - 0.00018262 uA (slow_hot)
     - 0.00018262 uA (slow_hot)
     - +0.0
     - met on the schematic
   * - PD rising at the pin to CAL falling at the analog blocks, with CAL high at the pin
     - at most 20
     - 1.856 ns (slow_cold)
     - 2.0018 ns (slow_cold)
     - +7.9
     - met on the schematic
   * - PD rising at the pin to PRESET falling at the core, with PRESET high at the pin
     - at most 20
     - 1.8274 ns (slow_cold)
     - 1.9664 ns (slow_cold)
     - +7.6
     - met on the schematic
   * - PD falling to VOUT staying within 0.1% of its settled level, VIN at 0.75 V, trim code 111111 held
     - at most 1000
     - 252.32 ns (slow_hot)
     - 295.09 ns (slow_hot)
     - +17.0
     - met on the schematic
   * - printed only: the wake-up with IBIAS 10% low
     - at most 1000
     - 246.71 ns (slow_hot)
     - 291.43 ns (slow_hot)
     - +18.1
     - met on the schematic (stretch)
   * - offset referred to VIN 1.5 us to 2 us after a 2 us power-down that follows the calibration, code held
     - at most 1.5
     - 0.64728 mV (slow_hot sample 8)
     - 0.62379 mV (slow_hot sample 6)
     - -3.6
     - met on the schematic
   * - change of the offset referred to VIN across the power-down, same windows before PD and after the wake-up
     - at most 0.1
     - 1e-07 mV (fast_cold sample 3)
     - 1.5e-07 mV (fast_cold sample 2)
     - +50.0
     - met on the schematic
   * - final code of a search that PD interrupts before its 8th edge for 10 us, against the uninterrupted search on the same devices
     - at most 0
     - 0 codes (tt)
     - 0 codes (tt)
     - 
     - met on the schematic
   * - DONE high at the end of the interrupted search
     - at least 1
     - 1 logic level (tt)
     - 1 logic level (tt)
     - +0.0
     - met on the schematic
   * - DONE low while the interrupted search is frozen and until its retaken decisions end
     - at most 0
     - 0 logic level (tt)
     - 0 logic level (tt)
     - 
     - met on the schematic
   * - VDD current of the driver 2 us after PD interrupts the search, with the co-simulated FSM
     - at most 1
     - 0.077795 uA (slow_hot)
     - 0.077934 uA (slow_hot)
     - +0.2
     - met on the schematic
