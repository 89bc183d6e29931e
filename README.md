# majortrim

majortrim is a self-calibrating inverting gain-of-two ADC driver for a 10-bit sampling SAR on IHP SG13G2. It is built from sg13_lv devices for a 1.14 V to 1.26 V supply over 0 °C to 85 °C, settles a 0.45 V to 0.85 V output step to 0.1% into the SAR's 2 pF sampling array, and trims its own input offset at every power-up.

The amplifier is a two-stage Miller op amp with a cascoded NMOS input pair, a PMOS mirror load, a PMOS common-source second stage, an rppd nulling resistor and a cap_cmim Miller capacitor. A 6-bit current-steering DAC on the first-stage load cancels the offset. A SystemVerilog successive-approximation FSM finds the code while transmission gates open the loop and an inverter level detector reads the output.

```
              RIN 5 kohm         RF 10 kohm
 VIN ---------/\/\/\-----+--------/\/\/\---------------+
                         | X                           |
                   +-----+------+                      |
 VCM --------------| calsw      |-- GN --+   +---------+------+--- VOUT --- SAR switch --- 2 pF
                   |            |-- GP --+---| core           |      |
                   +------------+            | M1..M7, RZ, CC |      |
                         ^ CAL               | PRESET, DAC    |      |
                         |                   +----------------+      |
                         |                      ^ TRIM[5:0]  ^ VBN, VBD
 CLK, RST_N, EN    +-----+---------+            | PRESET     |        +--------+
 ----------------->| majortrim_cal |------------+       +----+---+    | detect |
                   | (FSM)         |<-- DET ------------| bias   |    +---+----+
                   +---------------+                    +--------+        |
                         DONE                          IBIAS 10 uA        +---> DET
```

## Results

Every figure below is from the schematic netlists with the kit's estimated wire loads, none from a drawn layout, and comes from the sign-off run (`signoff run signoff/majortrim.toml`, as `make test` and CI run it) of 2026-12-25. The worst corner is given, and the done time and offset are the worst of 8 fixed-seed mismatch samples at each corner. The datasheet (doc/datasheet.rst) has every corner.

| row | limit | worst (schematic) | where | status |
|---|---|---|---|---|
| settling, 0.1% of the 0.45 V to 0.85 V step | at most 100 ns | 78.1 ns | slow_hot | met |
| settling, stretch | at most 60 ns | 78.1 ns | slow_hot | missed (stretch, pending) |
| phase margin, β = 1/3 | at least 55° | 71.2° | fast_cold | met |
| open-loop DC gain | at least 60 dB | 65.1 dB | slow_hot | met |
| output noise, 1 kHz to 1 GHz (.noise estimate) | at most 0.4 mV | 0.393 mV | slow_hot | met |
| PSRR at 1 MHz, stretch | at least 40 dB | 27.7 dB | slow_hot | missed (stretch, pending) |
| supply current, calibration idle | at most 0.6 mA | 0.367 mA | tt | met |
| done time after EN | at most 20 µs | 17.97 µs | slow_cold | met |
| offset after calibration, referred to VIN | at most 1.5 mV | 0.564 mV | slow_hot | met |
| offset before trim, printed only | none | 4.95 mV | slow_hot | printed |
| whole circuit at typical, settling | at most 100 ns | 57.9 ns | tt | met |
| whole circuit at every corner, settling | at most 100 ns | 77.3 ns | slow_hot | met |
| model, FSM bench, reset test, flow | several | not measured | | not built yet (pending) |

The verdict of that run is SIGNOFF OPEN, because the model, the FSM bench, the reset test and the logic flow are not built yet and stand in signoff/pending with the stretch misses, the core layout and the planted faults.

## Use

```
make sim     # whole circuit at typical: calibrates, steps, prints its figures, writes build/sim/whole_tt.png
make test    # what CI runs: measurement tests, then signoff run on every configuration in signoff/
```

`make sim` prints the bench's figures (done_us, code, offset_mv, settle_ns, idd_ma and more) and plots VOUT and the trim code. A copy of that plot is doc/whole_tt.png.

Both targets first run `make setup`, which installs the Debian packages that the targets use (make, g++, tcl, gnuplot-nox) when one of them is missing. That needs root.

## Tools

The project needs these tools on PATH:

| tool | use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with vlnggen | every bench, and the co-simulated FSM through d_cosim |
| Verilator | builds the FSM for d_cosim (`make all`) |
| tclsh 8.6 | measurements, their tests and the plot script |
| gnuplot (Debian's gnuplot-nox) | the plot of `make sim` only |

The IHP SG13G2 PDK is read from `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| rtl/ | calibration FSM, its d_cosim wrapper, the build rule for the co-simulation library |
| benches/ | ngspice decks run by signoff |
| meas/ | settling, offset and noise measurements on the decks' records |
| tests/ | tests of the measurements, with their cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| scripts/ | the plot of `make sim` |
| doc/ | datasheet, design review, design failures |
