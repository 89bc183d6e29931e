# majortrim

majortrim is a self-calibrating inverting gain-of-two ADC driver for a 10-bit sampling SAR on IHP SG13G2. It is built from sg13_lv devices for a 1.14 V to 1.26 V supply over 0 °C to 85 °C, settles a 0.45 V to 0.85 V output step to 0.1% into the SAR's 2 pF sampling array, and trims its own input offset at every power-up. A power-down pin turns the driver off between conversion bursts and keeps the trim code.

The amplifier is a two-stage Miller op amp with an NMOS input pair, a PMOS mirror load, a PMOS common-source second stage with a cascoded NMOS sink, an rppd nulling resistor and a cap_cmim Miller capacitor. A 6-bit current-steering DAC on the first-stage load cancels the offset. A SystemVerilog successive-approximation FSM finds the code while transmission gates open the loop and an inverter level detector reads the output.

```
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
```

## Results

Every block of the driver is drawn: the core (op amp, nulling resistor, Miller capacitor and trim DAC) and the five leaves (bias, gain, calibration switches, detector and power-down gating), and the macro majortrim_top is assembled from them. Every amplifier and calibration figure below is simulated with the core and each leaf extracted from its own layout inside majortrim_top. Only the FSM's buffers, which are standard cells, come from the kit's netlists, which is why signoff's own table still calls most of these figures schematic. The model figures come from the real-number model with parameters that the model bench measures on the same extracted netlists, and the logic figures from the FSM's own benches and flow. Every figure is from the sign-off run of 2026-12-26 08:15 (`signoff run signoff/majortrim.toml`, run by `make test` in CI on a fresh clone of commit bc05b57). The worst corner is given, and the done time and offsets are the worst of 8 fixed-seed mismatch samples at each corner. The power-down benches and the cal bench feed IBIAS from a PMOS-mirror source on its own supply, and the power-down benches feed the logic from its own supply too, so their supply current is the driver's alone. The datasheet (doc/datasheet.rst) has every corner, the crossings and the 40-sample mismatch run, which were made before the leaves were drawn.

