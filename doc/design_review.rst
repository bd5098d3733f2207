Design review
=============

The plan was reviewed before design work by reading and arithmetic only. Each finding below
was then given a bench or a run in this project. Figures are from the schematic with the
estimated wire loads, run through ``signoff sim signoff/correlator.toml BENCH --corner CORNER``
unless the row names another run. Findings that guard parts built later print their figures
now and close when those parts land.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - 70 ohm a side and 300 fF on each echo pin gave about -9 dB at 5 GHz at slow_cold, and
       70 fF more of wiring reached -8 dB.
     - blocks s11_echo
     - Common-gate pair at about 1.2 mA a side (57 to 60 ohm a side) and a current source cut to
       120 um. S11 is -12.9, -12.4 and -13.0 dB at typ, slow_cold and fast_hot. The pin
       capacitance was 260, 271 and 254 fF with 20 fF of estimated wiring. Closed on the drawn
       core: extracted, biased by corr_bias, S11 is -14.36, -11.65 and -14.75 dB and each
       echo pin carries 240 to 241 fF.
     - ``s11`` bench, which prints ``echo_cap_ff`` beside the figure.
   * - R2
     - At 1.08 V the multiplier stack summed exactly to vdd, and the rectified echo lifted the
       output common mode on the loads' output resistance.
     - no margin
     - Echo pins set lower, a 260 um quad with its wells on its sources, a 1.9 pF cap_cmim on
       the common-mode sense node. Least Vds - Vdsat through an aligned pulse is 22.4, 25.1
       and 22.3 mV at typ, slow_cold and fast_hot in the first cut. The figure is now the
       supply drop at which the conversion falls by 1%, which holds on the extracted core. It
       reads 57 mV at typ and 10.1 mV at slow_cold, and 7.3 to 19.5 mV over 16 samples at
       slow_cold. Open, and listed in signoff/pending.
     - ``headroom`` bench, row ``headroom_margin`` (at least 20 mV) of signoff/correlator.toml.
   * - R3
     - A pMOS OTA pair at vcmi 0.40 V left its tail 0.15 V at slow_cold, and the rectified
       common mode raises the summing nodes during aligned bursts.
     - no margin
     - vcmi 0.35 V, input pair 60u/0.5u in weak inversion with its body on its source. The tail
       keeps 0.25 V at slow_cold with the inputs at vcmi, and vcmi follows vdd (0.311 V at
       slow_cold). The window bench, with the replica on, reads the summing-node common mode
       83 mV from vcmi at the window edges at typ. The aligned burst at slow_cold with the
       tail saved was not run. Open.
     - ``ota_loops`` operating point and ``window``.
   * - R4
     - A sign-only search truncates, so an offset just above a code edge left almost one LSB.
     - blocks residual_offset
     - The half-LSB cell is on during the search and off after it. A rising code raises
       out_p - out_n, and the half cell moves it half an LSB the other way, so the search ends
       at the nearest code.
     - tests/sar/tb_corr_trim_sar.sv through ``make test``: every offset from -31 to +31 LSB
       ends within half an LSB, at the nearest code, with the case 0.95 LSB above a code edge
       printed. ``dac_steps`` prints ``half_step_lsb`` (-0.50 to -0.51).
   * - R5
     - Units of about 0.5 um^2 gave a mid-scale step error of about 1.1 LSB.
     - blocks residual_offset
     - Bit k is one device of 2^k unit width at L = 3 um, the half cell is the unit at twice
       the length. Worst step error over 16 samples is 0.118 at typ and 0.126 LSB at
       slow_cold with the unit raised to 2 uA. Closed.
     - ``dac_steps`` bench with 16 samples, row ``dac_midscale_step`` (at most 0.25 LSB).
   * - R6
     - The untrimmed budget left out the OTA input offset, which the integrator multiplies.
     - erodes margin
     - OTA input offset sigma is 0.93 mV over 16 samples with a 120u/1u pair and sinks of twice
       the area, and the comparator's is 1.39 mV. The untrimmed output offset is 55 mV rms,
       every sample within the DAC's range, against the plan's 25 mV. Open, with C2 and C3.
     - ``offsets`` bench with ``--samples 16``; the trim bench prints ``untrimmed_mv``.
   * - R7
     - Nothing gated win with en, and long nMOS devices with their drains at vdd leaked.
     - blocks powerdown_current
     - en gates win, dump and strobe in corr_top, the bias block pulls every ib line to vdd in
       power-down and breaks the drains of its long devices. The off current is 1.43 uA at
       fast_hot, read 2.4 us after en falls with the clocks running.
     - ``power`` bench, row ``powerdown_current``.
   * - R8
     - Two 20 ns poles in series and a slow bias start gave 275 to 315 ns of wake-up at
       slow_cold.
     - no margin
     - The bias and its references settle in 53 ns at slow_cold, and dump is held while en is
       low. The OTA common-mode loop crosses at 13 to 24 MHz, below the plan's 50 MHz.
     - ``wake`` bench, which prints each stage's 1% time and ``ready_ns``.
   * - R9
     - A pMOS output short at vcmo 0.50 V is off at slow_cold, so a 20 ns dump left 16% of an
       inverted burst.
     - blocks aligned_to_delayed
     - Transmission-gate output short of 1.14 kohm at slow_cold. Residue after a 20 ns dump
       from full scale is 0.05 mV at every corner.
     - ``dump`` bench, row ``dump_residue`` (at most 1 mV), which prints every switch's
       on-resistance.
   * - R10
     - A DAC current from the constant-gm core drifts 19 to 30% over temperature while the
       offset it cancels does not.
     - erodes margin
     - The bias core's resistor is rsil, whose temperature coefficient cancels the core's
       PTAT rise, so the DAC unit is flat over temperature (21.07, 21.02 and 21.40 uA of
       core output at -20, 27 and 85 C, tt). The drift did not fall: 2.4 to 29.7 mV over the 16
       trim samples, against 4.3 to 25 mV before, because the offset it cancels follows the
       multiplier's gm at a now flat current. Open.
     - ``trim`` bench prints ``drift_mv`` and the DAC step at 27, -20 and 85 C.
   * - R11
     - A burst costs 45 s of CPU only below about 285 devices, and the whole run was about
       190 CPU minutes.
     - erodes the CI aim
     - Pulses are rebuilt by behavioural sources from a gate and a centre track, so the
       simulator is not stopped at every point of a dense table. The long benches use
       trapezoidal steps and keep the default trtol for the XSPICE bridges.
     - The ``system`` log gives the CPU time of the whole run and of one burst.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - No configuration simulates the extracted core, so S11 can pass on a schematic while the
       drawn pins carry more capacitance.
     - blocks s11_echo
     - The core and its common-mode amplifier are drawn (layout/corr_mult.py) and extracted
       with capacitance only. signoff/corr_mult.toml passes DRC and LVS and holds S11 on the
       extracted cells, biased by corr_bias and loaded as in corr_top: -14.36, -11.65 and
       -14.75 dB at typ, slow_cold and fast_hot, with 240 to 241 fF on each echo pin.
       signoff/correlator.toml simulates the same extraction in every bench.
     - ``signoff run signoff/corr_mult.toml`` (row ``s11_echo``, two layout faults).
   * - S2
     - The half-LSB cell had no stated polarity, and one that adds to the code makes the
       search end up to 1.45 LSB off.
     - blocks residual_offset
     - The polarity is stated in the interface and built so: half moves the output half an LSB
       against a rising code. The search bench requires the nearest code.
     - tests/sar/tb_corr_trim_sar.sv and ``dac_steps`` (``half_step_lsb``).

