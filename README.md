# Correlator macro for a UWB impulse-radar receiver

This macro is the correlating front end of the receive side of a wearable UWB impulse-radar chip that watches a patient's breathing without contact. It multiplies the amplified echo by a local replica of the transmitted pulse, integrates the product over a burst of 64 pulses at 40 MHz, and reads the sign of the result with a comparator. A 6-bit current-steering DAC, set once per die by a successive-approximation search, cancels the offset. The macro is built on IHP SG13G2 with sg13_lv devices from a 1.2 V supply (1.08 to 1.32 V), over -20 to 85 C, and sleeps between bursts.

The multiplier is a pMOS common-gate pair, which gives the echo pins a wideband 100 ohm differential match, feeding a pMOS Gilbert quad switched by the replica, with nMOS active loads and common-mode feedback. The integrator is a gated Miller integrate-and-dump on a folded-cascode OTA, and takes the multiplier current only in a 2 ns window around each pulse. The comparator is a static preamplifier ahead of a StrongARM latch. doc/datasheet.md is the reference manual: pins, timing, trim procedure and the electrical table over corners and mismatch.

```
             en                          win   dump        strobe
             |                            |     |            |
        +----v----+  ib_mult, ib_ota +----v-----v----+   +----v----+
        |corr_bias|----------------->|   corr_intg   |-->|corr_comp|--> cmp
        +---------+  vcmi, vcmo      |  R_in, window |   |preamp + |     |
             | ib_dac                |  gate, C_f,   |   |StrongARM|     v
             |                       |  dump, OTA    |   +---------+ +----------+
echo_p/n --->+---------------+ mult  |               |--> out_p/n    |corr_trim | <- fuse[5:0]
             |   corr_mult   |------>|               |               | search,  | <- use_fuse
rep_p/n  --->| CG pair, quad,|       +---------------+               | fuse mux | -> code_out[5:0]
             | loads, CMFB   |<---- trim current                     +----------+
             +---------------+          |                        code[5:0], half
                                   +----+-----+                          |
                                   | corr_dac |<-------------------------+
                                   +----------+
```

## Results

doc/datasheet.md holds the full electrical table over corners and mismatch, the burst timing and the trim procedure. The figures below come from the clean-clone run of `.ci/run` on commit 19d35d7, at typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). That run ended SIGNOFF PASS for signoff/corr_mult.toml and SIGNOFF OPEN for signoff/correlator.toml, whose open rows are the four in signoff/pending: the supply and quad headroom rows and the trimmed output over temperature. Every transistor figure simulates the drawn multiplier (corr_mult_core and corr_mult_cmfb) from its extraction, capacitance only, with parallel fingers merged; the other blocks are schematics with estimated wire loads.

| figure | limit | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| wrong decisions (wake, 6 search bursts, aligned, inverted) | 0 | 0 | 0 | 0 | system |
| aligned integrated output, trimmed at that corner (mV) | at least 100 | 198.1 | 203.8 | 160.2 | system |
| inverted-echo output (mV) | | -199.1 | -205.4 | -161.3 | system |
| aligned over delayed (replica 1.5 ns late) | at least 8 | 872 | 267 | 312 | system |
| differential S11, 3.1 to 5 GHz, extracted (dB) | at most -8 | -12.90 | -12.16 | -13.84 | s11 |
| capacitance on each echo pin, extracted (fF) | | 258.6 | 258.7 | 257.9 | s11 |
| wake-up to ready (ns) | at most 300 | 165.2 | 231.1 | 138.7 | wake |
| active power (mW) | at most 10, stretch 5 | 4.02 | | 5.74 | power |
| power-down current (uA) | at most 2 at fast_hot | 0.04 | | 1.21 | power |
| integrating loop phase margin (deg) | at least 45 | 105.5 | 103.3 | 108.0 | ota_loops |
| OTA common-mode loop phase margin, worst of integrate, hold and dump (deg) | at least 45 | 62.6 | 66.8 | 59.4 | ota_loops |
| multiplier common-mode loop phase margin (deg) | at least 45 | 79.0 | 79.1 | 78.8 | mult_cmfb |
| bias current error after ramps, toggles and the zero state (%) | at most 1 | 3e-7 | 4e-7 | 1e-7 | startup |
| output left after a 20 ns dump from full scale (mV) | at most 1 | 0.031 | 0.023 | 0.004 | dump |
| model aligned output against an untrimmed transistor burst (%) | at most 10 | 2.10 | 1.43 | 8.90 | model |
| integrator pulse gain that the model takes (1/ns) | 0.06 to 0.15 (own row) | 0.098 | 0.085 | 0.100 | intg_gain |
| supply drop at which the conversion falls by 1% (mV) | at least 40 (own row, pending) | 34.5 | 28.2 | 42.3 | headroom |
| output common-mode rise at which the conversion falls by 1%, replica 10% high (mV) | at least 40 (own row, pending) | 43.1 | 34.5 | 46.4 | quad_headroom |
| search against an exhaustive sweep on the model (LSB) | at most 1 | 1 | | | sar |
| failed checks of the logic bench, unknown outputs after reset | 0, 0 | 0, 0 | | | sar |
| routing and DRC violations (DRC without the global density rules, which judge die-level fill), worst setup and hold slack (ns) | 0, at least 0 | 0, 13.74, 0.097 | | | flow |

