# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.

## Multiplier

**Echo pins at 395 fF, S11 of -8.7 dB at 5 GHz.** A 300 um current source added about 0.57 fF/um of drain capacitance to the 0.87 fF/um of the common-gate device. The source was cut to 120 um and the common-gate device to 180 um, with the pins set lower so that the smaller source stays out of triode.

**Current-source currents off by 20% and spread over corners.** Short pMOS mirrors at different source-drain voltages gave 0.93 mA a side instead of 1.15 mA at typ, and the bias chain ran at 20.6, 24.9 and 29 uA across the corners. The mirror ratio was raised from 57.5 to 72, an 18 kohm rppd in the mirror drain matches its Vsd to the diode's, and the chain sinks use L = 2 um.

**Quad-gate bias sink in triode.** The quad gates sit near 0.08 V at slow_cold (0.14 V at typ), below the Vdsat of the sink that biases them, so the drop at the quad sources cannot grow there and the common-gate pair was squeezed. This follows from 1.08 V. The quad was widened to 260 um for a lower Vsg and Vdsat, and each quad pair sits in a well tied to its sources. The sink's own current limit is accepted and commented in the netlist.

**Common-mode amplifier tail starved at slow_cold.** Its Vsd was 0.19 V and the output common mode sat 17 mV above vcmi. A 60 um input pair at L = 0.5 um, a tail of the same size as the bias diode and a 1/115 load diode bring the common mode within 8 mV of vcmi at every corner.

**Common-mode loop not breakable from a bench.** The cell was split into its core and its common-mode amplifier, so that the loop bench can inject between the amplifier output and the load gates.

## Integrator and OTA

**Common-mode sense pair without headroom.** A pMOS pair with its gate at 0.5 V needed 0.54 V of gate-source voltage at slow_cold, which left its tail 0.04 V. The output common mode is now sensed through a 2/3 resistive divider with capacitors across it, into a pMOS error amplifier whose inputs sit near 0.33 V. The divider's 500 kohm resistors load the output, which holds the OTA's DC gain to 42 to 44 dB.

**Input pair starved its tail.** At 20u/0.5u and 60 uA the pair needed 0.60 V of gate-source voltage at slow_cold and left the tail 0.10 V. A 60u/0.5u pair in weak inversion at 30 uA a side, with its body tied to its source, leaves 0.25 V.

**Cascode bias miswired.** The nMOS cascode bias current went into the bottom of its rppd instead of the top, so the cascode gates sat at 0.375 V, the sinks went into triode and the outputs rose to 1.04 V. The current now feeds the top of the resistor.

**Mirrors too narrow.** At W/L of 4 the mirror Vdsat was about 0.3 V and the top sources sat in triode at a Vds of 0.16 V. W/L of 32 for the pMOS sources and 24 to 36 for the sinks fixed it.

**Split sinks let the common mode wander.** With fixed and controlled sinks in parallel, 12 uA of imbalance moved the output common mode by 100 mV. The whole sink is now under common-mode control, at a ratio of 4.5 to the error amplifier's half current, and the common mode holds at 0.51 to 0.53 V at every corner.

**Integrator gain set for a larger multiplier output.** R_in of 10 kohm with 1 pF gave about 166 mV of aligned output at typ, because one aligned pulse leaves 26 mV ns at the multiplier output and not the larger figure the first estimate assumed. R_in is now 8 kohm and C_f 0.75 pF, 6 ns in all.

## Comparator

**Offset from the latch.** A NOR SR latch hung directly on the StrongARM outputs loaded them unequally, depending on its state, so a 1 mV input resolved wrongly in one direction while 10 mV resolved correctly. Equal inverters on both outputs, followed by a NAND latch, fixed it.

## Benches

**Vectors of one analysis read from another.** ngspice keeps vectors and measure results in the plot of the analysis that made them, and numbers plots across analysis types. The loop bench saves the plot name after each injection run and reads its vectors through it.

## Bias and DAC

**Start-up sink slowed settling.** The first start-up sink was a long nMOS gated by vp. Its gate charge kicked the detector node to -0.4 V at wake and loaded vp with slow channel charge, so bias settling at slow_cold grew from 55 to 70 ns. The sink is now gated by the internal enable through two 0.15/40 um devices in series, and settles in 53 ns.

**Long core device leaked 94 nA at fast_hot in power-down.** Its drain sits at vp, which power-down pulls to vdd. A short, wide nMOS switch gated by enable in its drain cut that to 12 nA, and the output mirrors got the same switch, which leaves 4 nA a pin.

**Block mirrors leaked 20 uA in power-down at fast_hot.** With the bias sinks off, the pMOS diodes in the blocks let their gates float about 40 mV below vdd, and the wide current sources of the multiplier and the DAC leaked through. Each ib line is now pulled to vdd by a small pMOS in the bias block while en is low. A further 5 uA was the bench's echo coupling capacitors recharging through the multiplier after en fell, which takes about 1 us, so the off current is read 2.4 us after en falls.

**Comparator latch balanced at the operating point.** The NAND latch holds its state while clk is low, so the operating point found it balanced, drawing current and reading half a supply, until the first strobe. The benches give the latch output an initial guess of zero.

**Bits copied by m would widen the mid-scale step error.** The kit applies its width sigma once a device, so m copies carry it as an error that grows with the bit, about 0.07 LSB of extra mid-scale sigma. The bits are scaled by width instead.

**Half-LSB cell 6% off.** A half cell of half the width gave -0.53 LSB. Halving the length instead (w = 2 um, l = 6 um) gives -0.50 LSB.