Cases of the corner and mismatch runs
-------------------------------------

Each case was found in a run of the first cut. Figures are from the schematic unless the row
says extracted. Short benches ran through ``signoff sim`` at the named corner. Figures named
"burst run" come from one aligned burst at code 32, run as a scratch deck outside the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - S11 held only with an ideal 20 uA bias. With corr_bias's 12 uA it read -9.1 dB at
       slow_cold.
     - blocks s11_echo
     - The common-gate input resistance at a fixed current is the same at every corner, so the
       current must hold. The bias core's resistor is rsil, which cancels its PTAT rise. The
       multiplier's bias runs 16.5, 23.9 and 33.0 uA at slow_cold, typ and fast_hot, a spread
       of 2.0 against 2.6. The 10% target for the input conductance is not met. Every block
       bench is now biased through corr_bias and loaded as in corr_top.
     - ``s11`` in both configurations, extracted: -14.36, -11.65 and -14.75 dB.
   * - C2
     - Untrimmed offset 85 mV rms at the output, conversion a third of a hard-switched quad.
     - blocks residual_offset
     - Coupling capacitors 1 to 2.5 pF (+20% conversion), loads of eight times the area (the
       multiplier's own offset sigma from 3.5 to 1.75 mV), OTA pair and sinks enlarged (1.42
       to 0.93 mV), integrator gain lowered from 21.3 to 17.8. The untrimmed offset is 51 mV
       rms over the 16 trim samples, all within the DAC's range of about 145 mV. Twice the conversion
       and 30 mV rms are not reached. The trace of the loss is in doc/failures.md.
     - ``headroom`` (``aligned_mvns``), ``offsets`` with 16 samples, 16 quiet bursts at
       code 32.
   * - C3
     - Comparator offset 2.3 mV sigma, and its strobe kicks the integrator output.
     - blocks residual_offset
     - A static preamplifier (pMOS pair 48u/1u, 45 kohm loads, gain near 12) now sits ahead of
       the StrongARM latch and keeps its kick off the integrator: 1.0 to 1.2 mV for a 2 mV
       input and 7 to 11 mV for a 190 mV one, against 20 and 88 mV before. The threshold read
       in place, 5 ns after a window, has a sigma of 0.60, 0.61 and 0.77 mV at typ, slow_cold
       and fast_hot over 16 samples. The second attempt's residuals of up to 13 mV came from
       the trim bench's loose simulator settings deciding the bare latch (doc/failures.md).
       Attempt 3 of residual_offset: 0.17 to 2.52 mV over 16 samples (clean-clone run of
       f8b1cab).
     - ``comp_inplace`` (row ``comp_threshold_sigma``), ``offsets``, ``comp``
       (``kickback_small_mv``), ``trim``.
   * - C4
     - The trimmed output drifted 4.3 to 25 mV over temperature.
     - erodes margin
     - As R10: the DAC unit no longer follows the PTAT core current, but the offset it cancels
       still moves with temperature, so the drift is 1.5 to 24.4 mV over the 16 samples of the
       clean-clone run of f8b1cab. Not met.
     - ``trim`` (``drift_mv``).
   * - C5
     - Wake-up 290 ns at slow_cold, against 300.
     - no margin
     - The quad-gate bias chain runs at four times the current through a quarter of the
       resistance, with 2.6 kohm gate resistors. vcmi comes from a 5 kohm ladder. The macro is
       ready in 176.8 ns at slow_cold (clean-clone run of f8b1cab).
     - ``wake``.
   * - C6
     - Aligned output 116.7 mV at slow_cold, headroom 22 mV, with no mismatch run.
     - no margin
     - The system bench's aligned output is 200.8, 192.7 and 132.5 mV at typ, slow_cold and
       fast_hot, on the extracted multiplier (clean-clone run of f8b1cab). The headroom figure is now the supply drop at which the conversion falls by
       1%, computed from nets so that it holds on the extracted core. It reads 57 mV at typ
       but 10.1 mV at slow_cold, and 7.3 to 19.2 mV over 16 samples there. Not met, and listed.
     - ``headroom``, rows ``headroom_margin`` and ``headroom_mismatch``.
   * - C7
     - OTA DC gain 42 to 44 dB, 13% compression over a burst.
     - erodes model agreement
     - Not raised. The burst run shows the step of one window falling from 3.64 to 3.00 mV
       over 60 windows at typ (18%). The aligned output keeps its margin, and the model must
       carry the finite gain as a parameter.
     - ``ota_loops`` (``ota_gain_db``), the burst run.
   * - C8
     - Every window edge kicks the summing nodes by about 120 mV and vcmi by 40 mV.
     - erodes margin
     - Half-size dummy switches on the opposite phase, and a stiffer vcmi (5 kohm ladder,
       4 pF). The window bench reads 83 mV on the summing nodes, 12 mV on vcmi and 72 mV on
       the output common mode at typ, against targets of 30 and 5 mV. Not met.
     - ``window``.
   * - C9
     - The operating point converged only through the transient fallback.
     - erodes margin
     - No bench log of this work shows the transient fallback. Several still need gmin
       stepping, which completes.
     - Every bench's run.log.
   * - C10
     - CI cost about 190 bursts of CPU and would not fit two cores.
     - blocks landing
     - The clean-clone run of f8b1cab cost 157.3 CPU minutes, about 121 bursts of 78.1 s,
       with the model, sar and flow benches and five planted faults in, and took 28 minutes on
       8 cores.
     - ``time bash .ci/run``.