The drawn multiplier's own configuration (signoff/corr_mult.toml) ends SIGNOFF PASS in the same run: DRC zero, LVS match, both layout faults caught, S11 -12.90 / -12.16 / -13.84 dB, and its differential net pairs within 1.12% of each other in extracted capacitance (echo pins 54.28 and 54.90 fF, quad gates 65.78 and 65.66 fF, outputs 149.6 and 149.7 fF, quad sources 132.8 and 133.5 fF; own row at most 2%).

Mismatch runs use 16 fixed-seed samples.

| figure | limit | corner | range | bench |
|---|---|---|---|---|
| residual output offset after trim (mV) | at most 10 | typ | 0.45 to 3.17 | trim |
| untrimmed output offset (mV) | printed | typ | 8.4 to 108.0 | trim |
| drift of the trimmed output, -20 and 85 C (mV) | printed | typ | 1.3 to 22.4 | trim |
| trimmed output at -20 and 85 C with the 27 C code (mV) | at most 10 (own row, pending) | typ | 0.63 to 24.8 | trim |
| DAC step found by the search (mV) | | typ | 5.04 to 7.01 | trim |
| comparator threshold in place, 5 ns after a window (mV) | sigma at most 1.5 (own row) | fast_hot | sigma 0.72 | comp_inplace |
| comparator input offset, in place (mV) | sigma at most 1.5 | slow_cold | sigma 0.57 | offsets |
| OTA input offset, in place (mV) | sigma at most 1.4 | slow_cold | sigma 1.06 | offsets |
| DAC worst step error over 64 codes (LSB) | at most 0.25 | typ and slow_cold | 0.015 to 0.115 | dac_steps |
| supply drop at which the conversion falls by 1% (mV) | at least 40 (own row, pending) | slow_cold | 24.6 to 31.8 | headroom |

The trim rows above come from gear steps at reltol 1e-3, which read a quiet burst's offset within 0.4 and 4.0 mV of tight steps on the two mismatch samples of the settings check (below). The trapezoidal steps that the trim bench ran before read it 8.6 and 12.3 mV off, so the trim figures of earlier runs carried that error (doc/failures.md). The multiplier's bias now tracks each corner: two pMOS followers set the echo pins and the quad sources an overdrive below the devices above them, the bias core's degenerated device and the multiplier's bias line are cascoded, and the mirror diode sits at the current sources' Vsd. No device of the multiplier's stack is out of saturation before a pulse at any corner, where the quad sat in triode at fast_hot before, so the aligned output at fast_hot rose from 132.5 to 160.2 mV. The supply margin rose at slow_cold (10.1 to 28.2 mV) and fell at typ and fast_hot, where the quad now takes part of a supply drop; it stays pending at its third attempt with the quad's own margin and the trimmed output over temperature (signoff/pending, doc/failures.md).

## CPU

CPU is counted in bursts: one burst is a ninth of the analysis time of commit 30ceca5's system bench at typ. The clean-clone run of `.ci/run` on commit 19d35d7 took 61.4 minutes on 8 cores, with 378.3 minutes of user and 2.2 minutes of system CPU, 380.5 CPU minutes. To measure a burst under the same load, 30ceca5's system bench at typ ran twice beside it and took 780.3 and 830.8 s of analysis time with 645.8 and 704.5 s of user CPU, so a burst was 71.8 to 78.3 s of CPU. The run is therefore 292 to 318 bursts, or 292 at the 78.1 s measured earlier, against an aim of 115. The aim is not met. A second clean-clone run, of commit 034c98b with the bench time-outs raised, ended the same way with the same figures to four digits, in 69.8 minutes and 399.0 CPU minutes while scratch runs shared the machine.