**Start-up bench read 100% in every case.** In ngspice control expressions `&` is a logical and, not a concatenation, so the worst-case expression was wrong. The bench now takes the maximum by formula.

## Benches

**A burst took nine minutes of CPU.** The pulses were first written as dense PWL tables, 12.5 ps a point. ngspice stops at every table point and cuts its step after each one, so a burst took 60,000 time points. The pulses are now rebuilt by behavioural sources from a gate and a centre track, which leaves only the gate corners as breakpoints. The XSPICE bridges also cut trtol to 1 unless xtrtol is set. With xtrtol 7 and trapezoidal steps a burst takes about 80 s, and the aligned output reads about 5% low against trtol 1.

**Icarus cannot be restarted for a second transient.** The trim bench runs its temperature bursts as further transients in the same deck. There d_cosim with Icarus either hangs or reports no ports. The trim bench therefore uses a verilated build of the same search, which restarts cleanly, and holds the trimmed code through bench sources in those runs. The system bench keeps Icarus.

**Wake time outside the band at the end of the run.** The first wake bench ended just after the search started, and the DAC's first code change put the supply current outside its 1% band. The first burst now starts after the end of the wake run.

## Trim

**Residual offset over 10 mV in two of 16 samples (first attempt).** Sample 10 has 190 mV of untrimmed offset at the integrator output, beyond the DAC's range of about 130 mV either way, so the search ends at code 0 and leaves 55 mV. Over the 16 samples the untrimmed offset runs from 3.5 to 190 mV, about twice the plan's 25 mV sigma, because the multiplier's own offset scales with the integrator gain, which was raised to bring the aligned output near 0.2 V. Sample 16 ends at 11.3 mV with a 3.9 mV step. Not fixed yet: the multiplier offset needs larger quad and load devices, or the DAC a wider range at the same step.

**Comparator decision moved by its own kickback.** At typ with no mismatch the first search burst leaves +1.37 mV at the integrator output, and the comparator resolves it low. The output was saved through the strobe: it moves by about -2 mV within 1 ns of the strobe edge, while the comparator regenerates, and then returns. The comparator alone, with ideal inputs of the same impedance, has no such offset. The search therefore stops at code 32 where code 31 is nearer. A 500 ohm, 1 pF filter at the comparator inputs removed the kick in one trial run but moved the threshold the other way by a similar amount, so it was not kept. Not fixed yet.

**Operating point of the whole macro did not converge in a bench without the search.** A scratch bench that drove the trim pins from fixed sources, with no XSPICE part, stopped with "transient op failed, timestep too small". The committed benches all converge, and ota_loops converges only through ngspice's transient fallback, which signoff notes. Not fixed yet: the nodes that float at the operating point are still to be found.

## Corners and mismatch

**S11 at -9.1 dB at slow_cold with the macro's own bias.** The block benches fed the multiplier an ideal 20 uA, while corr_bias gave 12 uA at slow_cold and 31 uA at fast_hot. At a fixed bias current the common-gate input resistance is nearly the same at every corner (109 to 110 ohm differential at 20 uA), because the short pMOS is close to velocity saturation, so the match follows the current and not gm. The core's current rose 44% from -20 to 85 C (PTAT over an rppd resistor). The core resistor is now rsil, whose +3100 ppm/K cancels the PTAT rise (21.07, 21.02 and 21.40 uA at -20, 27 and 85 C, tt), and the multiplier's share of the core was raised by an eighth. The remaining spread comes from rsil's 14% corners, 10% from the supply and a few percent from the transistors.

**A pMOS constant-gm loop at the common-gate density did not hold the current.** A beta multiplier on 0.13 um pMOS at the pair's current density was tried for the multiplier bias. Near velocity saturation the loop has little gain, and its current ran from 17 to 45 uA over the corners. It was not kept.

**Conversion about a third of a hard-switched quad.** One aligned pulse was traced through the multiplier at typ. Of the echo current, 88% reaches the common-gate drains and 85% of that the quad channels. The quad's own steering, applied to that current, passes 61% where an ideal sign switch would pass 96%, because the quad runs in moderate inversion and needs about 130 mV to steer two thirds of its current. A half-width quad took the gate swing from 350 to 450 mVpp but raised the conversion by only 4%. Bleeding half the DC current from the quad sources lowered it, because the quad-gate bias no longer tracked the quad and the quad starved at slow_cold. The coupling capacitors went from 1 to 2.5 pF (430 mVpp at the gates), which raised the conversion by about 20%. The target of twice the first cut's conversion is not reached.

**Multiplier offset set by the loads.** The 100u/0.2u nMOS loads carry the whole common-gate current, and their threshold mismatch gave 3.5 mV of offset sigma at the multiplier output over 16 samples. Loads of 280u/0.56u bring it to 1.75 mV. Larger loads gave little more (1.62 mV at 16 times the area), since the quad then dominates.

**OTA offset set by its sinks.** Four times the input pair's area took the OTA's offset sigma only from 1.42 to 1.23 mV, because the folded-cascode sinks carry 45 uA each in strong inversion. Sinks of twice the area bring it to 0.93 mV. Sinks of four times the area reached 0.72 mV but put the OTA common-mode loop's phase margin at 35 degrees at fast_hot, so they were not kept.

**Wake-up of 530 ns at slow_cold after the resizing.** The quad-gate bias node was fed through 36 kohm and carried the two coupling capacitors through 10 kohm gate resistors, about 6.5 pF in all, and it slewed down from near vdd after power-down on a 20 uA sink. The chain now runs at four times the current with a quarter of the resistance, and the gate resistors are 2.6 kohm.

