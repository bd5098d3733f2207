# Correlator macro for a UWB impulse-radar receiver

This macro is the correlating front end of the receive side of a wearable UWB impulse-radar chip that watches a patient's breathing without contact. It multiplies the amplified echo by a local replica of the transmitted pulse, integrates the product over a burst of 64 pulses at 40 MHz, and reads the sign of the result with a comparator. A 6-bit current-steering DAC, set once per die by a successive-approximation search, cancels the offset. The macro is built on IHP SG13G2 with sg13_lv devices from a 1.2 V supply (1.08 to 1.32 V), over -20 to 85 C, and sleeps between bursts.

The multiplier is a pMOS common-gate pair, which gives the echo pins a wideband 100 ohm differential match, feeding a pMOS Gilbert quad switched by the replica, with nMOS active loads and common-mode feedback. The integrator is a gated Miller integrate-and-dump on a folded-cascode OTA, and takes the multiplier current only in a 2 ns window around each pulse.

```
             en                          win   dump        strobe
             |                            |     |            |
        +----v----+  ib_mult, ib_ota +----v-----v----+   +----v----+
        |corr_bias|----------------->|   corr_intg   |-->|corr_comp|--> cmp
        +---------+  vcmi, vcmo      |  R_in, window |   +---------+     |
             | ib_dac                |  gate, C_f,   |                   v
echo_p/n --->+---------------+ mult  |  dump, OTA    |--> out_p/n  +-----------+
             |   corr_mult   |------>|               |             |corr_trim_ |
rep_p/n  --->| CG pair, quad,|       +---------------+             |   sar     |
             | loads, CMFB   |<---- trim current                   +-----------+
             +---------------+          |                      code[5:0], half
                                   +----+-----+                          |
                                   | corr_dac |<-------------------------+
                                   +----------+
```

## Results

Every figure below comes from the schematic with estimated wire loads. They were read from one run of `.ci/run` (`signoff run signoff/correlator.toml`) on a clean clone, at typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). The last column names the bench of that run.

| figure | limit | typ | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| wrong decisions (wake, 6 search bursts, aligned, inverted) | 0 | 0 | 0 | 0 | system |
| aligned integrated output, trimmed at that corner (mV) | at least 100 | 187.8 | 116.7 | 157.9 | system |
| inverted-echo output (mV) | | -180.9 | -102.8 | -152.8 | system |
| output with the replica 1.5 ns late (mV) | | 3.27 | 6.76 | 2.68 | system |
| aligned over delayed | at least 8 | 57.4 | 17.3 | 59.0 | system |
| differential S11, 3.1 to 5 GHz (dB) | at most -8 | -12.87 | -12.44 | -13.03 | s11 |
| capacitance on each echo pin (fF) | | 260 | 271 | 254 | s11 |
| wake-up to ready (ns) | at most 300 | 174 | 290 | 122 | wake |
| active power (mW) | at most 10, stretch 5 | 3.42 | | 6.56 | power |
| power-down current (uA) | at most 2 at fast_hot | 0.09 | | 1.43 | power |
| integrating loop phase margin (deg) | at least 45 | 87.4 | 83.3 | 93.0 | ota_loops |
| OTA common-mode loop phase margin, worst of integrate and dump (deg) | at least 45 | 66.7 | 73.8 | 58.8 | ota_loops |
| multiplier common-mode loop phase margin (deg) | at least 45 | 69.3 | 66.1 | 73.1 | mult_cmfb |
| bias current error after ramps, toggles and the zero state (%) | at most 1 | 3e-7 | 5e-7 | 3e-8 | startup |
| output left after a 20 ns dump from full scale (mV) | at most 1 | 0.053 | 0.053 | 0.036 | dump |
| least Vds - Vdsat of the multiplier through an aligned pulse (mV) | at least 20 | 22.4 | 25.1 | 22.3 | headroom |

Mismatch runs are at typ with 16 fixed-seed samples.

| figure | limit | worst of 16 | range | bench |
|---|---|---|---|---|
| residual output offset after trim (mV) | at most 10 | 55.0 | 0.33 to 55.0, two samples over 10 | trim |
| untrimmed output offset (mV) | printed | 190 | 3.5 to 190 | trim |
| drift of the trimmed output, -20 and 85 C (mV) | printed | 25.2 | 4.3 to 25.2 | trim |
| DAC step at the trimmed code (mV) | | | 3.39 to 4.88 | trim |
| DAC worst step error over 64 codes (LSB) | at most 0.25 | 0.131 | 0.025 to 0.131 | dac_steps |

The residual offset is not met. Sample 10 has 190 mV of untrimmed offset, beyond the DAC's range of about 130 mV either way, and ends at code 0. Sample 16 ends at 11.3 mV. The reasons and what is planned are in doc/failures.md.