The time goes mostly to the trim bench. Summed over the run's folders (wall clock on the shared machine), the trim bench took 15,592 s, 975 s a sample, then system 2,502 s, model 1,685 s, comp_inplace 1,217 s, dac_steps 911 s, offsets 603 s, headroom 588 s, power 438 s (938 s in the run of 194dcae, before its pulses stopped with en), sar 411 s and the three faults 388 s, with every other bench under 300 s. The trim bench's rows are locked at 16 samples, and each sample needs six search bursts, the residual burst and one burst at each of -20 and 85 C, so the bench alone simulates 144 bursts of 64 pulses. One such burst of this macro costs about one burst of CPU under trapezoidal steps and about 1.3 under the gear steps that the offsets need (below), and the system bench adds 27 more at three corners. The aim of 115 bursts cannot be reached with those rows and offsets read to a few millivolts. On two cores the run would take about three hours, beyond CI's 120 minutes. The last landed CI run finished in 23 minutes, which at the 178.5 CPU minutes of its commit's clean-clone run takes about 8 cores.

The system bench uses trapezoidal steps at reltol 1e-3 and xtrtol 7, and the trim bench gear steps at the same reltol and xtrtol. The settings check (`make settings-check`, benches/settings.sp, on the content of commit 4327d6d, extracted multiplier) runs an aligned, a delayed and a quiet burst at code 32 under both and under gear steps at reltol 1e-4 and trtol 1. On the nominal die the trapezoidal steps read the aligned output 4.3% low at slow_cold (208.7 against 218.1 mV) and 2.1% low at typ (204.0 against 208.4 mV) and move the delayed output by 0.02% and 0.16% of the aligned one, and both settings read the quiet burst within 0.14 mV. On mismatch samples 1 and 2 at typ the trapezoidal steps read the aligned output 6.7% low and 4.4% high and the quiet burst 8.6 mV low and 12.3 mV high, while the gear steps read the quiet burst 0.4 mV low and 4.0 mV high. The system bench's figures carry the nominal die's error, and the trim rows an error of up to about 4 mV.

## Interface

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | high for active, low for power-down; gates win, dump and strobe inside the macro |
| echo_p, echo_n | analog input | echo, 100 ohm differential, DC level set by the macro (about vdd - 0.25 V), AC-couple the driver |
| rep_p, rep_n | analog input | replica, AC-coupled on chip |
| win | input | high for 2 ns centred on each replica pulse |
| dump | input | integrator reset, high for 20 ns before each burst; held inside while en is low |
| strobe | input | comparator clock, rising at least 5 ns after the last window |
| t5 to t0 | input | trim code, offset binary; a rising code raises out_p - out_n by one LSB a step |
| half | input | half-LSB cell; high moves out_p - out_n half an LSB down, against a rising code |
| cmp | output | comparator decision, high when out_p is above out_n |
| out_p, out_n | analog output | integrator outputs |

The logic (rtl/corr_trim.sv) is the search (rtl/corr_trim_sar.sv) with a fuse mux. The search takes one rising clk edge per burst, after the strobe falls. A clk edge with start high loads code 32 with half set. Each following edge keeps the trial bit while cmp is low, clears it while cmp is high, and tries the next bit. After bit 0 it clears half and raises done, so the code left is the nearest one. A reset returns the code to 32 with half and done low, also in the middle of a search, and an offset beyond the DAC's range ends at code 0 or 63. code_out[5:0] always shows the search's code, for programming the fuses. With use_fuse high the DAC takes fuse[5:0] with half low.

## Design files

| path | contents |
|---|---|
| circuits/corr_bias.spice | constant-gm core with start-up and power-down, bias mirrors, vcmi and vcmo ladder |
| circuits/corr_mult_core.spice | common-gate pair, pMOS quad, replica coupling and gate bias, loads, R_L (drawn) |
| circuits/corr_mult_cmfb.spice | the multiplier's common-mode amplifier (drawn) |
| circuits/corr_mult.spice | the multiplier, the two drawn cells joined |
| circuits/corr_ota.spice | folded-cascode OTA with pMOS input and its own common-mode loop |
| circuits/corr_intg.spice | R_in, current-steering window gate, C_f, dump switches, the OTA |
| circuits/corr_dac.spice | 6-bit binary current-steering DAC and the half-LSB cell |
| circuits/corr_comp.spice | static preamplifier, StrongARM latch and SR latch |
| circuits/corr_top.spice | the macro, with the en gating of win, dump and strobe |
| rtl/corr_trim.sv, rtl/corr_trim_sar.sv | the logic: the fuse mux around the trim search |
| model/ | real-number SystemVerilog model of the multiplier, window gate, integrator and DAC (corr_model.sv), its block decks, parameter fits, bench and record generators |
| flow/ | OpenROAD flow of the logic on the kit's stock scripts (run.sh, config.mk, corr_trim.sdc) |
| benches/ | ngspice decks, one a bench; harness.inc holds the macro with its drivers and ports, headroom.inc the multiplier's margin searches that headroom.sp and quad_headroom.sp select |
| measure/ | stimulus generator, S11 with a Touchstone file, phase margin from loop gain, the extracted capacitance of the differential net pairs, the sar bench and the flow's report reader |
| layout/corr_mult.py | KLayout script that draws the two multiplier cells from the kit's PCells, with every matched pair about a common centroid and the sizes read from the netlists |
| layout/corr_mult_extract.py | Magic extraction of the drawn cells with parallel fingers merged, for the benches |
| crossings/ | configuration and record generator for the runs at the crossings of the ranges |
| doc/crossings.md | generated record of those runs (`make crossings`) |
| doc/corr_mult_layout.png | the drawn multiplier core (`make layout-png`) |
| doc/datasheet.md | the macro's reference manual |
| doc/datasheet_*.png, doc/datasheet_plots.md | the datasheet's plots and their list, generated from the sign-off runs (`make datasheet-plots`) |
| doc/noise.md | generated noise estimate from .noise (`make noise`) |
| doc/model_records.md, doc/model_accuracy.md, doc/model_*.png | generated records of the model (`make model-records`, `make model-accuracy`) |
| doc/design_review.rst | findings of the plan's review and the run that covers each |
| doc/failures.md | design failures met on the way, with cause and fix |

