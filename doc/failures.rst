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