The system bench's log gives its analysis time: 705, 719 and 758 s at typ, slow_cold and fast_hot for the wake and nine bursts, about 80 s a burst against a budget of 40 s. The whole `.ci/run` took 40 to 41 minutes on 8 cores in two runs, most of it in the trim bench's 16 samples of ten bursts each, about 15 minutes of CPU a sample.

The S11 figure is the schematic's: the specification sets it on the extracted core, which is not drawn yet. Rows that are not met, and parts that are not built, are listed in signoff/pending with their reasons and best figures.

## Interface

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | high for active, low for power-down; gates win, dump and strobe inside the macro |
| echo_p, echo_n | analog input | echo, 100 ohm differential, DC level set by the macro (about vdd - 0.3 V), AC-couple the driver |
| rep_p, rep_n | analog input | replica, AC-coupled on chip |
| win | input | high for 2 ns centred on each replica pulse |
| dump | input | integrator reset, high for 20 ns before each burst; held inside while en is low |
| strobe | input | comparator clock, rising at least 5 ns after the last window |
| t5 to t0 | input | trim code, offset binary; a rising code raises out_p - out_n by one LSB a step |
| half | input | half-LSB cell; high moves out_p - out_n half an LSB down, against a rising code |
| cmp | output | comparator decision, high when out_p is above out_n |
| out_p, out_n | analog output | integrator outputs |

The search (rtl/corr_trim_sar.sv) takes one rising clk edge per burst, after the comparator has resolved. A clk edge with start high loads code 32 with half set. Each following edge keeps the trial bit while cmp is low, clears it while cmp is high, and tries the next bit. After bit 0 it clears half and raises done, so the code left is the nearest one. A reset returns the code to 32 with half and done low.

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
| circuits/corr_comp.spice | StrongARM comparator with SR latch |
| circuits/corr_top.spice | the macro, with the en gating of win, dump and strobe |
| rtl/corr_trim_sar.sv | the trim search |
| benches/ | ngspice decks, one a bench; harness.inc holds the macro with its drivers and ports |
| measure/ | stimulus generator, S11 with a Touchstone file, phase margin from loop gain |
| layout/corr_mult.py | KLayout script that draws the two multiplier cells from the kit's PCells |
| layout/corr_mult_extract.py | Magic extraction of the drawn cells with parallel fingers merged, for the benches |
| crossings/ | configuration and record generator for the runs at the crossings of the ranges |
| doc/crossings.md | generated record of those runs (`make crossings`) |
| doc/corr_mult_layout.png | the drawn multiplier core (`make layout-png`) |
| doc/design_review.rst | findings of the plan's review and the run that covers each |
| doc/failures.md | design failures met on the way, with cause and fix |

## Running

`signoff` is a tool that this project needs, installed on the machine and not part of the repository. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine with the PDK under `$PDK_ROOT`, ngspice, Icarus Verilog and `signoff`:

| command | what it does |
|---|---|
| `make` | builds the search and the stimulus, and runs the system bench at typ, printing its figures |
| `make test` | runs the pytest tests (measurement code, search bench, netlist checks, layout helpers), draws and extracts the multiplier, and then runs `signoff run` on signoff/correlator.toml and signoff/corr_mult.toml |
| `make layout`, `make extract` | draw the multiplier into build/gds and extract it into build/extracted/merged |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md, outside CI |

`.ci/run` installs what it uses and runs `make test`. One bench runs at one corner with `signoff sim signoff/correlator.toml BENCH --corner typ`.

The benches drive the macro as the radar does. Pulses are 4 GHz cosines under a Gaussian envelope of sigma 0.24 ns from 50 ohm a side, 170 mVpp differential at a matched echo port and 650 mVpp on the replica, repeated every 25 ns. A burst is a 20 ns dump, 64 windows and a strobe. Timing inputs come through sg13g2 standard cells on their own supply, and the search runs in Icarus inside the transient through d_cosim. The trim bench runs a verilated build of the same search, because Icarus cannot be restarted for the bench's temperature runs, and drives the static trim pins through 2 kohm and 5 fF instead of standard cells. Each block bench biases its block through corr_bias and loads it with its next stage, as corr_top connects them.

The system and trim benches use trapezoidal steps with reltol 1e-3, xtrtol 7 and a 5 ns step limit. Against gear steps at reltol 1e-4 and trtol 1, one quiet burst reads its offset 1% low and one aligned burst reads its output about 10% low (231.5 against 257.9 mV at typ), in exchange for about a sixth of the CPU. Each pulse is rebuilt by a behavioural source from a gate and a centre track, which gives the simulator six breakpoints a pulse. A grid-based source with four breakpoints a burst was tried and dropped (doc/failures.md).

## Noise

No noise figure is given yet. ngspice devices are silent in transient, so any noise figure of this clocked circuit will be an estimate from .noise and will say so.
