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

Fix. M3 and M4 are 40 µm/0.8 µm, at M6's length and current density with the DAC current included, as the balance condition asks. The nominal offset before trim fell to 1.6 mV at slow_hot and 1.3 mV at fast_cold.