| row | limit | worst | source | where | status |
|---|---|---|---|---|---|
| settling, 0.1% of the 0.45 V to 0.85 V step | at most 100 ns | 42.7 ns | extracted | slow_hot | met |
| settling, stretch | at most 60 ns | 42.7 ns | extracted | slow_hot | met |
| phase margin, β = 1/3 | at least 55° | 58.3° | extracted | fast_cold | met |
| open-loop DC gain at VOUT = VCM | at least 60 dB | 65.9 dB | extracted | slow_hot | met |
| open-loop DC gain at VOUT = 0.85 V (own row) | at least 60 dB | 60.8 dB | extracted | slow_hot | met |
| output noise, 1 kHz to 1 GHz (.noise estimate) | at most 0.4 mV | 0.336 mV | extracted | slow_cold | met |
| PSRR at 1 MHz, stretch | at least 40 dB | 28.3 dB | extracted | slow_hot | missed, recorded out of reach (pending) |
| supply current, calibration idle | at most 0.6 mA | 0.434 mA | extracted | tt | met |
| done time after EN | at most 20 µs | 17.97 µs | extracted | every corner | met |
| offset after calibration, referred to VIN | at most 1.5 mV | 0.624 mV | extracted | slow_hot | met |
| offset before trim, printed only | none | 0.924 mV | extracted | tt | printed |
| whole circuit at typical, settling | at most 100 ns | 36.8 ns | extracted | tt | met |
| whole circuit at every corner, settling | at most 100 ns | 42.5 ns | extracted | slow_hot | met |
| macro extracted flat, settling (signoff/top.toml) | at most 100 ns, and within 5% of the row above with the leaves extracted alone | 42.8 ns, 0.51% from the leaves' | extracted flat | slow_hot (0.51% at fast_cold) | met |
| VDS − VDSAT of the stack with the loop closed (own rows) | at least 50 mV | 62.8 mV (M7C at VOUT = 0.45 V) | extracted | slow_hot | met |
| M7C out of triode on the falling step (own row) | above 0 mV | 59.9 mV | extracted | slow_hot | met |
| recovery from an overload into either rail, 0.1% (own row) | at most 100 ns | 73.2 ns | extracted | slow_hot | met |
| SAR kickback, array from 0 V or VDD, 0.1% (own row) | at most 100 ns | 47.7 ns | extracted | slow_hot | met |
| VDD current 2 µs after PD, in a search (own rows) | at most 1 µA | 0.078 µA | extracted | slow_hot | met |
| IBIAS source's current 2 µs after PD (own row) | at most 0.1 µA | 0.18 nA | extracted | slow_hot | met |
| CAL and PRESET off at the analog blocks after PD (own rows) | at most 20 ns | 2.00 ns | extracted | slow_cold | met |
| wake-up, VOUT within 0.1% after PD falls (own row) | at most 1000 ns | 295.1 ns | extracted | slow_hot | met |
| offset after a power-down and wake-up (own row) | at most 1.5 mV | 0.624 mV | extracted | slow_hot | met |
| offset change across the power-down (own row) | at most 0.1 mV | below 0.001 mV | extracted | every corner | met |
| search interrupted by PD, code against the whole search (own row) | equal | equal (code 33), DONE raised | extracted with the FSM | every corner | met |
| model against transistors, settle step | at most 15% | 2.3% (32.7 ns against 32.0 ns) | model and extracted | tt | met |
| model, random steps carried | at least 10,000 | 10,000 | model | every corner | met |
| model, residual of the calibration sweep | at most 1.5 mV | 0.633 mV | model with the FSM | slow_hot | met |
| FSM bench, failed checks | 0 | 0 of 57,512 checks | FSM on the model | | met |
| reset test, unknown outputs | 0 | 0 of 3,600 sampled bits | FSM, Icarus | | met |
| flow, routing and antenna violations | 0 | 0 | FSM, OpenROAD | | met |
| flow, worst slack at the slow and fast corners | at least 0 ns | 0.31 ns and 0.13 ns (hold) | FSM, OpenROAD | | met |
| core layout (signoff/core.toml) | DRC clean, LVS match | 0 errors, match, 13,324 µm² | drawn core | | met |
| leaf layouts and their own rows (signoff/leaves.toml) | DRC clean, LVS match, each row met | 0 errors, match, every row met (datasheet, "Layout") | drawn leaves | every corner | met |
| macro layout (signoff/top.toml) | DRC clean, LVS match | 0 errors, match, 166.8 µm by 145.7 µm (24,304 µm²) | drawn macro | | met |

The four configurations end with SIGNOFF PASS: every binding row is met, and the four planted faults of signoff/majortrim.toml, the one of signoff/core.toml and the one of signoff/leaves.toml are caught. The PSRR stretch row, which gates nothing, is missed at every corner and stands in signoff/pending as recorded out of reach in the locked limits, with its best figure, three recorded attempts and the analysis behind it (doc/failures.rst, "Supply rejection at 1 MHz below 40 dB"). The offsets come from other mismatch samples than in the runs before the leaves were drawn, because the extracted leaves renumber their devices and so take their draws from the seeded sequence in another order.

In that CI run signoff/majortrim.toml took 163.7 CPU-minutes and 30.3 minutes on 8 cores, signoff/top.toml 6.9 CPU-minutes, signoff/leaves.toml 2.2 and signoff/core.toml 1.7, and the whole of CI 38.0 minutes (179.7 CPU-minutes), above the 30 minutes that it is meant to stay within. The CI run on a fresh clone of commit 4f20dae, which changed only how the macro script reads its ports' metal and draws the same GDS, made the sign-off run of 09:19 with the same rows and figures and took 39.2 minutes (172.7 CPU-minutes). The CI run on a fresh clone of commit 75c966d took 43.8 minutes (201.6 CPU-minutes), and the one of commit 9e72be6, which changed only the datasheet and the design review, made the sign-off run of 18:55 with the same rows and figures and took 28.4 minutes (134.4 CPU-minutes), because every bench ran faster on the machine: signoff/majortrim.toml took 121.1 CPU-minutes and 21.8 minutes against 163.7 and 30.3 for the same benches. The benches themselves run about three times slower on this machine than on the one that made the 15.1-minute CI run of 2026-12-26 04:04: the settle bench of that run's commit took 252 s at tt here against 87 s there. signoff/pending carries the CI time with these figures.

### Rows by view

<!-- rows by view: generated by make tables (scripts/view_tables.tcl) -->

Every row from the schematic (run of 2026-12-26 06:06) and from the extracted layout (run of 2026-12-26 08:15).