## Running

`signoff` is a tool that this project needs, installed on the machine and not part of the repository. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine with the PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with openroad and yosys, and `signoff` (`.ci/run` installs ngspice, Icarus Verilog, Verilator, KLayout, Magic and Netgen where they are missing):

| command | what it does |
|---|---|
| `make` | builds the search and the stimulus, and runs the system bench at typ, printing its figures |
| `make test` | runs the pytest tests (measurement code, search bench, netlist checks, layout helpers), draws and extracts the multiplier, and then runs `signoff run` on signoff/correlator.toml and signoff/corr_mult.toml, and writes the commit it ran at into build/signoff/correlator/revision |
| `make layout`, `make extract` | draw the multiplier into build/gds and extract it into build/extracted/merged |
| `make flow` | routes the logic through the kit's OpenROAD flow at the slow and fast corners into build/flow and prints its violations and worst slack |
| `make model-records`, `make model-accuracy` | write the model's records and the check of its bench's settings, outside CI |
| `make noise` | runs the noise bench at the three corners and writes doc/noise.md, an estimate from .noise, with the aligned outputs of the system bench from the run that `make signoff` leaves, outside CI |
| `make datasheet-plots` | draws the datasheet's plots and doc/datasheet_plots.md from the runs that `make signoff` leaves in build/signoff/correlator, outside CI |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md, outside CI |
| `make settings-check` | runs an aligned, a delayed and a quiet burst under the system bench's settings, the trim bench's and tight ones, at slow_cold and typ and on two mismatch samples at typ, outside CI |

`.ci/run` installs what it uses and runs `make test`. One bench runs at one corner with `signoff sim signoff/correlator.toml BENCH --corner typ`.

The benches drive the macro as the radar does. Pulses are 4 GHz cosines under a Gaussian envelope of sigma 0.24 ns from 50 ohm a side, 170 mVpp differential at a matched echo port and 650 mVpp on the replica, repeated every 25 ns. A burst is a 20 ns dump, 64 windows and a strobe. Timing inputs come through sg13g2 standard cells on their own supply, and the search runs in Icarus inside the transient through d_cosim. The trim bench runs a verilated build of the same search, because Icarus cannot be restarted for the bench's temperature runs, and drives the static trim pins through 2 kohm and 5 fF instead of standard cells. Each block bench biases its block through corr_bias and loads it with its next stage, as corr_top connects them.

The system bench uses trapezoidal steps with reltol 1e-3, xtrtol 7 and a 5 ns step limit, and the trim bench gear steps with the same reltol, xtrtol and limit, whose errors the settings check above gives. At the trapezoidal settings a bare StrongARM latch misjudged inputs of up to 14 mV, because a relative error of 1e-3 on its swinging drain nodes decides a latch that resolves a few millivolts. Behind the preamplifier the comparator's threshold in place reads the same at both settings to within 0.3 mV (comp_inplace, 16 samples at typ), so the trim bench's decisions are the circuit's. The model bench, whose figure is compared with the model at 10%, runs gear steps at reltol 1e-4 and trtol 2, checked against trtol 1 in doc/model_accuracy.md. Each pulse is rebuilt by a behavioural source from a gate and a centre track, which gives the simulator six breakpoints a pulse. A grid-based source with four breakpoints a burst was tried and dropped (doc/failures.md).

## Noise

`make noise` runs the noise bench at the three corners and writes doc/noise.md. Every figure there is an estimate from .noise at fixed states, since ngspice devices are silent in transient. The total at the strobe is 0.55 to 0.81 mV rms, 0.49 to 1.11 mVpp referred to the echo, so noise sets no limit at the specified 170 mVpp. It has no row, so `signoff run` leaves it out and it runs only through `make noise`.