Findings of the review of the corner, layout and model work
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T1
     - The locked limits gained the drawn multiplier's file, and the lock check fails until the
       project holds an equal copy.
     - blocks every row
     - The lock was copied as the first commit of this work.
     - The lock check of every ``signoff run``.
   * - T2
     - The headroom bench read named devices, which vanish in the flat extracted netlist.
     - blocks headroom rows
     - The figure is now the supply drop at which the conversion falls by 1%, from nets only,
       and the bench runs on the extracted multiplier.
     - ``headroom`` with the layout keys set.
   * - T3
     - A CPU cap in minutes holds on one machine and not another.
     - blocks landing
     - CPU is counted in bursts of the system bench at typ on the measuring machine (78 s
       here). The README gives the whole run's cost.
     - ``time bash .ci/run`` against one burst.
   * - T4
     - The long benches' fast settings read the aligned output about 5% low, half the model
       agreement limit.
     - erodes model_agreement
     - The model bench's block runs and its transistor burst use gear steps at reltol 1e-4 and
       trtol 2. A rerun at trtol 1 at slow_cold moved the transistor burst by 0.19%.
     - ``model``, doc/model_accuracy.md (``make model-accuracy``).
   * - T5
     - A search bench on an ideal DAC cannot see a real DAC's step error, and a compression
       fitted from one echo amplitude makes the model linear where the common-gate pair cuts off.
     - hides a trim_search miss
     - The sar bench sweeps corr_dac over its 128 states at typ itself and gives the table to
       both the search and the exhaustive sweep. The model's block runs use echoes of 85, 170
       and 340 mVpp.
     - ``sar``, ``model``, doc/model_records.md.