| row | limit | schematic | layout | change (%) | status, layout |
|---|---|---|---|---|---|
| 0.1% settling of the 0.45 V to 0.85 V output step, gain -2, into 2 pF and the sampling switch | at most 100 | 47.005 ns (slow_hot) | 42.696 ns (slow_hot) | -9.2 | met on the schematic |
| stretch: 0.1% settling of the same step within 60 ns | at most 60 | 47.005 ns (slow_hot) | 42.696 ns (slow_hot) | -9.2 | met on the schematic (stretch) |
| loop phase margin at a feedback factor of one third with the sampling load | at least 55 | 61.407 deg (fast_cold) | 58.327 deg (fast_cold) | -5.0 | met on the schematic |
| open-loop DC gain with the capacitive load only | at least 60 | 65.897 dB (slow_hot) | 65.897 dB (slow_hot) | +0.0 | met |
| closed-loop output noise from 1 kHz to 1 GHz, estimated by .noise | at most 0.4 | 0.35415 mV (slow_cold) | 0.33573 mV (slow_cold) | -5.2 | met on the schematic |
| stretch: power-supply rejection at 1 MHz, closed loop | at least 40 | 28.247 dB (slow_hot) | 28.34 dB (slow_hot) | +0.3 | missed on the schematic (stretch) |
| supply current after calibration with the trim code held, taken from the transient of the whole circuit | at most 0.6 | 0.43381 mA (tt) | 0.43386 mA (tt) | +0.0 | met on the schematic |
| done flag after enable on a 500 kHz calibration clock, fixed-seed mismatch | at most 20 | 17.97 us (slow_cold sample 1) | 17.97 us (slow_cold sample 1) | +0.0 | met on the schematic |
| magnitude of the offset referred to VIN after calibration, \|VOUT - VCM\| / 2 with VIN at VCM, worst mismatch sample | at most 1.5 | 0.64728 mV (slow_hot sample 8) | 0.62379 mV (slow_hot sample 6) | -3.6 | met on the schematic |
| magnitude of the offset referred to VIN at the reset trim code, printed only | no limit | 0.80175 mV (tt sample 1) | 0.92419 mV (tt sample 1) | +15.3 | measured on the schematic (stretch) |
| whole circuit on transistors with its logic: calibrates, then settles the step to 0.1% | at most 100 | 31.972 ns (tt) | 36.831 ns (tt) | +15.2 | met on the schematic |
| whole circuit on transistors with its logic: calibrates, then settles the step to 0.1%, at every corner | at most 100 | 46.918 ns (slow_hot) | 42.508 ns (slow_hot) | -9.4 | met on the schematic |
| model settling time against the transistor settling time of the same step | at most 15 | 0.98799 % (tt) | 2.2677 % (tt) | +129.5 | met on the schematic |
| random output steps carried by the model at the corner's parameters | at least 10000 | 10000  (tt) | 10000  (tt) | +0.0 | met on the schematic |
| worst residual offset of the model's calibration over the swept input offset | at most 1.5 | 0.6308 mV (slow_hot) | 0.6329 mV (slow_hot) | +0.3 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0  (tt) | 0  (tt) |  | met |
| outputs left unknown after reset | at most 0 | 0  (tt) | 0  (tt) |  | met |
| routing and DRC violations after the stock OpenROAD flow on sg13g2_stdcell | at most 0 | 0  (tt) | 0  (tt) |  | met |
| worst setup or hold slack at the slow corner with a 5% derate | at least 0 | 0.31 ns (tt) | 0.31 ns (tt) | +0.0 | met |
| worst setup or hold slack at the fast corner with a 5% derate | at least 0 | 0.13 ns (tt) | 0.13 ns (tt) | +0.0 | met |
| VDS - VDSAT of M5 at VOUT = VCM, with the loop closed by the DC servo | at least 50 | 174.46 mV (slow_cold) | 174.46 mV (slow_cold) | +0.0 | met |
| VDS - VDSAT of M1 at VOUT = VCM, with the loop closed by the DC servo | at least 50 | 167 mV (slow_hot) | 167 mV (slow_hot) | +0.0 | met |
| VDS - VDSAT of M2 at VOUT = VCM, with the loop closed by the DC servo | at least 50 | 172.61 mV (slow_hot) | 172.6 mV (slow_hot) | -0.0 | met |
| VDS - VDSAT of M3 at VOUT = VCM, with the loop closed by the DC servo | at least 50 | 282.06 mV (fast_cold) | 282.06 mV (fast_cold) | +0.0 | met |
| VDS - VDSAT of M4 at VOUT = VCM, with the loop closed by the DC servo | at least 50 | 272.03 mV (fast_cold) | 272.04 mV (fast_cold) | +0.0 | met |
| VDS - VDSAT of M6 at VOUT = VCM, with the loop closed by the DC servo | at least 50 | 321.75 mV (slow_hot) | 321.74 mV (slow_hot) | -0.0 | met |
| VDS - VDSAT of M7C at VOUT = VCM, with the loop closed by the DC servo | at least 50 | 256.57 mV (slow_hot) | 256.44 mV (slow_hot) | -0.1 | met |
| VDS - VDSAT of M7 at VOUT = VCM, with the loop closed by the DC servo | at least 50 | 69.74 mV (slow_cold) | 69.844 mV (slow_cold) | +0.1 | met |
| VDS - VDSAT of M6 at VOUT = 0.45 V | at least 50 | 522.34 mV (slow_hot) | 522.34 mV (slow_hot) | +0.0 | met |
| VDS - VDSAT of M6 at VOUT = 0.85 V | at least 50 | 120.85 mV (slow_hot) | 120.85 mV (slow_hot) | +0.0 | met |
| VDS - VDSAT of M7C at VOUT = 0.45 V | at least 50 | 62.9 mV (slow_hot) | 62.767 mV (slow_hot) | -0.2 | met |
| VDS - VDSAT of M7C at VOUT = 0.85 V | at least 50 | 451.15 mV (slow_hot) | 451.02 mV (slow_hot) | -0.0 | met |
| VDS - VDSAT of M7 at VOUT = 0.45 V | at least 50 | 62.984 mV (slow_cold) | 63.086 mV (slow_cold) | +0.2 | met |
| VDS - VDSAT of M7 at VOUT = 0.85 V | at least 50 | 75.162 mV (slow_cold) | 75.267 mV (slow_cold) | +0.1 | met |
| lowest VDS - VDSAT of M7C during the falling step of the settle bench, from a copy at the schematic's size: M7C stays out of triode | at least 0 | 62.707 mV (slow_hot) | 59.882 mV (slow_hot) | -4.5 | met on the schematic |
| open-loop DC gain with VOUT held at 0.45 V, capacitive load only | at least 60 | 68.126 dB (slow_hot) | 68.126 dB (slow_hot) | +0.0 | met |
| open-loop DC gain with VOUT held at 0.85 V, capacitive load only | at least 60 | 60.835 dB (slow_hot) | 60.835 dB (slow_hot) | +0.0 | met |
| 0.1% settling after the input has held VOUT in either rail for 0.5 us, back to 0.45 V and to 0.85 V, worst of the four returns | at most 100 | 75.503 ns (slow_hot) | 73.243 ns (slow_hot) | -3.0 | met on the schematic |
| time from the sampling switch closing until VOUT and the 2 pF array are within 0.1% of their settled level, array starting at 0 V or at VDD, VOUT held at 0.45 V or 0.85 V | at most 100 | 48.325 ns (slow_hot) | 47.692 ns (slow_hot) | -1.3 | met on the schematic |
| VDD current of the driver 2 us after PD rises in the middle of a search (CAL and PRESET high at the pins) | at most 1 | 0.077794 uA (slow_hot) | 0.077931 uA (slow_hot) | +0.2 | met on the schematic |
| current of the IBIAS source, a PMOS mirror on its own supply, 2 us after PD rises in the middle of a search | at most 0.1 | 0.00018262 uA (slow_hot) | 0.00018262 uA (slow_hot) | +0.0 | met on the schematic |
| PD rising at the pin to CAL falling at the analog blocks, with CAL high at the pin | at most 20 | 1.856 ns (slow_cold) | 2.0018 ns (slow_cold) | +7.9 | met on the schematic |
| PD rising at the pin to PRESET falling at the core, with PRESET high at the pin | at most 20 | 1.8274 ns (slow_cold) | 1.9664 ns (slow_cold) | +7.6 | met on the schematic |
| PD falling to VOUT staying within 0.1% of its settled level, VIN at 0.75 V, trim code 111111 held | at most 1000 | 252.32 ns (slow_hot) | 295.09 ns (slow_hot) | +17.0 | met on the schematic |
| printed only: the wake-up with IBIAS 10% low | at most 1000 | 246.71 ns (slow_hot) | 291.43 ns (slow_hot) | +18.1 | met on the schematic (stretch) |
| offset referred to VIN 1.5 us to 2 us after a 2 us power-down that follows the calibration, code held | at most 1.5 | 0.64728 mV (slow_hot sample 8) | 0.62379 mV (slow_hot sample 6) | -3.6 | met on the schematic |
| change of the offset referred to VIN across the power-down, same windows before PD and after the wake-up | at most 0.1 | 1e-07 mV (fast_cold sample 3) | 1.5e-07 mV (fast_cold sample 2) | +50.0 | met on the schematic |
| final code of a search that PD interrupts before its 8th edge for 10 us, against the uninterrupted search on the same devices | at most 0 | 0 codes (tt) | 0 codes (tt) |  | met on the schematic |
| DONE high at the end of the interrupted search | at least 1 | 1 logic level (tt) | 1 logic level (tt) | +0.0 | met on the schematic |
| DONE low while the interrupted search is frozen and until its retaken decisions end | at most 0 | 0 logic level (tt) | 0 logic level (tt) |  | met on the schematic |
| VDD current of the driver 2 us after PD interrupts the search, with the co-simulated FSM | at most 1 | 0.077795 uA (slow_hot) | 0.077934 uA (slow_hot) | +0.2 | met on the schematic |