**Common-mode amplifier with a 14:1 load diode.** A faster load-gate pole was tried with a 200 uA amplifier and a load diode of 1/14 of a load. The amplifier then needed an unbalanced pair, and the output common mode sat 24 to 65 mV above vcmi. It was returned to the first cut's ratio.

**Power-down current of 1.8 uA at fast_hot after the resizing.** The wider quad-gate bias sink and the OTA's cascode bias sink kept nearly vdd across their long channels in power-down and leaked about 0.5 uA each. Both chains now hang from pMOS switches whose gates are the block's ib line, which corr_bias pulls to vdd in power-down.

## Layout

**Capacitor plates shorted through a via stack.** A via stack listed from Metal5 down to Metal4 made the kit's PCell draw a TopMetal1 pad, which joined each MIM's plates (cms to vss, and each replica net to its quad gate). The script now orders the layers before it calls the PCell.

**vdd shorted to nq.** The via of XCb's vdd plate landed on the XRb riser. It now sits on the plate's outer margin.

**Floating outer stripes in the sink row.** LVS split XMn0 and XMsb because the tap strip was shorter than the row. The strip is now wider than the row.

**Shorts after resizing (out_p to out_n, vdd to vss).** Load and quad risers met, and a tap's via touched the substrate line, when the size table was changed. Risers now take the largest clearance available, and the script stops when two devices or two risers of different nets would touch.

**Magic ran for more than ten minutes on the resized core.** The 280 um loads made their row four times wider, so it ran under the resistor columns, and rppd bodies landed on the loads. The columns are now folded into the room beside the quad.

**Resistor shapes off the 5 nm grid.** A 70 um resistor split into three segments gave 23.333 um each. Segments are rounded to 10 nm.

**Layout faults failed to build at random in CI.** The build of quad_gate_on_wrong_phase stopped with a FileNotFoundError for rfnmos_code_pre.py and then "the kit has no PCell pmos". The kit's PCell library writes each preprocessed module to the temporary folder under a fixed name and deletes it after loading, .ci/run points TMPDIR at /tmp, and signoff builds the two layout faults side by side, so one run deleted the other's files. Every KLayout run of the Makefile (layout, layout-png) and the extraction now gets its own folder under build/tmp, removed when the run ends.

**Differential nets of the first drawing 8.4% apart in capacitance.** Extracted, echo_p carried 50.83 fF against echo_n's 46.71 fF and gp 64.62 fF against gn's 62.73 fF (pair_caps bench on commit 0fec140). The common-gate pair stood ABBA without end dummies, each quad pair stood side by side in its well, echo_p ran through the middle on Metal5 while echo_n took a Metal4 riser, and gp ran through the middle of the gate channel while gn ran at its ends. The core was redrawn with every pair about a common centroid between dummies and the differential nets as mirror images about the cell's axis.

**pSD too close between pieces of the common-gate row.** Pieces of other nets were first drawn 0.6 um apart, and the PCells' pSD, 0.18 um beyond each diffusion, left 0.24 um where 0.31 um is needed (pSD.b). The gap is now 0.7 um.

**Metal2 notches at the ends of the quad's source bands.** The outer pieces of a well start on a drain stripe, so a source riser placed on the well's outer stripe put its via stack half beyond the source band (M2.b). Those risers now sit 0.6 um inside.

**Via3 of the wrong size where two risers of one net met.** A load riser and a quad drain riser of the same net lay 0.3 um apart, and their via stacks on the output line merged into cuts of no legal size (V3.a, V3.b). A riser that comes within the riser pitch of another of its net now takes that one's place.

**gp 1.3% above gn after the redraw.** The substrate rail ran down the left side only, beside the gp replica capacitor. A second rail down the right side brought the pair to 0.15%.

**Dummies on signal nets cost a fifth of the conversion at slow_cold.** In the first redraw each row's dummies took the net of their neighbour's outer stripe, so the quad's dummies sat on out_p and out_n (with their gates) and the common-gate dummies on qa and qb. The headroom bench at slow_cold read an aligned output of 26.1 mV ns and a margin of 7.9 mV, against 33.6 mV ns and 10.1 mV on the first drawing (`signoff sim signoff/correlator.toml headroom --corner slow_cold --samples 0`). The dummies now sit on the body net where the sources are on it (the quad's wells, vdd, vss) and on the gate line vgcg in the common-gate row, across a gap where their stripes differ from the neighbour's, and the bench reads 32.7 mV ns and 9.68 mV. The remaining 0.4 mV is not recovered. The bias resistors were folded into four segments at first, one more than before, and were put back to three, which moved the margin by 0.04 mV only.

**Trial resizes stopped the build.** With current sources of 40 fingers, quad devices of 48, XMsb of 10 and a pMOS added under the mirror diode (trial netlists, not the design), the current-source pieces no longer fitted between the common-gate pieces, and the quad's source risers found no place clear of the drain risers and of the common-gate risers coming down to the other source line. The two rows now share piece centres at one pitch when neither fits the other, the quad's drain risers are placed first and half a pitch either side of each piece's centre, and the source risers run on Metal5, where only the via stacks of other nets' risers can meet them, at the first clear place along the well. Those trials and one with only wider fingers (150u current sources, 300u quad devices) then passed DRC and LVS.

**Extracted echo capacitance 43 fF high.** The first merged netlist left out pre_layout=0 on the transistors, so the kit added its own estimate of the junctions on top of the extracted ones. The flag is now set, as signoff sets it.

