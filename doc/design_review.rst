Design review
=============

This note restates in our own words the findings R1 to R13 from the findings table of the design review of the plan, the five cases of a second review of the plan, the findings R14 to R18 of the review of the OTA step, and the findings R19 to R23 of the review of the integrator step. In Table 1 the id and severity are those of the review, the failing case gives the numbers that matter, the fix is the one the architecture plan now carries (sections Operation, The OTA, Verification, Faults and CI), and "covered by" names the test or run that holds the fix with its state in this release. A test that is not built yet is still named, and it stays in signoff/pending under the key given until its part is built.

So far we have built the bias block with its startup and operating-point benches, the layout primitives with the common-centroid pair and the cap_cmim array, the OTA with its openloop, loopgain, psrr, quiescent, noise and settling benches and the noise-gain transient (doc/ota.md), the own guard-ring check (doc/rules.md), the cut_spacing, startup_holds_core_off, startup_disabled, guard_ring_removed, tail_mirror_halved and the two Miller faults, the modulator model (doc/model.md) and the decimator and FFT path (orchardcells/dsp). Any other test named below is pending unless its row says built.

Findings of the design review
-----------------------------

.. list-table:: Table 1. Findings R1 to R13
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - critical
     - With a1 = 0.5 the ideal loop's first-integrator state peaks at 1.37 Vref,diff at -6 dBFS and 1.59 Vref,diff at -3 dBFS, so each output would swing from 0.63 V to 2.67 V. At 3.0 V the PMOS driver keeps only 0.33 V, and clipping at 1.0 Vref,diff drops SNDR from 84 dB to 41 dB.
     - a1 = 1/3 with Ci = 3 pF (12 units), and the second integrator rescaled so the bitstream is unchanged. The state then peaks at 0.91 Vref,diff, or 0.97 V to 2.33 V per side. The settling bench adds a step that starts at the swing edge.
     - Model test of the state peak at -6 and -3 dBFS, built (tests/test_dsp_loops.py and tests/test_model_point.py). On 2^18 clocks the ideal loop peaks at 1.355 and 1.582 Vref,diff for a1 = 0.5 and at 0.903 for a1 = 1/3. The model then chose a1 = 1/4 (Ci = 4 pF, 16 units) for the least OTA current, with a -3 dBFS swing of 0.59 V per side (doc/model.md, section Candidates). Settling bench, built, with a step to the swing edge (+0.85 V to +1.6 V) and one from it, 124.7 and 121.1 ns at slow after extraction. SNDR at the slow corner, not built yet, pending as ``unbuilt:bench:sndr``.
   * - R2
     - critical
     - CI could not end within 60 minutes. A 46-device hv proxy of the loop without parasitics took 94 ms per clock cycle on one core, so the 8,704 cycles first planned cost about 14 minutes per corner before extraction adds nodes, and the bounce bench had no budget at all.
     - CI records 4,096 cycles after 1,024 discarded. Bounce runs at tt only with 2,048-cycle records. A 512-cycle run is timed first and every bench gets a ``minutes`` bound. ``make sndr-long`` keeps 32,768 cycles.
     - CI wall time measured on two cores and recorded in the README, built for this release's content. The sndr and bounce budgets are not built yet, pending as ``unbuilt:bench:sndr`` and ``unbuilt:bench:bounce``.
   * - R3
     - major
     - The SNDR path biases the figure. A Hamming FIR cut at 8 kHz reads about 3 dB high and a short or flat one about 3 dB low. Decimating by the OSR folds the noise above 8 kHz into the band and caps the reading near 73 dB. The first-order OSR 100 case shows none of this.
     - Decimate by 32 with a Hamming FIR of at least 511 taps, flat within 0.05 dB to 8 kHz and cut near 12 kHz. Discard at least the filter length, window the decimated record and count bins up to 8 kHz only. The path must agree within 1 dB with a 65,536-point direct FFT of an ideal second-order loop at OSR 128 (86.0 dB at -6 dBFS).
     - DSP unit test on the ideal second-order loop, built (tests/test_dsp_cases.py). The decimated path reads within 0.01 dB of the 65,536-point direct FFT, and decimating by the OSR reads 9 dB lower. The first-order OSR 100 case is recorded in doc/model.md, not gated.
   * - R4
     - major
     - trnoise sized from a low-frequency .noise density counts the switch noise as 4kT Ron instead of the aliased kT/C, which is about 240 times too low at Ron = 1 kOhm.
     - Inject the switch noise as the sampled kT/Cs variance with one sample per clock, and the OTA noise as its sampled variance from .noise over its whole bandwidth, with a 1/f part.
     - The injected variances and the OTA's sampled variance from a density are built in orchardcells/dsp/noise.py and held against closed-form numbers in tests/test_dsp_noise.py. kT/Cs on each side in each phase gives 4kT/(Cs OSR), half the reference paper's 8kT/(Cs OSR), and doc/model.md records the reading. The noise bench (benches/noise.sp) is built for the OTA. It reads the OTA's sampled variance across Cs over 1 Hz to 10 GHz from .noise and splits off the 1/f part, and the noise_model row holds it and the white, flicker and in-band figures against the model within 1.76 dB (1.50 dB after extraction at tt in this release, doc/ota.md, section Noise). The switches' kT/C is read on copies of each side's Cs with the extracted switch cells in both phases, within 0.70 percent of kT/Cs in closed form at every corner, and the switch term joins the noise_model row's worst ratio (doc/ota.md, section Switch noise). The in-band floor of the sndr run is not built yet, pending as ``unbuilt:bench:sndr``.
   * - R5
     - major
     - The corner PSRR row could not fail. A symmetric netlist without mismatch has no differential supply response, so the figure was a clamp or extraction residue. A supply stimulus that misses the cell also read 200 dB.
     - One psrr row with 20 mismatch samples at each of the three corners (60 runs) and no clamp. A run is voided when the differential or common-mode supply response is exactly zero.
     - The psrr bench is built and the locked row runs 20 mismatch samples at each corner after extraction, with no clamp. The worst sample reads 83.5 dB at slow against 55 dB, and `make mc` reads 77.4 dB at worst over 300 samples a corner (doc/ota.md, section Supply and common-mode rejection). A nominal extracted run at tt reads 132.6 dB, set by the layout's own asymmetry. The bench voids a run whose differential or common-mode supply response, or common-mode-to-differential response, is exactly zero, and tests/test_bench_psrr.py holds a case with the cells on a supply of their own, which voids. A symmetric stand-in without mismatch leaves a rounding residue near -250 dB instead of an exact zero and reads over 300 dB, a known miss of that test file, so the mismatch samples and not the void are what make the row real.
   * - R6
     - major
     - The common-mode loop cannot be probed at the outputs. The sense resistors and the error amplifier stay on the driver side of the break, so the measured CM loop gain never crosses 1, although this is the loop most likely to ring.
     - ``ota`` brings out CMFB_OUT and CMFB_IN as two pins, joined in ``first_integrator``, and the CM probe breaks between them. The cm_phase_margin row (45 degrees) holds it.
     - Loopgain bench at three corners on the extracted ``ota``, built. It breaks the CM loop between the CMFB_OUT and CMFB_IN pins and reads 55.1, 58.0 and 52.1 degrees at tt, slow and fast (doc/ota.md, section Results). The same Miller capacitors compensate the CM loop, and the miller_cap_halved_cm fault drops it to 32.3 to 38.5 degrees.
   * - R7
     - major
     - The open-loop random pattern of the tracking bench drives the integrator past 1.5 V differential by cycle 4 (median), and 98 percent of patterns pass 3.3 V, so the comparison measures clipping and recovery.
     - The deck closes a first-order loop so the decision follows the sign of an ideal state, and adds a few cycles held at the swing edge.
     - Tracking bench with its closed first-order loop, not built yet, pending as ``unbuilt:bench:tracking``.
   * - R8
     - major
     - The slow corner was hot. The constant-gm bias current goes as 1/(mu R^2), so ss, 85 C, wcs draws 1.08 times tt while ss, -40 C, wcs draws 0.57 times. The cold case settles in about 155 to 166 ns against 117 ns, the halved-tail fault escapes at the hot corner, and the cold-threshold headroom case never reaches CI.
     - slow is ss, 3.0 V, -40 C, wcs and fast is ff, 3.6 V, 85 C, bcs. The other crossings run once outside CI by ``make crossings``, and a failing case becomes a row or is listed.
     - The corners of the specification (section CORNERS), built and used now by the startup and bias operating-point benches. The crossings run, not built yet, pending as ``unbuilt:part:crossings``.
   * - R9
     - major
     - The planned faults never reached the simulated netlists. Extraction reads the built GDS, and without a build step the fault copy kept the unpatched layout, so the Miller and tail faults passed. Patching the netlist alone makes LVS and extraction crash, and a crash is no catch.
     - One sizing table read by both generators. Each fault rebuilds the views it touches, and a layout-only fault patches the layout generator.
     - Signoff faults with a build step. cut_spacing rebuilds the GDS in its fault copy, and the two start-up faults rebuild the committed netlists and the GDS. All three are built. The two Miller faults patch orchardcells/sizing/ota.toml and rebuild the netlists and the GDS, and both are caught. The tail fault is not built yet, pending as ``unbuilt:fault:tail_mirror_halved``.
   * - R10
     - major
     - The second-pole budget left out the first-stage node. With C1 = 0.2 to 0.25 pF the second pole falls from 34 MHz to about 25 MHz and the phase margin to 59 to 61 degrees before the switch network is added.
     - gm2 of about 400 uS (50 uA per side) and an rppd nulling resistor Rz of about (1 + (CL + C1)/Cc)/gm2, which tracks the bias resistor over the corners.
     - Loopgain bench at three corners and the miller_cap_halved fault, built. After the redesign for slew the extracted ``ota`` reads 77.1, 79.8 and 74.2 degrees with 13.2 kOhm of rppd for Rz and 76 uA a side in the second stage at tt, a second stage sized by settling rather than by margin (R15, R20). The halved Miller capacitors read 57.3, 60.0 and 54.5 degrees, so the fault is caught at tt and fast and passes at slow by 0.01 degree (doc/ota.md, section Faults).
   * - R11
     - major
     - tail_mirror_halved could survive. With the kit's corner values the hot slow corner settles in about 121 ns, and the halved tail gives 172 to 201 ns over the corners, on the 200 ns limit at one and passing at two.
     - Size from the kit's corner values and run the cold slow corner of R8, where the halved tail is predicted at about 267 ns. If the fault still survives it is listed as a miss, and the design is not weakened to catch it.
     - tail_mirror_halved fault with its figure recorded per corner, not built yet, pending as ``unbuilt:fault:tail_mirror_halved``. The 121 ns, 172 to 201 ns and 267 ns figures are the review's predictions, not our runs. Our model predicts 246 to 308 ns at the slow corner and 146 to 191 ns at the fast corner for the halved tail of the sized point (doc/model.md, section OTA targets), so the slow corner should fail the row while tt and fast may pass it.
   * - R12
     - minor
     - The flicker estimate and the proof compared different bands. From 250 Hz the input pair gives 9.0e-11 V2 and from 1 Hz 2.4e-10 V2, so a model integrated from 1 Hz fails against a transient for that reason alone.
     - All three comparisons use the first in-band FFT bin as the lower edge. The product's noise from its true lower band edge is budgeted apart.
     - The model's flicker term starts at 500 Hz, the first bin of the 4096-cycle CI record, and gives the 1 Hz figure beside it (doc/model.md, section Noise budget). The noise bench integrates the input-referred density over the same 500 Hz to 8 kHz and holds it against the model's term in the noise_model row, 0.51 dB apart after extraction at tt (doc/ota.md, section Noise). The in-band floor of the sndr run is not built yet, pending as ``unbuilt:bench:sndr``.
   * - R13
     - minor
     - The budget took 88 dB for quantization, but the ideal 1-bit second-order loop at OSR 128 gives 86.0 dB at -6 dBFS over 65,536 points and about 85 dB in shorter records, so the total was about 82 dB rather than 84 dB.
     - Budget corrected to 81.8 dB with a1 = 1/3, which leaves about 4 dB to the 78 dB row. CI measures at -6 dBFS, where the ideal loop peaks.
     - DSP unit test of the ideal loop, built. It reads 85.3 dB at -6 dBFS on 65,536 points, and the figure moves between about 82 and 86 dB with the tone phase and the discarded start. The model's budget at the sized point reads 84.1 dB at tt and 83.9 dB at fast with all terms (doc/model.md, section Noise budget). The sndr row is not built yet, pending as ``unbuilt:bench:sndr``.