<!-- end of rows by view -->

## Use

```
make sim        # whole circuit at typical: calibrates, steps, prints its figures, writes build/sim/whole_tt.png
make test       # what CI runs: layout, layout-rule figures, measurement tests, signoff run on every configuration in signoff/, then the macro's settling check
```

`make sim` prints the bench's figures (done_us, code, offset_mv, settle_ns, idd_ma and more) and plots VOUT and the trim code. A copy of that plot is doc/whole_tt.png.

Both targets first run `make setup`, which installs the Debian packages that the targets use (make, g++, tcl, gnuplot-nox) when one of them is missing. That needs root.

Longer runs, kept out of CI, whose results are recorded in the datasheet:

```
make crossings  # openloop, loop, settle, overload, noise, psrr, pd and cal (8 samples) at the seven crossings of the ranges, into doc/crossings.rst.inc
make mismatch   # cal with 40 fixed-seed samples at each of the four corners, into doc/mismatch.rst.inc and doc/mismatch_hist.png
make layout     # every block and the macro into build/layout (.mag and .gds) from layout/*.tcl
make layout-png # doc/majortrim_core_layout.png, doc/majortrim_top_layout.png and the macro's pin table from the built GDS
make schematic-run # signoff/majortrim.toml with every block from its schematic, into build/signoff/majortrim_schematic
make tables     # the datasheet's tables and the README's rows by view from the last two runs
make flow       # the calibration FSM through the stock OpenROAD flow into build/flow, with its figures
make flow-png   # doc/majortrim_cal_flow.png from the routed FSM
make plots      # the datasheet's settle, loop gain, noise and wake-up curves at tt from the last sign-off run
make model-plot # model bench at tt, then build/sim/model_tt.png, the model against the transistors for the settle step
```