**The extracted core had 473 transistors.** Magic writes one device a finger, and the macro benches would have run about three times slower. layout/corr_mult_extract.py extracts the same GDS with parallel fingers merged (18 transistors), keeps every capacitor (722.4 fF, as in Magic's own netlist) and gives the same S11.

## Benches and CI

**Pulses with four breakpoints a burst were stepped over.** To save CPU, each pulse was computed from its distance to the nearest point of a 25 ns grid and gated once a burst, so the simulator had no breakpoint at the pulses. The waveform was right and typ read as before, but with the search's XSPICE bridges in the deck the system bench read 57 mV of aligned output at slow_cold, against 187 mV from the same stimulus without the bridges, and 44 mV with a 2 ns step limit. The pulses are back to a gate and a centre track for every pulse, which the first cut had checked at every corner.

**Removing the trim pins' standard cells changed every mismatch die.** The kit draws mismatch in netlist order, so taking seven cells out of the harness moved the multiplier offset of sample 1 by 3 mV. The macro now comes first in benches/harness.inc, so a sample keeps its die whatever drives it. The trim samples of this work are therefore not the same dies as the first cut's.

**Looser simulator settings moved the offsets.** xtrtol from 3 to 12 moved the untrimmed offset of one burst by -10 to +25%, reltol 2e-3 by -12%, chgtol 1e-13 by -16%, and window edges from a behavioural source by +15 to +31%. None was kept.

## Trim and headroom, second attempt

**Residual offset over 10 mV in eight of 16 samples (second attempt).** After the corner work every sample's untrimmed offset lies inside the DAC's range (5 to 98 mV, 51 mV rms), but the residual runs from 2.4 to 13.4 mV. Three samples were traced burst by burst. Before each strobe the integrator output was held, and the comparator then decided against inputs of +4.8, +6.7 and -3.0 mV. Its threshold in place sits 5 to 14 mV from zero, while its static offset sigma is 1.0 to 1.4 mV. The strobe kicks the integrator outputs by 10 to 33 mV, and the output common mode by about 100 mV, within 3 ns, so the input that the latch resolves is not the one that was integrated. The first cut's comparator, put back in the same three samples, did no better. Not fixed. The next attempt must isolate the comparator from the integrator outputs (a preamplifier or input switches) and measure its threshold in place.

**Headroom at slow_cold, measured from nets.** With the supply drop at which the conversion falls by 1% as the figure, the stack keeps 57 mV at typ but only 10.1 mV at slow_cold, and 7.3 to 19.5 mV over 16 samples there. Part of it is ordinary supply sensitivity of the bias (the multiplier current falls about 10% over 120 mV), and at slow_cold the conversion falls 1.5% in the first 10 mV. A lower vcmi (0.30 V) was tried and gave no margin at slow_cold while it cost typ, so it was not kept. Not fixed.

## Trim, third attempt

**Residual offset set by the simulator, not by the comparator.** On the circuit of the second attempt, with the pulse sources that were kept, the trim bench read residuals of 3.2 to 12.4 mV at typ, nine of 16 samples over 10 mV (`signoff sim ... trim --corner typ --samples 16`). Sample 2 was traced burst by burst: at code 44 the comparator decided high against -10.5 mV held on the integrator outputs. The same sample run with gear steps at reltol 1e-4 decided low there, ended at code 46 and left 0.31 mV. A new bench (comp_inplace) reads the comparator's threshold in place, on the integrator outputs 5 ns after a window. With gear steps at reltol 1e-4 its sigma over 16 samples was 1.44 mV at typ and 0.75 mV at slow_cold. With the trim bench's trapezoidal steps at reltol 1e-3 and xtrtol 7 it was 7.1 mV at typ, and later runs contradicted earlier ones by up to 14 mV. The latch resolves a few millivolts of input from drain nodes that swing the whole supply, so a relative error of 1e-3 on those nodes decides it. A static preamplifier (pMOS pair, 30 kohm loads, gain near 8, 20 uA from the DAC's reference line) now sits ahead of the latch. With it the threshold reads the same under both settings to within 0.3 mV (sigma 1.22 mV at typ with the loose settings), and the latch's kick no longer reaches the integrator.

**Comparator threshold sigma of 1.62 mV at fast_hot with the first preamplifier.** With 30 kohm loads the preamplifier's gain fell at fast_hot, where the current is highest and the loads lowest, and the latch's share of the threshold rose (comp_inplace: 1.22 mV at typ, 1.17 at slow_cold, 1.62 at fast_hot). Loads of 45 kohm and a latch pair of 16u/0.5u bring it to 0.60, 0.61 and 0.77 mV. The preamplifier's outputs then sit at 0.3 to 0.45 V, inside the latch's input range at every corner.

**Comparator offset of 4.4 mV sigma in the offsets bench after the preamplifier went in.** The preamplifier's tail mirrors the DAC's reference line, and the offsets bench had no DAC, so nothing held that line and corr_bias pulled it to ground. The tail then ran far beyond its current and some samples did not resolve within the bench's read time. The bench now carries the DAC's reference diode as corr_top does, and reads 0.64 mV at slow_cold.

**The sar bench's parameter file named a parameter that the model had renamed.** The file is written from the model bench's block runs, and the model's OTA gain became dc_gain_v_per_v after the file was made, so the model stopped at time zero on the unknown name, as it must. The file was written again from the model bench on the final circuits.

**Headroom at slow_cold, split between bias and stack.** With corr_bias held at the corner's supply and only the multiplier, DAC, integrator and comparator lowered, the supply drop for a 1% conversion loss at slow_cold is 16.6 mV, against 10.1 mV with the bias lowered too (headroom bench with the bias on the fixed supply, `signoff sim` at slow_cold on commit 52ef1ff). The bias's supply sensitivity takes about a third of the margin and the multiplier's stack the rest, so a stiffer bias alone cannot reach the 20 mV row. Not fixed: the stack is drawn, and a change there means a new layout.


## Headroom, second and third attempts

**Supply margin set by the bias line's own supply sensitivity (attempt 2).** A review run of one aligned pulse at slow_cold found the current sources the first devices out of saturation and the multiplier's bias line falling 4.9% for a 40 mV drop, two thirds of it from the constant-gm core (the drain of m2 followed vdd through a switch whose gate was ena, and the DIBL of m2 moved the core's current) and the rest from the ib_mult mirror's drain voltage. The second attempt cascoded m2 and the ib_mult output from gates two diodes above vss, lengthened the core's pMOS mirror to 6 um, drained the multiplier's mirror diode through a replica of the common-gate device, so it sits at the current sources' Vsd, and lowered the echo pins by 6%. ib_mult then fell 0.6% for 40 mV and the supply margin at slow_cold read 40.1 mV, 33.3 to 42.4 mV in the first four mismatch samples (schematic, scratch runs of the headroom bench). Not kept, for two reasons. The new quad figure read 22.2, 10.5 and 3.2 mV at slow_cold, typ and fast_hot: at fast_hot the quad sat in triode before any pulse, because the resistor that set the echo pins dropped twice as much there as at slow_cold while vcmi rose with vdd. And the 6 um mirror and the cascode gates, which waited for the core to start, put the wake-up at slow_cold near 400 ns.

**Headroom levels that spread 2:1 over corners (attempt 3).** The echo pins were set by a resistor from vdd carrying a copy of the bias current, and the quad sources by a second resistor chain. Both drops followed the current, which spreads 1.6:1 over corners, and the resistor corner, so the current sources kept 212 mV at fast_hot and 54 mV at slow_cold while the quad kept -10 and 196 mV. The third attempt sets both levels with wide pMOS followers: one on the mirror gate puts the echo pins an overdrive of the current sources and some 40 mV below vdd, one on the common-gate gate puts the quad sources an overdrive of the common-gate pair and some 15 mV below the echo pins, and the followers' lengths (0.4 and 0.5 um) were chosen where those margins stay flat over the corners. Quiet margins are now 42 / 41 / 47 mV for the current sources, 24 / 14 / 7 mV for the common-gate pair and 240 / 254 / 244 mV for the quad at slow_cold / typ / fast_hot (schematic operating points), so no device of the stack leaves saturation at any corner before a pulse. The cascode gates of the bias take a resistor from ena besides their copy of the core current, so they rise with enable, and the core's pMOS mirror stayed at 1 um. ib_mult falls about 1.2% for 40 mV at slow_cold. With an ideal ib_mult the supply margin at slow_cold would read about 46 mV; the rest of the loss is the quad's output conductance as its Vsd falls with the supply. The supply figure therefore rose at slow_cold and fell at typ and fast_hot, where the old stack hung from ground and the quad took none of the drop. Results on the extracted core are in signoff/pending and the README.

**vcmi at 0.22 vdd cost a fifth of the integrator's gain.** Lowering vcmi from 0.29 vdd to 0.22 vdd gave the quad the loads' spare room (the loads keep about 185 mV) and brought the quad figure to 47 / 58 / 66 mV, but the integrator's pulse gain fell from 0.098 to 0.077 per ns at typ (intg_gain, 0.089 at 0.26 vdd and 0.083 at 0.24 vdd), and the system bench read 121 mV of aligned output at typ against 201 mV before. A probe of the ramp windows showed the same differential current through R_in at both levels, but the output step 10% smaller and the summing nodes' common mode 19 mV under vcmi between windows; the cause was not found in this work. vcmi went back to 0.29 vdd, and the quad's room was taken from the common-gate pair instead, which leaves the quad figure under 40 mV at slow_cold.

**Stiffer bias against a slower wake.** A cascode on the core's m4, from two pMOS diodes below vdd, took ib_mult to -0.42% for 40 mV and the supply margin at slow_cold to 37.4 mV (schematic), but its gate chain and the cascode gates fed only from the core put the wake-up at 313 to 358 ns at slow_cold, over the 300 ns limit. Not kept.

## OTA common-mode loop in hold

**Hold-state loop gain read at a false operating point.** With win and dump low the summing nodes hang on C_f alone, and a DC operating point lets leakage place them: 0.48 V at typ, 0.65 V at slow_cold and 0.84 V at fast_hot. At slow_cold that left the input pair's tail 20 mV, the loop's DC gain fell to 7 dB and the margin read 119 degrees. The loop bench now holds both summing nodes at vcmi through inductors that carry DC only, as the charge on C_f does through a hold. At that operating point the first cut's hold margin was 40.9, 54.8 and 33.7 degrees at typ, slow_cold and fast_hot.

**Error amplifier nearly switched over at slow_cold.** The 11 um single-finger diode mirrored into sinks of 5 um fingers at a ratio of 2.8 instead of 4.5, so at slow_cold the error amplifier ran 11.6 against 2.7 uA, the output common mode sat 76 mV above vcmo and the pMOS cascodes were in triode (100 mV across them against a Vdsat of 146 mV). The diodes now have the sinks' 4 um fingers.

**Diode pole at the sinks' gates near the hold crossover.** By estimate, about 1.5 pF of sink gate on a 10 uA diode put a pole near 15 MHz, under the hold crossover of 26 to 29 MHz. Doubling the diode's current at half the ratio raised the hold margin at typ from 40.9 to 56.7 degrees. The error amplifier now runs at 60 uA into a 1:1.5 mirror, and 1 kohm in each source halves its gm, which brings the hold crossover to 18 to 22 MHz. The margins are now 62.5, 66.3 and 59.6 degrees in the worst state at typ, slow_cold and fast_hot.

**Larger sense capacitors slowed the wake-up.** Capacitors of 12 um and 20 um across the sense divider, with more degeneration, raised the worst margin to about 68 degrees, but the output common mode then took 426 to 560 ns to settle at slow_cold, against the 300 ns row, with a tail of about 140 ns. The first cut's sense capacitors were kept. The wake-up is now 157.6, 201.8 and 142.4 ns at typ, slow_cold and fast_hot, set by the OTA common mode.

## Offsets bench in place

**Strobes on a ramp read an earlier input.** A first version strobed the comparator every 10 ns while the integrator output rose through the threshold. The preamplifier's load settles with a time constant of about 5 ns, so each decision followed the input of several ns before the edge, and the first strobe, 2 ns after a fast fall, decided against 3 mV. The comparator is now strobed once a run, 30 ns after the last window, on a held input.

**The search repeated one landing.** Landing the outputs with the shortest window at level 0 or 126 moved them 0.6 mV, more than the bracket, and a window's charge and the DAC's settling changed with its length, so the search stalled at one input. Every search run now shares the time at level 0 and differs only in the time at level 126, and the landing follows a line drawn through the last two runs.

**A reset put the first run's results out of reach.** ngspice keeps each vector in the plot of the analysis that made it, and a reset leaves the earlier plot unreachable from the next run. The bench copies what the search needs into the const plot.

## Trim over temperature

**Trimmed output of up to 23.4 mV at -20 and 85 C, not fixed.** Each die is trimmed once at 27 C, and with that code its output at -20 and 85 C must stay within 10 mV (held_offset). The trim bench's held bursts were repeated die by die in a scratch deck that places the macro first, as benches/harness.inc does, holds the code nearest to zero at 27 C on the trim pins, and uses the trim bench's stimulus and simulator settings. It gave every sample the trim bench's residual (0.17 to 2.52 mV) and sample 15 its drift of 24.4 mV, so the dies and codes are those of the trim bench. The held output read 1.2 to 23.4 mV over the 16 samples at typ, over 10 mV in nine of them, and worst in sample 15 (+20.8 mV at -20 C and -23.4 mV at 85 C after a residual of 1.1 mV).

The drift was split by source:

| source | run | move at the output from 27 C |
|---|---|---|
| DAC unit current | dac_steps at -20, 27 and 85 C, 16 samples of its own | within 3.4% |
| integration gain through R_in | one code step at each temperature (sample 14) | +7% at -20 C, -15% at 85 C |
| the multiplier's offset and the gain change on the code's share, both through R_in | multiplier outputs integrated over the windows in the held bursts | -17.9 to +17.9 mV |
| OTA offset | summing-node difference over the windows | -3.4 to +3.8 mV |
| charge reaching the summing nodes other than through R_in (window gate) | held output less the parts above | -27.2 to +19.2 mV |

At the multiplier outputs, the multiplier's own offset moves by -1.4 to +1.4 mV between 27 C and either end (DC operating points of the macro, 16 samples). In most samples its magnitude grows with temperature, which is the opposite of the expected fall with the loads' transconductance. The window gate's share is the largest part in samples 14 and 15. In sample 15 it stays the same with the replica off, and with the kit's mismatch turned off on the gate's seven switches and dummies (mm_ok=0) the output moves by 9.1 mV from 27 to 85 C instead of 24.4 mV. Note that mm_ok=0 also skips those devices' draws, so the OTA behind them in the netlist becomes another die, whose share moves by a few millivolts at most. No part follows the offset that the code cancels, and sample 1, for example, starts at 15 mV and moves by 17 mV. A temperature slope of the DAC unit moves every die by the same fraction of its cancelled offset, so it cannot remove such a drift. Over the held runs the best slope (a unit 3% lower at -20 C and 1% higher at 85 C) leaves 19.8 and 23.1 mV, a unit that follows the loads' transconductance (+12% at -20 C, -11% at 85 C) 30.9 mV, and one that rises like the core's rsil resistor (-15%, +17%) 30.1 mV. The DAC was left flat. The drift must be removed where it arises, in the multiplier's offset and in the window gate's charge.

**Held output on the circuits of fefab5a, still over 10 mV in three of ten samples.** The bias, the multiplier's bias, vcmi (now 0.22 vdd) and the OTA common-mode loop have changed since a7cf8b7, and with them the mismatch draws, so sample k is no longer the old die k. The held bursts were repeated in the same scratch deck, schematic with the extracted multiplier at typ, on the samples numbered as the four worst on a7cf8b7 and on six more. The code nearest to zero at 27 C was found with one to three bursts at 27 C.

| sample | code | 27 C (mV) | -20 C (mV) | 85 C (mV) | held (mV) |
|---|---|---|---|---|---|
| 15 | 30 | -1.49 | +1.95 | -3.58 | 3.58 |
| 1 | 33 | +1.19 | -0.97 | +7.92 | 7.92 |
| 10 | 19 | +1.43 | -1.06 | +4.00 | 4.00 |
| 7 | 14 | -0.60 | -5.27 | -1.26 | 5.27 |
| 5 | 61 | -0.79 | -2.61 | +8.68 | 8.68 |
| 16 | 4 | -1.65 | -12.48 | +4.05 | 12.48 |
| 6 | 19 | -1.48 | -14.75 | +10.13 | 14.75 |
| 3 | 24 | -1.03 | -3.09 | -3.31 | 3.31 |
| 14 | 18 | -0.99 | -7.55 | +3.70 | 7.55 |
| 13 | 56 | +0.72 | +11.52 | -7.55 | 11.52 |

The three failing samples move by 10.8 to 13.3 mV between 27 and -20 C, two of them down and one up. The whole 16-sample trim bench has not been run on fefab5a.

The window gate's share was taken in samples 15 and 16 with the kit's variation of the gate's seven devices cut to almost nothing in a copy of the model that still takes each device's draws. Every other device then keeps its own draw, which mm_ok=0 does not do. The gate's share is small in both:

| sample | drift at -20 C / 85 C | the same without variation in the gate | gate's share |
|---|---|---|---|
| 15 | +3.44 / -2.09 mV | +4.92 / -3.55 mV | -1.48 / +1.46 mV |
| 16 | -10.82 / +5.70 mV | -12.31 / +7.72 mV | +1.49 / -2.02 mV |

**Narrower window gate, attempt 1 of held_offset, not kept.** The kit draws a length error of 2 nm sigma for each device whatever its width, 1.5% of the 0.13 um length, so the channel charge a switch leaves unmatched grows with its width. The window and hold switches were narrowed from 36 um (6 fingers) to 20 um (4 fingers), the summing-node dummies from 18 to 10 um and the vcmi dummy from 36 to 20 um (commit 7dcc85b). In a DC operating point, one switch at 0.22 vdd reads 52.2 ohm at tt 1.2 V 27 C, 80.7 ohm at ss 1.08 V -20 C and 82.0 ohm at ss 1.08 V 85 C, against 28.5, 43.6 and 44.5 ohm before, so it stays under 1% of R_in. The same held bursts gave:

| sample | code | 27 C (mV) | -20 C (mV) | 85 C (mV) | held (mV) | held on fefab5a (mV) |
|---|---|---|---|---|---|---|
| 15 | 31 | -1.33 | +8.87 | -9.26 | 9.26 | 3.58 |
| 1 | 37 | +1.01 | +5.37 | +2.32 | 5.37 | 7.92 |
| 10 | 24 | -1.96 | -3.61 | +0.72 | 3.61 | 4.00 |
| 7 | 27 | +0.82 | +3.06 | -0.07 | 3.06 | 5.27 |
| 16 | 20 | +0.23 | -12.13 | +10.69 | 12.13 | 12.48 |
| 6 | 30 | +2.64 | +0.36 | +10.67 | 10.67 | 14.75 |

Over these six samples the worst held output fell from 14.75 to 12.13 mV, but samples 6 and 16 stay over 10 mV, and sample 15 rose from 3.58 to 9.26 mV. The narrower gate moved the untrimmed offset at 27 C by up to 77 mV (23 codes in sample 7), and the held output changed with it sample by sample in either direction. The DAC cancels that offset through R_in, whose gain changed by +7% at -20 C and -15% at 85 C on a7cf8b7, while the gate's charge reaches the summing nodes without it, so by estimate 77 mV cancelled at 27 C leaves about 11 mV at 85 C. The window bench's kicks fell at typ (summing-node common mode 75.6 to 53.5 mV, vcmi 13.6 to 7.8 mV, output common mode 69.6 to 44.5 mV, `signoff sim signoff/correlator.toml window --corner typ`). The 36 um gate was restored (commit 23a63fa). The drift of the failing samples comes from the rest of the chain (the multiplier's offset, the OTA and the gain through R_in, not split further on fefab5a), and must be removed there.

## Trim bench under trapezoidal steps

**Trapezoidal steps misread a quiet burst's offset by up to 12 mV on a mismatch die.** The trim bench ran trapezoidal steps at reltol 1e-3 and xtrtol 7, as the system bench does, on a comparison made before the corner work on one sample (60.2 against 65.6 mV). The settings check (`make settings-check`, benches/settings.sp, now with a quiet burst at code 32 and the trim bench's own settings, on the content of commit 4327d6d, extracted multiplier) reads the quiet burst under three settings. On the nominal die at typ and slow_cold every setting agrees with gear steps at reltol 1e-4 and trtol 1 within 0.14 mV. On mismatch samples 1 and 2 at typ the trapezoidal steps read 10.70 and -3.06 mV against 19.35 and -15.37 mV, errors of -8.6 and +12.3 mV, while gear steps at reltol 1e-3 read 18.99 and -11.35 mV, errors of -0.4 and +4.0 mV. The error grows slot by slot over the burst (a hand-edited copy of sample 1's deck put 0.13 mV a slot of it into the hold between windows, and neither a 1 ns step limit nor trapezoidal damping removed it), so it does not scale with the offset, and at about 5 mV a code it moves the search's code by one or two. The trim bench now runs gear steps at reltol 1e-3 (commit 4327d6d). On samples 1 and 2 it found codes 29 and 34 against 30 and 33, untrimmed outputs of 16.1 and 13.9 mV against 7.9 and 5.5 mV, residuals of 0.78 and 1.17 mV, and held outputs of 11.5 and 12.2 mV against 16.5 and 18.7 mV (`signoff sim signoff/correlator.toml trim --corner typ --samples 2`). Its cost is about a third more CPU than the trapezoidal steps'. On sample 2's first burst, in hand-edited copies of its deck, gear steps read -13.9 mV at reltol 1e-3, -12.6 mV at 5e-4, -17.8 mV at 1e-4 and -18.0 mV at 1e-5, so the tight reference has converged to about 0.2 mV, reltol 5e-4 is no closer than 1e-3, and the trim bench's offsets carry an error of a few millivolts at its settings, which the README states beside them.

**A landing's CI failed on the correlator's spec check, item not seen.** The CI of commit 4bb7715 ended SIGNOFF FAIL for signoff/correlator.toml with the spec check failed after 3317 s, while clean-clone runs here of the same benches ended SIGNOFF OPEN on the four pending rows. The part of CI's output that is kept does not name the failing item. A run that passes its time-out fails the check, and the time-outs stood closest to the runs on the model bench (555 to 576 s a corner in the clean-clone run of 19d35d7, against 15 minutes) and the trim bench (up to 880 s of analysis a sample in the clean-clone run of 194dcae, and about 975 s under the gear steps of 19d35d7, against 30 minutes). The model bench's time-out is now 40 minutes and the trim bench's 60, and the flow runs with a fixed thread count, so its route does not depend on the machine.

**The in-place comparator bench stopped on one sample.** The clean-clone run of 3bd3025 here ended SIGNOFF FAIL for signoff/correlator.toml on the spec check, because comp_threshold_sigma had no value at fast_hot sample 15. At DAC level 94 the time step collapsed 0.6 ns after dump fell, on the win gate's inner node (xtop.xwin_gate.net2), in four of the bench's eleven runs, and the same deck run again by hand stopped at the same point. The clean-clone run of 19d35d7 read every sample of that row, and the circuits and the bench have not changed since, so the cause of the difference was not found. The bench now sets vntol to 10 uV, as the other short benches do. Sample 15 then reads -1.09 mV, and the 16 samples at fast_hot give a sigma of 0.72 mV and a range of -1.09 to 1.39 mV, the figures of the run of 19d35d7 (`signoff sim signoff/correlator.toml comp_inplace --corner fast_hot --samples 16`). Whether this was also the item behind the failed landing above is not known.

**The hold switches overlap the window gate, which is the gain lost at a low vcmi. Found, not fixed.** The hold switches (XMHP, XMHN) are driven from winb and the window gate (XMGP, XMGN) from wint, one inverter later, so at each window's end both are on for about 180 ps at vcmi of 0.29 vdd and 230 ps at 0.22 vdd, with both gates over 0.35 V above vcmi. In that time the summing nodes are tied to vcmi, and the differential charge still on them goes there instead of onto C_f. Copies of the intg_gain deck at typ with current probes in every branch at the summing and rp nodes (schematic, vcmi moved by the ladder alone in a scratch copy) showed the same charge through the gate inside the window at both levels (12.63 and 12.57 fC on a ramp window), but 0.61 fC flowing back through XMGP at the closing edge at 0.29 vdd and 1.74 fC at 0.22 vdd, and on a pulse window 0.44 against 1.08 fC, which is the whole of the lost step. The OTA's input pair and tail stayed saturated at both levels (gm 590 to 598 uS), and the summing nodes' common-mode error between windows did not follow the gain.

A hold gate of its own, the NOR of win and wint, so that the hold switches close only once wint has fallen and open before it rises, removes the loss: the intg_gain bench read 0.0981 and 0.0765 per ns at vcmi 0.29 and 0.22 vdd before and 0.1156 and 0.1153 after at typ (schematic), and 0.1157, 0.0883 and 0.1390 at typ, slow_cold and fast_hot with the extracted multiplier, against 0.098, 0.085 and 0.100, so the overlap had also flattened the gain over corners. A first trim run of it put the four new devices at the top of corr_intg, which moved the mismatch draws of every device after them, so its samples were other dies and are not compared here. With the devices placed last in corr_intg, so that the multiplier, DAC and integrator keep their draws (the comparator's move), the trim bench at typ (`signoff sim signoff/correlator.toml trim --corner typ --samples 4` on a scratch copy) gave:

| sample | untrimmed (mV) | code | drift (mV) | held (mV) | the same on 19d35d7 |
|---|---|---|---|---|---|
| 1 | 67.2 | 22 | 7.50 | 8.51 | 16.1, 29, 10.68, 11.46 |
| 2 | 40.0 | 38 | 8.57 | 9.40 | 13.9, 34, 11.00, 12.18 |
| 3 | 19.2 | 29 | 1.34 | 3.60 | 9.6, 30, 2.91, 3.48 |
| 4 | 2.0 | 32 | 4.48 | 5.78 | 8.4, 33, 5.89, 7.32 |

The held output fell in three of the four samples and both samples over 10 mV came under it, but the untrimmed offset moved by up to 51 mV, in either direction, so the hold switches' own charge mismatch now reaches the integrator and widens the spread that the DAC's plus or minus 130 mV must cover. It is not kept in this work: it needs the 16 samples against the DAC's range, the corners and the integrator_gain row's limits set again from the wider spread, and by estimate a dummy on rp for the hold switches' charge. It is the lead for the next attempts at held_offset and, with vcmi lowered, at headroom_quad.

The same scratch copy then ran the trim bench over all 16 samples and the system bench at the three corners (`signoff sim signoff/correlator.toml trim --corner typ --samples 16` and `system --corner typ,slow_cold,fast_hot`, extracted multiplier). The held output read 1.5 to 14.0 mV, over 10 mV in four samples (6, 7, 9 and 11), against 0.63 to 24.8 mV and five samples in the run of 19d35d7. The residual read 0.83 to 4.25 mV, the untrimmed offset 0.7 to 112.7 mV with codes 22 to 46, and the drift 1.3 to 13.4 mV. The aligned output read 250.9, 170.6 and 265.2 mV at typ, slow_cold and fast_hot, against 198.1, 203.8 and 160.2 mV, with no wrong decision, and the output with the replica delayed rose, so the aligned-to-delayed ratio fell to 127 to 215 from 267 to 872. The fall at slow_cold, where the integrator gain rose slightly, was not traced.