Cases of the second review
--------------------------

Cases 1 and 4 are handled in this release, case 4 for the settling bench alone. Cases 2, 3 and 5 and the rest of case 4 belong to parts that are not built yet, so each rule is written into the description of the pending row of that part. Nothing in cases 2, 3 and 5 has been simulated yet.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 5 35 40 20

   * - case
     - where it bites
     - what we did
     - state
   * - 1
     - The startup row of the specification (section BINDING ROWS). If the start-up device is too weak at the slow corner, the core stays at zero current, the "final value" is leakage and start_time_us reads near 0, so the row passes a core that never starts.
     - The startup bench takes its reference current from an operating point solved with the core forced into conduction by a .nodeset on the core nodes. The ramped core current at the end of each ramp must lie within 2 percent of that reference. A reference under 1 uA also counts as a dead core. In either case the bench prints startup_dead and no start_time_us, and the row, left without a value, fails. The startup_holds_core_off fault wires the PG injector to NG, which holds the core off, and the row fails at all three corners. The startup_disabled fault turns both injectors off. The extracted core then still starts from the supply ramps (8.9 us after 90 percent at the slow corner), so the bench adds a third case with the core held in its zero-current state by .ic without uic at full VDD and released at t = 0. With the injectors it starts in 0.196 to 0.204 us after extraction, and without them it stays dead at all three corners, so the fault is caught (doc/bias.md, section Start-up from the zero-current state).
     - built
   * - 2
     - The sndr row. The test tone has no set frequency. With the 500 Hz bins of a 4096-cycle record and bins counted up to 8 kHz, a 3.5 kHz tone puts HD3 at 10.5 kHz, outside the count.
     - Every SNDR run uses a 1.5 kHz tone (bin 3), so HD3 at 4.5 kHz and HD5 at 7.5 kHz are counted.
     - not built yet, pending as ``unbuilt:bench:sndr``
   * - 3
     - The polarity of D is not defined, so the cell and the latch of the sndr bench can disagree on the sign of the feedback.
     - D high connects the half of Cs that samples INP to REFP and the half that samples INN to REFN, so Vdac = +1.5 V and the state changes by a1 (Vin - Vdac). The sndr latch sets D high for a positive second-integrator output.
     - not built yet, pending as ``unbuilt:cell:first_integrator`` (D polarity) and ``unbuilt:bench:sndr`` (latch)
   * - 4
     - The settling and SNDR benches leave out the next-stage load. The OTA sees about 1.1 pF instead of 1.6 pF and its second pole sits near 40 MHz instead of 29 MHz, so the benches see a faster amplifier than the modulator has.
     - At least 0.5 pF per side on OUTP and OUTN in the settling, sndr, bounce and tracking benches.
     - Settling bench, built, with a 0.5 pF cap_cmim load on each output. The others are not built yet, pending as ``unbuilt:bench:sndr``, ``unbuilt:bench:bounce`` and ``unbuilt:bench:tracking``.
   * - 5
     - The bounce_noise_rise row of the specification (section STRETCH ROWS). A bounce synchronous with the clock aliases to DC and passes the row whatever the coupling.
     - The 50 mV bounce is defined with a component at fs + 7 kHz, which aliases into the band clear of the 1.5 kHz tone and its harmonics. 7 kHz is bin 14 of a 4096-cycle record, one bin from HD5 at 7.5 kHz, so the bounce bench counts the rise over the whole band rather than at one bin.
     - not built yet, pending as ``unbuilt:bench:bounce``

