# Correlator macro datasheet

The correlator macro is the correlating front end of the receive side of a wearable UWB impulse-radar chip that watches a patient's breathing without contact. It multiplies the amplified echo by a local replica of the transmitted pulse, integrates the product over a burst of 64 pulses at 40 MHz, and reads the sign of the result with a comparator. The integrated output grows with the part of the echo that lines up with the replica, so stepping the replica's delay from burst to burst maps the echo's range profile. A 6-bit current-steering DAC cancels the offset of the chain. Its code is found once per die by a successive-approximation search and then held in fuses. The macro is built on IHP SG13G2 with sg13_lv devices from one 1.2 V supply, and sleeps between bursts.

## Block diagram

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

| block | function |
|---|---|
| corr_mult | pMOS common-gate pair, which terminates the echo in 100 ohm differential, feeding a pMOS Gilbert quad switched by the AC-coupled replica, with nMOS active loads and a common-mode loop to vcmi; two pMOS followers set the echo pins and the quad sources an overdrive below the devices above them at every corner |
| corr_intg | gated Miller integrate-and-dump: R_in of 9.6 kohm, a window gate that passes the multiplier current only while win is high, 0.75 pF cap_cmim feedback, dump switches, and a folded-cascode OTA with its own common-mode loop to vcmo |
| corr_comp | static pMOS preamplifier (gain about 12) ahead of a StrongARM latch with an SR latch |
| corr_dac | 6-bit binary current-steering DAC with a half-LSB cell, steering into the multiplier outputs |
| corr_bias | constant-gm core on an rsil resistor with start-up and power-down, a cascode on the core's degenerated device and on the multiplier's bias line, bias lines for each block, and the vcmi and vcmo ladder |
| corr_trim | the search and the fuse mux, synthesised from rtl/corr_trim.sv |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | high for active, low for power-down; gates win, dump and strobe inside the macro |
| echo_p, echo_n | analog input | echo, 100 ohm differential; the macro sets the DC level (about vdd - 0.25 V), so the driver must be AC-coupled |
| rep_p, rep_n | analog input | replica, 650 mVpp differential from 50 ohm a side, AC-coupled on chip |
| win | input | high for 2 ns centred on each replica pulse |
| dump | input | integrator reset, high for 20 ns before each burst; held asserted inside while en is low |
| strobe | input | comparator clock, rising at least 5 ns after the last window |
| t5 to t0, half | input | DAC drive from corr_trim; a rising code raises out_p - out_n by one LSB a step, and half high lowers it by half an LSB |
| cmp | output | comparator decision, high when out_p is above out_n, held until the next strobe |
| out_p, out_n | analog output | integrator outputs, for test and characterisation |

The logic block corr_trim runs on the digital supply.

| pin | direction | description |
|---|---|---|
| clk | input | one rising edge per burst, after the strobe falls |
| rst_n | input | asynchronous reset, active low; returns the code to 32 with half and done low |
| start | input | a clk edge with start high begins a search |
| cmp | input | the macro's comparator output |
| fuse[5:0] | input | trim code read from the fuses |
| use_fuse | input | high selects the fuse code for the DAC, with half low |
| code[5:0], half | output | DAC drive, to t5..t0 and half |
| done | output | high once the search has ended |
| code_out[5:0] | output | the search's code, for programming the fuses |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| echo amplitude at a matched port, differential | | 170 | | mVpp |
| replica amplitude, differential | | 650 | | mVpp |
| pulse rate | | 40 | | MHz |
| pulses per burst | | 64 | | |
| echo and replica pulses | 4 GHz carrier under a Gaussian envelope of sigma 0.24 ns (-10 dB band 3.0 to 5.0 GHz) | | | |

Every figure below was simulated at three corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, resistors, capacitors and HBTs wcs) and fast_hot (ff, 1.32 V, 85 C, bcs).

## Burst timing

```
          |wake |  dump  |<------------ 64 windows, 25 ns apart ----------->|5 ns|
en     ___/'''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''
dump   ''''''''''''''''''|__________________________________________________________________
win    ___________________________|'|_____|'|_____ ... _____|'|_____________________________
strobe ____________________________________________________________________|''''''|_________
clk    ______________________________________________________________________________|'|____
                                                                    decision ^
```