Each sweep is a plain signoff configuration in sweeps/, run by `signoff run sweeps/NAME.toml --only spec` into build/signoff/NAME on SWEEP_JOBS cores (2 unless given). scripts/sweep.tcl then writes the tables from that run's spec/values.csv. A missed row is only reported, but the tables are not written unless every row has a value at every corner and sample. A trial run with fewer corners or samples is set by SWEEP_CORNERS (names with commas between them) and SWEEP_SAMPLES, which go to `signoff sim`, and its tables are written to build/sweeps/ in place of doc/.

## CPU time of the benches

Each bench's CPU time with nominal devices and every block extracted, from the timing runs of 2026-12-26 08:25 to 08:42 on the machine of the CI run above (`signoff sim signoff/majortrim.toml BENCH --corner CORNER --samples 0` for each bench at tt and slow_cold, under GNU time as user plus system time of signoff and its children, four benches at a time on 8 cores, one ngspice thread a run). "Runs" counts how often signoff/majortrim.toml runs the bench: once a corner, the cal bench once a sample, and the faults' runs after the plus sign. Every bench takes about three times as long as in the timing runs before the leaves were drawn, which were made on a faster machine (the settle bench 87.4 s at tt there).

| bench | runs | tt (s) | slow_cold (s) |
|---|---|---|---|
| openloop | 4 | 25.4 | 23.3 |
| loop | 4 + 4 | 17.0 | 16.7 |
| settle | 4 | 187.9 | 210.7 |
| noise | 4 | 15.1 | 18.5 |
| psrr | 4 | 15.1 | 17.2 |
| cal (with a power-down and the wake-up) | 32 | 124.5 | 130.7 |
| whole | 4 | 129.7 | 134.9 |
| overload | 4 | 116.2 | 129.8 |
| kickback | 4 | 95.9 | 91.5 |
| pd | 4 + 4 | 68.6 | 62.9 |
| wake (two transients) | 4 | 93.5 | 90.8 |
| pd_search (two searches with the co-simulated FSM) | 4 | 265.5 | 230.9 |
| model (command bench) | 4 + 1 | 296.2 | 272.0 |
| fsm (no corner) | 1 + 1 | 51.8 | |
| reset (no corner) | 1 | 1.8 | |
| flow (no corner, the whole OpenROAD flow) | 1 | 139.5 | |