The architecture plan (section Verification) gives the bounce bench 2048-cycle records. Their bins are 1 kHz wide, so 1.5 kHz falls between bins there, and the pending bounce row has to settle its record length together with the tone.

Findings of the OTA review
--------------------------

The review of the OTA step gives its findings R14 to R18 in the same form. In Table 3 the "covered by" column names the bench or run of this release and its figure.

.. list-table:: Table 3. Findings R14 to R18
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R14
     - major
     - The bias's VCN rises from 1.42 V at slow to 1.66 V at fast while the pair's source follows the 1.65 V input common mode, so a tail cascode on VCN keeps about 0.05 V of drain voltage at fast, and a cascoded second-stage sink lifts the output floor above 0.85 V there. The bias benches load ITAIL at a fixed 1.0 V and cannot see it.
     - Bias the tail and the loads so that every device keeps 0.1 V over its saturation voltage at every corner, changing the cascode-bias branch if needed, and print the tail and load-drain voltages in the openloop bench.
     - The tail cascode takes its gate from the tail current through a 103 kOhm rppd resistor, not from VCN, and no second-stage sink is cascoded, so the bias block is unchanged. In the schematic operating point of the redesigned OTA at the centre and both swing edges the least margin is 0.15 V (tail cascode at fast) and 0.19 V (tail at slow), doc/ota.md, section Headroom. The openloop bench prints tail_v, o1p_v and o1n_v at the centre and both edges, 0.706 V at the tail at slow after extraction, and the ota_dc_gain_edge row reads 79.0 dB at slow against 50 dB.
   * - R15
     - major
     - With Rz placing its zero on the second pole, a 400 uS second stage keeps 87 to 94 degrees and 63 to 75 degrees with Cc halved, so miller_cap_halved would be missed, and the halved-tail prediction used a slow current factor of 0.57.
     - Size the second stage for power, and record the predicted halved-Cc margin and halved-tail settling per corner before the faults run.
     - In our scratch runs the phase margin stayed above 60 degrees for every second-stage current down to 7 uA a side, so settling set the current (76 uA a side at tt after the redesign for slew, doc/ota.md, sections Sizing against the model and Redesign for slew). For the first sizing of 14 sinks the predicted halved-Cc margins from the schematic were 61.7, 64.0 and 59.0 degrees, recorded before its fault ran, and the extracted fault runs read 51.6, 54.1 and 49.0 degrees. The 16 sinks of the previous release read 64.1, 66.5 and 61.3 degrees on the schematic and 53.4, 56.0 and 50.7 degrees in the extracted fault run. For the redesigned OTA we predicted 52.9, 55.4 and 50.1 degrees before its fault ran, from 67.4, 69.9 and 64.6 on the schematic, and the extracted fault run read 57.3, 60.0 and 54.5 degrees, so the fault is caught at tt and fast and the catch rests on the extraction. The halved-tail prediction, recorded before each of its fault runs, is no working point at any corner, and the fault tripped the settling bench's start guard at every corner (Table 4, R19).
   * - R16
     - major
     - .noise in the phase-2 network referred to the DAC source reads the OTA noise through Cs/Ci, and a sampled variance integrated at the output carries 1/beta squared, so the noise_model row either fails or invites the withdrawn noise gain back.
     - Refer .noise to a 0 V source in series with the OTA input and integrate the summing-node noise for the sampled variance. The model keeps the gain of 1 in band.
     - Noise bench, built. Its .noise refers to a 0 V source between the P summing node and the OTA's INN pin, and it integrates the sampled variance across Cs, which equals the summing node's below the corner of the switches and Cs and rolls off, where the summing node itself had not by 10 GHz. The noise_model row reads 1.50 dB after extraction at tt. A switched transient of the integrator with a 1 mV sine in series with an OTA input (benches/noise_gain.sp) reads a gain of 1.0000 to the input with ideal switches and 1.013 to 1.021 with the transistor switches, against 5.17 for (Ci + Cs + Cp)/Cs, so the circuit follows the model's gain of 1 (doc/ota.md, section Noise gain to the input).
   * - R17
     - minor
     - The configuration's rshunt of 1e13 against 1 TOhm across Ci would set the summing node at 1.50 V, and a 0.3 pF summing-node parasitic counts the pair's gate and the CMFB load twice.
     - 1 GOhm across each Ci, 0.17 pF per summing node for wiring and switches, no second CMFB load.
     - Loopgain bench, built, with 1 GOhm across each Ci and 0.17 pF of cap_cmim per summing node. We also give each summing node 1 MOhm to VCM for the phase-1 reset. Without it Newton finds a state with the pair off at every corner, and the CM return ratio turns its sign at low frequency. The bench stops unless both outputs sit within 0.1 V of each other and of VCM, and they sit 1.638 to 1.644 V after extraction.
   * - R18
     - minor
     - With a 1 Hz servo the servo loop still has a loop gain of about 0.2 at 10 kHz, so a gain read against the stimulus is 1.9 dB high there and 0 to 3 dB off at 1 Hz.
     - Read every gain against the differential voltage at the OTA's input pins. A tenfold change of the servo corner must move no figure by more than 0.1 dB.
     - Openloop bench, built, reads every gain at the pins. tests/test_bench_openloop.py runs it with the servo corner at 0.1 Hz and at 1 Hz, on the stand-in and on the schematic ``ota`` at tt, where dc_gain_db, the edge gains and gbw_mhz agree to the printed digits. The psrr bench reads its gains at the pins too, and takes the servo's share off each supply and common-mode response with the differential gain. tests/test_bench_psrr.py runs it on the stand-in with the servo corner at 0.01, 0.1 and 1 Hz, and every figure agrees within 0.1 dB.