| interval | value |
|---|---|
| en high to the first burst (wake-up) | at least 300 ns (the specification's limit) |
| dump high before the first window | 20 ns |
| window width, centred on each replica pulse | 2 ns |
| window spacing | 25 ns |
| last window to strobe rising | at least 5 ns |
| strobe high | 10 ns |
| strobe rising to clk rising | after the strobe falls (14 ns in the benches) |
| burst length | about 1.65 us |

cmp holds its decision until the next strobe. The decision takes longer as the input falls. The comp bench reads 1.95 ns for 1.65 mV at slow_cold in the run that the electrical table names, and 2.05 ns for 1.62 mV at ss, 1.08 V, 85 C (doc/crossings.md), while the last search bits and a near-zero correlation can leave smaller inputs than these. clk therefore rises after the strobe falls and before the next strobe. With the replica delayed against the echo, the windows move with the replica.

## Trim procedure

The trim runs once per die at production test, with the replica on and the echo port quiet (terminated, no pulses).

1. Raise en and wait for the wake-up time.
2. Pulse rst_n low, then hold use_fuse low.
3. Give one clk edge with start high. The code goes to 32 with half set.
4. Run six bursts. After each strobe, give one clk edge with start low. Each edge keeps or clears one bit, from bit 5 down, by the comparator's decision.
5. After the sixth edge done is high, half is low and the code is the one that leaves the output nearest zero. Read code_out[5:0] and blow it into the fuses.
6. In the field, drive fuse[5:0] from the fuses and hold use_fuse high. The DAC then takes the fuse code with half low, whatever the search does.

A reset in the middle of a search returns the code to 32. An offset beyond the DAC's range ends at code 0 or 63 with half low, and the residual then exceeds the limit.

## Electrical characteristics

Figures come from the clean-clone run of `.ci/run` on commit 19d35d7 (`signoff run signoff/correlator.toml` and `signoff run signoff/corr_mult.toml`) unless the source column names another run. In every transistor figure the multiplier is its extracted layout (capacitance only, parallel fingers merged) and the other blocks are schematics with estimated wire loads. Min and max are over the three corners, or over the 16 fixed-seed mismatch samples where the conditions say so; typ is the typ corner, or the middle of the samples. The system bench runs trapezoidal steps that read the aligned output 2.1% low at typ and 4.3% low at slow_cold against tight settings, and the trim bench gear steps that read a quiet burst's offset within 0.4 and 4.0 mV of tight settings on two mismatch samples (`make settings-check`, README).

### Signal path

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| differential S11 at the echo pins, worst from 3.1 to 5 GHz | corners | -13.84 | -12.90 | -12.16 | dB | s11, extracted |
| capacitance on each echo pin | corners | 257.9 | 258.6 | 258.7 | fF | s11, extracted |
| aligned integrated output, trimmed at the corner | 170 mVpp echo, 64 pulses | 160.2 | 198.1 | 203.8 | mV | system |
| inverted-echo output | same | -205.4 | -199.1 | -161.3 | mV | system |
| output with the replica 1.5 ns late | same | 0.23 | 0.23 | 0.76 | mV | system |
| aligned over delayed | same | 267 | 872 | 872 | | system |
| conversion of one aligned pulse at the multiplier output | 170 mVpp echo | 29.0 | 32.0 | 35.0 | mV ns | headroom |
| supply drop at which that conversion falls 1% | corners | 28.2 | 34.5 | 42.3 | mV | headroom |
| same, over the mismatch run at slow_cold | 16 samples | 24.6 | | 31.8 | mV | headroom |
| output common-mode rise at which that conversion falls 1% | corners, replica 10% above 650 mVpp | 34.5 | 43.1 | 46.4 | mV | quad_headroom |
| capacitance mismatch of the differential net pairs of the drawn core | echo pins, quad gates and sources, outputs | | | 1.12 | % | pair_caps, extracted |
| integrator output step per multiplier output area of one pulse | corners | 0.085 | 0.098 | 0.100 | 1/ns | intg_gain |
| model aligned output against an untrimmed transistor burst | corners | 1.43 | 2.10 | 8.90 | % | model, extracted multiplier with the other blocks as schematics |

### Offset and trim

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| output offset before trim | replica on, echo quiet, 16 samples at typ | 8.4 | 16.1 (sample 1) | 108.0 | mV | trim |
| output offset after trim | same | 0.45 | | 3.17 | mV | trim |
| drift of the trimmed output at -20 and 85 C, code trimmed at 27 C | same | 1.3 | | 22.4 | mV | trim |
| trimmed output at -20 and 85 C with the 27 C code | same | 0.63 | | 24.8 | mV | trim |
| DAC step at the output, found by the search | same | 5.04 | | 7.01 | mV | trim |
| DAC LSB current | 16 samples, typ and slow_cold | 2.53 | | 5.04 | uA | dac_steps |
| DAC worst code step error | 16 samples, typ and slow_cold | 0.015 | | 0.115 | LSB | dac_steps |
| half-LSB cell step | 16 samples, typ and slow_cold | -0.511 | -0.50 | -0.500 | LSB | dac_steps |
| comparator threshold in place, sigma | 16 samples at fast_hot | | 0.72 | | mV | comp_inplace |
| comparator threshold in place, range | same | -1.09 | | 1.39 | mV | comp_inplace |
| comparator input offset in place, sigma | 16 samples at slow_cold | | 0.57 | | mV | offsets |
| OTA input offset in place, sigma | 16 samples at slow_cold | | 1.06 | | mV | offsets |
| OTA input offset in place, range | same | -2.26 | | 1.08 | mV | offsets |
| comparator decision time | input held on the integrator outputs, 1.6 mV at slow_cold, 2.4 mV at typ and 3.5 mV at fast_hot, either sign | 1.09 | 1.40 | 1.95 | ns | comp, `signoff sim` at the three corners on commit 098dae0, whose circuits are those of 19d35d7 |
| comparator kick on the integrator outputs | same small inputs | 0.92 | 0.96 | 1.52 | mV | same comp run |
| comparator kick on the integrator outputs | input of about 195 mV | 6.53 | 6.53 | 12.08 | mV | same comp run |
| trim search against an exhaustive sweep on the model | 13 cases at typ | | | 1 | LSB | sar, model with the transistor DAC |

### Timing, supply and loops

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| wake-up, en to bias and both common-mode loops within 1% | corners | 138.7 | 165.2 | 231.1 | ns | wake |
| active power while integrating | typ | | 4.02 | | mW | power |
| active power while integrating | fast_hot | | | 5.74 | mW | power |
| power-down current | fast_hot, 2.4 us after en falls, win, dump and strobe running, no pulses | | | 1.21 | uA | power |
| power-down current | typ, same | | 0.040 | | uA | power |
| multiplier bias current from corr_bias | corners | 19.8 | 24.8 | 32.1 | uA | s11 |
| vcmi | corners | 311.6 | 345.7 | 380.1 | mV | s11 |
| output left after a 20 ns dump from full scale | corners | 0.004 | 0.031 | 0.031 | mV | dump |
| integrating loop phase margin | corners | 103.3 | 105.5 | 108.0 | deg | ota_loops |
| OTA common-mode loop phase margin, worst of integrate, hold and dump | corners | 59.4 | 62.6 | 66.8 | deg | ota_loops |
| OTA DC gain | corners | 42.1 | 43.4 | 44.2 | dB | ota_loops |
| multiplier common-mode loop phase margin | corners | 78.8 | 79.0 | 79.1 | deg | mult_cmfb |
| bias current error after supply ramps, enable toggles and the zero state | corners | | | 4e-7 | % | startup |

### Logic

| parameter | conditions | value | unit | source |
|---|---|---|---|---|
| routing, antenna and DRC violations | routed, slow and fast corners, DRC without the global density rules, which judge die-level fill | 0 | | flow |
| worst setup slack, 25 ns clock, 5% derate | slow corner | 13.74 | ns | flow |
| worst hold slack, 5% derate | fast corner | 0.097 | ns | flow |
| outputs unknown after reset, from every reachable input state | Icarus | 0 | | sar |
| failed checks of the self-checking bench | 13 cases | 0 | | sar |

## Plots

doc/datasheet_plots.md lists the runs and the commit behind each plot below (the clean-clone run of commit 19d35d7, the table's run) (`make datasheet-plots`, measure/datasheet_plots.py). The correlation and compression curves come from the model (`make model-records`), and the layout plot from the drawn cells (`make layout-png`).

![Differential S11 at the echo pins at the three corners, extracted multiplier](datasheet_s11.png)

![Integrator output through the aligned, inverted and delayed bursts of the system bench](datasheet_bursts.png)

![Output offset before and after trim over the 16 mismatch samples](datasheet_trim.png)

![Wake-up after en rises: supply current, vcmi, vcmo and the common modes](datasheet_wake.png)

![Aligned output against replica delay, model with transistor points](model_correlation.png)

![Aligned output against echo amplitude, model](model_compression.png)

![The drawn multiplier core and its common-mode amplifier](corr_mult_layout.png)

## Noise

Every figure in this section is an estimate from small-signal .noise runs at fixed states (quad steered as at a pulse peak, window open), because ngspice has no periodic noise analysis and its devices are silent in transient. It leaves out the StrongARM latch's own noise behind the preamplifier, the dump switches' sampled noise (near 0.1 mV) and the quad's noise while it switches. The 50 ohm echo source's share does not come from .noise. measure/noise_bench.py computes it as the rms that the matched echo port's kT x 50 ohm noise adds over 64 pulses through a correlator weighted with the pulse shape, per mV of aligned output, and measure/noise_record.py scales it by the system bench's aligned output at the same corner. doc/noise.md holds the method and every figure (`make noise`, commit ab5095d).

| parameter | typ | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| white input-referred density at the integrator input | 24.6 | 23.4 | 25.2 | nV/sqrt(Hz) |
| noise added by one 2 ns window at the output | 78.5 | 62.7 | 96.6 | uV rms |
| the same, referred to the echo | 4.29 | 3.59 | 8.47 | mVpp |
| 64 windows at the output | 628 | 502 | 772 | uV rms |
| comparator preamplifier, input-referred | 168 | 177 | 181 | uV rms |
| total at the strobe | 666 | 549 | 811 | uV rms |
| total referred to the echo | 0.57 | 0.49 | 1.11 | mVpp |
| echo for a burst error rate of 1e-3, noise alone | 1.76 | 1.52 | 3.44 | mVpp |
| the same with a 10 mV residual offset against the echo | 10.3 | 10.5 | 17.1 | mVpp |

At the specified 170 mVpp echo the estimated error rate of a burst is below 1e-5000 at every corner, so noise sets no limit there. At small echoes the residual offset after trim, not the noise, limits the decision.

## Model

model/corr_model.sv is a real-number SystemVerilog model of the multiplier, window gate, integrator and DAC, with 20 parameters and the DAC's 128 currents. The model bench measures them at each corner from block simulations of the same netlists (signoff/correlator.toml, bench model), runs the model over the system bench's burst, and compares it with an untrimmed transistor burst. doc/model_records.md holds the model's correlation curve, compression, code sweep and offset spread at typ, and doc/model_accuracy.md the check of the bench's simulator settings.

## Limitations

- The multiplier's supply headroom is short at slow_cold: the conversion falls by 1% for a supply drop of 28.2 mV there and 24.6 to 31.8 mV over the mismatch samples, and for an output common-mode rise of 34.5 mV with the replica 10% high, against the project's own aim of 40 mV. The aligned output, S11 and the function still hold at every corner.
- With the code trimmed at 27 C the output moves by up to 22.4 mV at -20 or 85 C, and reads over 10 mV there in five of 16 samples (up to 24.8 mV).
- The trim figures carry a simulator error of up to about 4 mV against tight settings (README).
- The noise figures are estimates from .noise at fixed states, not from a periodic analysis.
- Only the multiplier (corr_mult_core and corr_mult_cmfb) is drawn. The other blocks are simulated from their schematics with estimated wire loads.
- The replica pulse shaper and the programmable delay generator are companion macros, not part of this one.