Cases of the margin review
--------------------------

Cases 1 to 10 come from a review run of the finished correlator, case 11 from the margin work
itself, case 12 from a comparison of the datasheet with the comp bench, and W1, W4 and W5 from the review of the margin and companion work. Figures are from the extracted multiplier with the other
blocks as schematics, in the sign-off run that the README names, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - signoff builds the two layout faults side by side, and the kit's PCell library wrote and
       deleted its preprocessed modules under fixed names in the one temporary folder, so one
       build removed the other's files and the corr_mult run failed at random.
     - blocks landing
     - Every KLayout run of the Makefile and the extraction gets a temporary folder of its own
       under build/tmp. Four layout builds in four copies ran at once, twice, and all passed.
     - ``signoff run signoff/corr_mult.toml`` (both faults built).
   * - 2
     - The supply drop for a 1% conversion loss was 10.1 mV at slow_cold, 7.3 to 19.2 mV over
       16 samples: the current sources left saturation first, the bias line fell 4.9% for 40 mV,
       and the quad held margin it did not need at slow_cold while it sat in triode at fast_hot.
     - no margin
     - Attempts 2 and 3 (doc/failures.md): the bias core's m2 and the ib_mult output are
       cascoded (ib_mult now falls about 1.2% for 40 mV), the mirror diode drains through a
       replica of the common-gate device, and the echo pins and quad sources are set by
       followers that track each corner's overdrives. Both headroom rows stay pending at attempt
       3 with the figures in signoff/pending. The quad's own figure is a new row.
     - ``headroom`` (rows ``headroom_margin``, ``headroom_mismatch``), ``quad_headroom``
       (row ``headroom_quad``).
   * - 3
     - The OTA common-mode loop was measured in integrate and dump only, 46.8 degrees at
       fast_hot, and never in hold, in which the comparator strobes.
     - no margin
     - The hold state is measured with the summing nodes held at vcmi for DC only. The error
       amplifier's mirror was matched to the sinks' fingers and runs at 60 uA with source
       degeneration. Worst state at least 55 degrees at every corner and crossing.
     - ``ota_loops`` (row ``ota_cmfb_pm``), ``make crossings``.
   * - 4
     - A die trimmed at 27 C moved by up to 24.4 mV at -20 or 85 C.
     - blocks the residual at the range ends
     - Split by source first (doc/failures.md): the DAC unit is flat within 3.4%, and the
       drift comes from the window gate's charge and the multiplier's offset, which no DAC
       slope follows. The trimmed output at -20 and 85 C has its own row.
     - ``trim`` (row ``held_offset``).
   * - 5
     - The common-gate pair had no end dummies, the quad pairs stood side by side, and gp and
       echo_p were routed apart from their twins: 3% and 8.4% apart in capacitance.
     - erodes matching
     - Redrawn with every pair about a common centroid between dummies and the differential
       nets as mirror images. The script reads every size from the netlists.
     - ``signoff run signoff/corr_mult.toml`` (row ``pair_capacitance``).
   * - 6
     - The offsets bench closed the OTA loop with ideal sources and loaded the DAC with one.
     - breaks the rule on ideal elements
     - Both offsets are read in place on the chain of corr_top: the OTA's as the summing-node
       difference in hold, the comparator's by landing the integrator outputs with windows.
     - ``offsets`` (rows ``ota_offset_sigma``, ``comp_offset_sigma``).
   * - 7
     - The sar bench ran the model on parameters committed from an older circuit.
     - model out of date
     - The sar bench runs the model bench's block runs at typ in its own run. The old file is
       kept as a test input only.
     - ``sar``.
   * - 8
     - The circuit fault that must move a model figure was caught on a phase margin 1.8
       degrees from its limit, while the model's own figure passed.
     - weak fault
     - The model bench's integrator block alone is a short bench, intg_gain, whose row holds
       the pulse gain between limits set from its spread over the corners and crossings. The
       half-size integrating capacitor is aimed at that row.
     - ``intg_gain`` (row ``integrator_gain``, fault ``integrating_cap_half_size``).
   * - 9
     - Records held old figures as constants, named a machine's folder, or no commit; the
       datasheet's noise and model rows named the wrong source, and the flow's DRC figure hid
       the density rules being off.
     - records wrong
     - The noise record takes the aligned outputs from a sign-off run, every generated record
       names its commit, the plot list names its run, and the datasheet says what was run.
     - ``make noise``, ``make datasheet-plots``, ``make model-records``,
       ``make model-accuracy``.
   * - 10
     - Two model tests skipped without their tools, one test reran the reset bench that
       signoff judges, and one asserted the locked limits.
     - tests hide or repeat checks
     - The skips are gone, so a missing tool fails, and the two tests are removed.
     - ``make pytest``.
   * - 11
     - Found in this work: the trim bench's trapezoidal steps read a quiet burst's offset 8.6
       and 12.3 mV from tight steps on two mismatch samples, as much as the residual limit.
     - figures wrong
     - The trim bench runs gear steps at reltol 1e-3, within 0.4 and 4.0 mV of tight steps on
       the same samples (doc/failures.md).
     - ``make settings-check`` (quiet burst, samples 1 and 2 at typ), ``trim``.
   * - 12
     - Old decision-time figures, and clk allowed 2 ns after the strobe, before small inputs
       decide at slow corners.
     - figures wrong
     - Rows from the comp bench now, and clk rises after the strobe falls.
     - ``comp``, three corners.
   * - W1
     - A shaper's drive within 20% and a common-mode dip at the replica pins could put the quad
       in triode at the echo peak, which the supply figure cannot see.
     - erodes margin
     - The quad's margin is its own figure, the rise of the output common mode with the replica
       10% above the benches' drive at which the conversion falls 1%.
     - ``quad_headroom`` (row ``headroom_quad``).
   * - W4
     - The residual and the drift add beyond 10 mV, and the loads' transconductance explains
       only part of the measured drift.
     - blocks a target
     - Residual and drift share one 10 mV budget per sample in the held_offset row, and the
       drift was split by source, with the DAC unit measured flat.
     - ``trim`` (row ``held_offset``), ``dac_steps`` at -20, 27 and 85 C.
   * - W5
     - The companions add 18 to 40 bursts to a run of 121 to 140.
     - erodes the CI budget
     - The correlator's run is costed in bursts in the README, with the benches that cost
       most.
     - ``time bash .ci/run`` against one burst.