Findings of the review of the integrator step
---------------------------------------------

The review of the integrator step gives its findings R19 to R24 in the same form. This release covers R19 to R23 with the settling bench on the extracted OTA in its switched network. R24 belongs to the corner crossings and stays with ``unbuilt:part:crossings``. While redesigning the OTA for slew we met the same signature, the opened common-mode loop at -180 degrees at 10 mHz, at tt, and traced it to a positive common-mode loop through the OTA's VDD wiring, which wider supply tracks mended (doc/ota.md, section Redesign for slew). Whether that loop is what R24 saw at the crossings is not known until they run.

.. list-table:: Table 4. Findings R19 to R23
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R19
     - critical
     - With the tail halved, the fixed first-stage loads already take the 0.75 of the core current that each side gets, so the OTA has no working point at any corner, both outputs at ground. A settling bench that stops on a wrong step voids the run, and a void catches no fault.
     - A step more than 2 percent off, or one that never enters its band, prints settle_ns as the stretched phase, 1000 ns, and the step error is a figure of its own with an own row at 2 percent. The fault's prediction is no working point at any corner.
     - Settling bench, built. A start off the running state, or a step more than 2 percent off, prints 1000 ns (tests/test_bench_settling.py, the dead-amplifier, step-error and start-guard cases). tail_mirror_halved tripped the start guard at all three corners on the schematic and after extraction, as predicted, and its fault run printed 1000 ns at every corner. With the redesigned OTA meeting the row the fault is caught. Its first run on the redesigned OTA found no operating point at all at slow and gave no value, so the deck now writes a start without one and the post script prints the failed step for it (tests/test_bench_settling.py, the stand-in with no operating point, doc/ota.md, section Settling, The tail fault).
   * - R20
     - critical
     - With the real switch cells the schematic step to the swing edge took 231.5 ns at slow. The DAC edge kicks the output 0.77 V the wrong way through Ci, so the OTA slews about 1.5 V at 16 to 18 V/us.
     - Build the settling bench on the extracted OTA in its switched network first, then redesign the OTA for slew until slow keeps 20 ns in hand.
     - Settling bench, built, on the extracted OTA with wire resistance. The previous release read 170.3, 232.9 and 104.1 ns at tt, slow and fast. The redesign doubled the second-stage sink current on the same row of units, set Rz to 13.2 kOhm and widened the OTA's supply tracks to 4 um, in four variants predicted on the schematic before each extraction (doc/ota.md, section Redesign for slew). It reads 95.1, 124.7 and 72.6 ns, 75 ns in hand at slow, with every other row still met. The slew stretch row reads 32.0 V/us at slow and stays in signoff/pending.
   * - R21
     - major
     - With the reset across Ci closed and phase 1 on, the network has a second operating point with the pair off, which Newton finds at tt and fast and which meets the current row.
     - 1 MOhm from each summing node to VCM while the reset is closed, and guards on the output and summing-node common modes and on TAIL in the quiescent and settling decks.
     - Settling bench, built, with the 1 MOhm paths and the guards. After extraction Newton still landed on the dead point at fast with the paths and the hints, where the guard stopped the run. The deck now searches the operating point with optran alone, without Newton's first iteration, which found the running state at every corner, 1.637 to 1.643 V at the outputs of the redesigned OTA, and the state with the pair off for the tail fault on every extraction we tried (doc/ota.md, section The tail fault). The quiescent bench moves onto first_integrator with that cell, pending as ``unbuilt:bench:quiescent_integrator``.
   * - R22
     - major
     - Three steps at three corners in runs of their own, with the tail fault repeating them, would not fit the CI time, and the sndr budget's 94 ms a clock is 16 to 80 times too low.
     - One transient a corner of about 27 clocks for all three steps, the time step chosen once against a fine run, and the extracted cost per clock measured on 2 cores with and without KLU and a step limit.
     - Settling bench, built, one transient of 25.9 clocks a corner. A 1 ns limit with KLU follows runs limited to 0.2 ns within 0.1 ns and 0.02 percent, at 6.5 s a clock on two cores, against 44.6 s for the 0.2 ns limit with the default solver and 2.7 s for a 20 ns limit, which read 7.7 ns late (doc/ota.md, section Step control and cost). The README records the CI time with the bench and the fault.
   * - R23
     - minor
     - The largest 2 ns rate is taken during the recovery from the wrong-way kick, 63.4 V/us at tt against 30.5 V/us after the output passes its start, so the slew stretch row would read met at slow.
     - Count the rate only after the output has passed its pre-step value in the step's direction, and hold it once against the mean rate between 30 and 70 percent.
     - Settling bench, built. The post script counts from the last pass of the pre-step value (tests/test_bench_settling.py, the closed-form case with a recovery at twice the slew). After extraction the least rates read 46.0, 32.0 and 65.9 V/us against mean rates of 34.7, 22.4 and 52.0 V/us. The previous release read 29.1, 16.7 and 47.7 V/us against ITAIL/Cc of 26.0, 17.1 and 39.4 V/us.