The cal bench's 32 runs are about two fifths of the configuration. `make signoff` prints each configuration's user, system and wall time when it ends.

The leaves' own benches, from `signoff sim signoff/leaves.toml BENCH` at the same two corners on the same machine, one at a time while a CI run used the other cores (2026-12-26 07:40). The settle bench on the macro extracted flat (signoff/top.toml, at tt, slow_hot and fast_cold) took 203 s of CPU time at tt (`signoff sim signoff/top.toml settle --corner tt`, 2026-12-26 07:37, with nothing else running).

| bench (signoff/leaves.toml) | runs | tt (s) | slow_cold (s) |
|---|---|---|---|
| gain_ratio | 4 | 3.3 | 2.9 |
| bias_line | 4 | 3.8 | 3.6 |
| calsw_series | 4 | 10.2 | 10.9 |
| detect_idle | 4 | 6.3 | 6.5 |
| pdgate_gating | 4 | 32.7 | 35.1 |

## Tools

The project needs these tools on PATH:

| tool | use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with vlnggen | every bench, and the co-simulated FSM through d_cosim |
| Verilator | builds the FSM for d_cosim, the model with the FSM for the model bench, and the FSM bench (`make all`) |
| Icarus Verilog 13 | the reset test of the FSM |
| Magic | draws every block and the macro from layout/*.tcl and flattens the macro for layout/rules.tcl |
| KLayout with its Python module | adds the rppd's EXTBlock layer to the GDS, draws the layout plots and writes the macro's pin table |
| tclsh 8.6 | measurements, their tests, the layout-rule figures and the plot scripts |
| gnuplot (Debian's gnuplot-nox) | the plots of `make sim`, `make mismatch`, `make plots` and the model bench |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys (read_slang) | the flow bench: the FSM placed and routed on sg13g2_stdcell |

The IHP SG13G2 PDK is read from `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| layout/ | one Magic script for each block and for the macro, the drawing procedures they share, the layout-rule measurement, the EXTBlock, plot and pin-table scripts |
| rtl/ | calibration FSM, its d_cosim wrapper, the build rule for the co-simulation library |
| model/ | real-number model of the driver, its runs with the FSM, the model bench's script and the model's build rule |
| flow/ | the OpenROAD flow configuration, constraints and script of the FSM |
| benches/ | ngspice decks and SystemVerilog testbenches run by signoff, and benches.toml, the cells and benches that every configuration includes |
| meas/ | settling, offset and noise measurements on the decks' records |
| tests/ | tests of the measurements and of the layout-rule script, their cases, and the planted faults |
| signoff/ | sign-off configurations (the whole circuit, the drawn core, the drawn leaves, the macro), the locked limits and the pending list |
| sweeps/ | the crossing and mismatch configurations, run by make and never by CI |
| scripts/ | the plots of `make sim` and `make plots`, the sweep and datasheet tables, the schematic copy of a configuration and the macro's settling check |
| doc/ | datasheet, design review, design failures, plots |
