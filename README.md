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

The core (op amp, nulling resistor, Miller capacitor and trim DAC) is drawn, and every amplifier and calibration figure below is simulated with the core extracted from its layout inside majortrim_top. The bias, gain, switch, detector and power-down gate blocks and the FSM's buffers are simulated from their schematics, which is why signoff's own table calls these figures schematic. The model figures come from the real-number model with parameters that the model bench measures on the same extracted netlists, and the logic figures from the FSM's own benches and flow. Every figure is from the sign-off run of 2026-12-26 04:04 (`signoff run signoff/majortrim.toml`, run by `make test` in CI on a fresh clone). The worst corner is given, and the done time and offsets are the worst of 8 fixed-seed mismatch samples at each corner. The power-down benches and the cal bench feed IBIAS from a PMOS-mirror source on its own supply, and the power-down benches feed the logic from its own supply too, so their supply current is the driver's alone. The datasheet (doc/datasheet.rst) has every corner, the crossings and the 40-sample mismatch run.

| row | limit | worst | source | where | status |
|---|---|---|---|---|---|
| settling, 0.1% of the 0.45 V to 0.85 V step | at most 100 ns | 42.3 ns | extracted core | slow_hot | met |
| settling, stretch | at most 60 ns | 42.3 ns | extracted core | slow_hot | met |
| phase margin, β = 1/3 | at least 55° | 58.8° | extracted core | fast_cold | met |
| open-loop DC gain at VOUT = VCM | at least 60 dB | 65.9 dB | extracted core | slow_hot | met |
| open-loop DC gain at VOUT = 0.85 V (own row) | at least 60 dB | 60.8 dB | extracted core | slow_hot | met |
| output noise, 1 kHz to 1 GHz (.noise estimate) | at most 0.4 mV | 0.349 mV | extracted core | slow_cold | met |
| PSRR at 1 MHz, stretch | at least 40 dB | 28.3 dB | extracted core | slow_hot | missed, recorded out of reach (pending) |
| supply current, calibration idle | at most 0.6 mA | 0.434 mA | extracted core | tt | met |
| done time after EN | at most 20 µs | 17.97 µs | extracted core | every corner | met |
| offset after calibration, referred to VIN | at most 1.5 mV | 0.542 mV | extracted core | slow_hot | met |
| offset before trim, printed only | none | 0.783 mV | extracted core | fast_cold | printed |
| whole circuit at typical, settling | at most 100 ns | 32.1 ns | extracted core | tt | met |
| whole circuit at every corner, settling | at most 100 ns | 42.2 ns | extracted core | slow_hot | met |
| VDS − VDSAT of the stack with the loop closed (own rows) | at least 50 mV | 62.8 mV (M7C at VOUT = 0.45 V) | extracted core | slow_hot | met |
| M7C out of triode on the falling step (own row) | above 0 mV | 59.5 mV | extracted core | slow_hot | met |
| recovery from an overload into either rail, 0.1% (own row) | at most 100 ns | 72.8 ns | extracted core | slow_hot | met |
| SAR kickback, array from 0 V or VDD, 0.1% (own row) | at most 100 ns | 47.6 ns | extracted core | slow_hot | met |
| VDD current 2 µs after PD, in a search (own rows) | at most 1 µA | 0.078 µA | extracted core | slow_hot | met |
| IBIAS source's current 2 µs after PD (own row) | at most 0.1 µA | 0.18 nA | extracted core | slow_hot | met |
| CAL and PRESET off at the analog blocks after PD (own rows) | at most 20 ns | 1.85 ns | extracted core | slow_cold | met |
| wake-up, VOUT within 0.1% after PD falls (own row) | at most 1000 ns | 294.3 ns | extracted core | slow_hot | met |
| offset after a power-down and wake-up (own row) | at most 1.5 mV | 0.542 mV | extracted core | slow_hot | met |
| offset change across the power-down (own row) | at most 0.1 mV | below 0.001 mV | extracted core | every corner | met |
| search interrupted by PD, code against the whole search (own row) | equal | equal (code 33), DONE raised | extracted core with the FSM | every corner | met |
| model against transistors, settle step | at most 15% | 2.2% (32.7 ns against 32.0 ns) | model and extracted core | tt | met |
| model, random steps carried | at least 10,000 | 10,000 | model | every corner | met |
| model, residual of the calibration sweep | at most 1.5 mV | 0.632 mV | model with the FSM | slow_hot | met |
| FSM bench, failed checks | 0 | 0 of 57,512 checks | FSM on the model | | met |
| reset test, unknown outputs | 0 | 0 of 3,600 sampled bits | FSM, Icarus | | met |
| flow, routing and antenna violations | 0 | 0 | FSM, OpenROAD | | met |
| flow, worst slack at the slow and fast corners | at least 0 ns | 0.31 ns and 0.13 ns (hold) | FSM, OpenROAD | | met |
| core layout (signoff/core.toml) | DRC clean, LVS match | 0 errors, match, 13,324 µm² | drawn core | | met |

Both configurations end with SIGNOFF PASS: every binding row is met, and the four planted faults of signoff/majortrim.toml and the one of signoff/core.toml are caught. signoff/majortrim.toml took 66.5 CPU-minutes and 13.1 minutes on 8 cores in that run. The PSRR stretch row, which gates nothing, is missed at every corner and stands in signoff/pending as recorded out of reach in the locked limits, with its best figure, three recorded attempts and the analysis behind it (doc/failures.rst, "Supply rejection at 1 MHz below 40 dB"). The offsets come from other mismatch samples than in the runs before 2026-12-26, because the devices added to the bias block and to the cal bench's IBIAS source take their own draws from the seeded sequence.

### Rows by view

<!-- rows by view: generated by make tables (scripts/view_tables.tcl) -->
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

Each bench's CPU time with nominal devices and the extracted core, from the timing run of 2026-12-26 (`signoff sim signoff/majortrim.toml BENCH --corner CORNER --samples 0` for each bench at tt and slow_cold, under GNU time as user plus system time of signoff and its children, four runs at a time on 8 cores, one ngspice thread a run). "Runs" counts how often signoff/majortrim.toml runs the bench: once a corner, the cal bench once a sample, and the faults' runs after the plus sign.

| bench | runs | tt (s) | slow_cold (s) |
|---|---|---|---|
| openloop | 4 | 12.1 | 9.5 |
| loop | 4 + 4 | 5.8 | 7.4 |
| settle | 4 | 87.4 | 66.5 |
| noise | 4 | 5.0 | 5.4 |
| psrr | 4 | 5.2 | 6.0 |
| cal (with a power-down and the wake-up) | 32 | 47.9 | 57.3 |
| whole | 4 | 45.8 | 45.2 |
| overload | 4 | 42.9 | 43.4 |
| kickback | 4 | 40.6 | 31.8 |
| pd | 4 + 4 | 21.8 | 22.3 |
| wake (two transients) | 4 | 30.7 | 31.9 |
| pd_search (two searches with the co-simulated FSM) | 4 | 89.8 | 88.5 |
| model (command bench) | 4 + 1 | 132.6 | 126.3 |
| fsm (no corner) | 1 + 1 | 28.8 | |
| reset (no corner) | 1 | 1.0 | |
| flow (no corner, the whole OpenROAD flow) | 1 | 54.2 | |

The cal bench's 32 runs are about two fifths of the configuration. `make signoff` prints each configuration's user, system and wall time when it ends.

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
