# OTA

`ota` is the fully differential two-stage Miller amplifier of the first integrator, with a continuous-time CMFB. An NMOS pair drives PMOS loads, PMOS common-source drivers with NMOS current-sink loads form the second stage, and each side is compensated by a cap_cmim Miller capacitor in series with an rppd nulling resistor. The bias block feeds it four reference currents. All sizes live in orchardcells/sizing/ota.toml, which the Hdl21 generator (orchardcells/schematic/ota.py) and the klayout.db generator (orchardcells/blocks/ota.py) both read.

## Circuit

- The pair is 4 units of 5/2 per side (20/2, 40 um2 a device, the model's area), drawn as one common-centroid pair.
- The tail is a self-biased cascode. ITAIL runs through a 103 kOhm rppd resistor into a diode of 2 units of 8/2, and the drop across the resistor sets the cascode gates above the tail gate. 6 tail units and 6 cascode units of 8/2 give 3 times ITAIL, 14.3 uA at tt.
- Each first-stage side has 6 PMOS load units of 2/2. Three mirror the IPLOAD diode (fixed part), three take their gate from CMFB_IN.
- The second stage has 2 driver units of 10/1 per side and 16 NMOS sink units of 2/2 per side from the ILOAD diode (8 times ILOAD, 38.1 uA at tt).
- Each Miller capacitor is 10 units of about 50 fF (0.5 pF) in series with 7 rppd segments of 1 x 10 um (18.5 kOhm). The top plate faces the resistor.
- The CMFB senses the outputs through 21 rppd segments of 0.5 x 50 um per side (536 kOhm), each shunted by 2 units (100 fF). An NMOS pair of 8/2 devices compares SENSE with VCM, on a tail of twice ICMFB, with a 2-unit PMOS diode on each side. The diode on the SENSE side is CMFB_OUT. A rise of the output common mode raises the current into that diode, pulls CMFB_OUT down, turns the CMFB loads up and the outputs down.
- Every group is one primitive with its dummies and its guard ring. The pair, the drivers, the CMFB pair and the CMFB diodes are common-centroid pairs, the mirrors are interdigitated rows, and the capacitors sit in one common-centroid cap_cmim array with a ring of dummy units.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 3.3 V and ground |
| INP, INN | input | summing nodes |
| OUTP, OUTN | output | OUTP follows INP |
| VCM | input | 1.65 V reference of the CMFB |
| CMFB_OUT | output | CMFB error amplifier, joined to CMFB_IN in `first_integrator` |
| CMFB_IN | input | gates of the CMFB part of the first-stage loads |
| ITAIL, ILOAD, ICMFB | current into the cell | from the bias block, each into an NMOS diode (ITAIL through the tail bias resistor) |
| IPLOAD | current out of the cell | into the bias block's NMOS output, through the PMOS diode of the fixed loads |

TAIL, O1P, O1N, SENSE, TGATE, TAILM, CTAIL, CREF, ZP and ZN are labelled in the layout, so the benches can probe and hint them.

The issue's port list also has VCN and VCP. The OTA uses neither, so the cell does not have them. A tail cascode on VCN keeps too little drain voltage at fast (R14). In our schematic runs a 1/4 cascode on VCN had 0.03 V over its saturation voltage at tt and 0.10 V less than its saturation voltage at fast. A PMOS load cascode on VCP runs short at fast in the same way, since the drivers' gate sits less than 0.9 V below VDD there. A cascoded second-stage sink on VCN would lift the output floor above the 0.85 V swing edge, as R14 says.

## Sizing against the model

The model (doc/model.md) asks for 13.54 MHz of GBW at tt (11.19 MHz at slow), 9.5 V/us of slew per side, 60 dB of gain, a 15.1 uA tail, 23.5 uA per side in the second stage and Cc = 0.8 pF.

- Tail. We take 3 times ITAIL, 14.3 uA, from the bias block's 2-unit output, against the model's 15.1 uA. The pair runs at gm/Id of about 13 rather than the model's 9, so its gm is higher than the model assumed.
- Cc. With Rz on the second pole the phase margin has room to spare, so we took Cc down to 0.5 pF for settling. The first stage slews 1.6 times faster and the second stage's load is 0.3 pF lighter.
- Second stage. The phase margin stays above 60 degrees for every second-stage current we tried, down to 3 sink units (7 uA a side), because Rz cancels the second pole. Settling sets the current instead. The class-A sink alone pulls the falling output, and the step starts with a kick the wrong way through Ci, since the summing node jumps by the DAC step over Cs/(Cs + Ci + Cp) before the OTA responds. We first took 14 sinks, the least count that kept the schematic's step within 200 ns at slow with about 30 ns in hand. After extraction the 14-sink OTA settled the step through zero in 183 ns and the step ending at the swing edge in 190 ns at slow, which left 2 to 9 ns after the 8 ns PH2D lag. We then took 16 sinks, 4.8 uA a side more at tt.
- Headroom (R14). The tail cascode's drain follows the pair's source, so its gate comes from the tail current itself through the bias resistor and tracks the current, not VCN. No sink in the second stage is cascoded.

These choices came from scratch ngspice runs of the schematic with the kit's corner models, outside the repository. Their figures are below so the choice can be followed. The settling figures come from a transient with ideal 1 kOhm switches. That deck is not a project bench, and the settling row waits for the settling bench of the whole integrator.

| second-stage sinks per side (uA at tt) | Cc (pF) | phase margin tt / slow / fast (deg) | step through zero, tt / slow / fast (ns) |
|---|---|---|---|
| 10 (23.8) | 0.8 | 78.8 / 77.3 / 81.0 | 188 / 253 / 149 |
| 14 (33.3) | 0.8 | 77.8 / 76.4 / 80.0 | 135 / 168 / 113 |
| 10 (23.8) | 0.5 | 71.0 / 70.9 / 70.6 | 150 / 191 / 124 |
| 12 (28.6) | 0.5 | 71.3 / 71.0 / 71.8 | 128 / 167 / 108 |
| 14 (33.3) | 0.5 | 71.6 / 70.9 / 72.4 | 115 / 166 / 96 |

These rows ran before the tail got its cascode and before the CMFB pair grew to 8/2. Their phase margins come from an earlier loop-gain deck with ideal capacitors and without the switch devices, which read about 10 degrees lower than benches/loopgain.sp gives for the same circuit. The chosen point with the final netlist, the 1 kOhm ideal switches and the steps of the plan's settling bench settles as follows. The extracted column is the netlist of this release's signoff run in the same scratch transient, at slow only.

| step | tt | slow | fast | slow, extracted |
|---|---|---|---|---|
| full-scale step through zero (ns) | 106 | 154 | 93 | 142 |
| full-scale step from the swing edge inward (ns) | 99 | 143 | 92 | not read |
| full-scale step ending at the swing edge (ns) | 116 | 169 | 92 | 157 |

In the extracted run of the inward step the scratch deck's phase-1 reset, 1 kOhm from each output to its start level against the OTA, did not hold the outputs at the swing edge. The step read 1.19 V instead of 0.75 V, twice, so that figure is missing. The 14-sink extracted netlist read 177 ns in the same deck.

## Headroom

Least drain voltage over saturation voltage (vds - vdss of the kit model) in the schematic operating point, with the servo holding the outputs at the centre and at 0.85 V and 2.45 V per side. Every device keeps at least 0.1 V.

| device | tt | slow | fast |
|---|---|---|---|
| tail | 0.24 | 0.19 | 0.30 |
| tail cascode | 0.23 | 0.29 | 0.16 |
| first-stage loads | 0.76 | 0.85 | 0.69 |
| second-stage sink at 0.85 V | 0.64 | 0.68 | 0.59 |
| driver at 2.45 V | 0.60 | 0.36 | 0.83 |
| CMFB tail | 0.60 | 0.58 | 0.62 |

The openloop bench prints the tail node and the first-stage drains (tail_v, o1p_v, o1n_v) at the centre and at both edges.

## Benches

- benches/openloop.sp holds the differential output with a 0.1 Hz servo from the outputs to the input pins, CMFB closed, and reads every gain as output over the differential voltage at the OTA's own pins (R18). It prints dc_gain_db at 1 Hz, gbw_mhz where that gain crosses 0 dB with the 0.5 pF next-stage load alone, and dc_gain_edge_db, the lower of the gains with the outputs held at (0.85, 2.45) V and (2.45, 0.85) V. The gains are printed only when the servo and the CMFB held their targets (1 mV and 20 mV).
- benches/loopgain.sp closes the OTA with the integration-phase network of netlist/ota_bench.spice (orchardcells/schematic/network.py): REFP and REFN through the D-selected switch and a PH2D transmission gate, Cs, a PH2 transmission gate, 0.17 pF of wiring per summing node, Ci = 4 pF with 1 GOhm across it, and 0.5 pF of next-stage load, all in cap_cmim. Ci follows the model's a1 = 1/4, where the issue's text has 3 pF from the plan's a1 = 1/3. Tian's double injection breaks the differential loop at the outputs and the common-mode loop between CMFB_OUT and CMFB_IN, from 10 mHz to 10 GHz.
- Each summing node of loopgain also has 1 MOhm to VCM, for the phase-1 reset. Without it Newton finds a second operating point with the pair off and both outputs at ground at every corner, and the summing nodes' common mode follows the outputs' at low frequency. The OTA's input-to-output common-mode gain with the CMFB open is 23 to 26 dB in the schematic and 28 to 39 dB after extraction at 10 Hz, so through a 1 GOhm path alone the CM return ratio turns its sign below a few Hz, a loop that the reset breaks every clock in the integrator. The path's 30 kHz corner sits more than two decades below both crossovers.
- benches/psrr.sp holds the outputs at the centre as openloop does and runs three single-point AC analyses at 10 kHz, one each with the differential stimulus, an input common-mode stimulus and the supply. It reads the differential gain at the pins, takes the servo's share (that gain times the differential voltage the servo puts on the pins) off the other two responses, and prints psrr_db (differential gain over the supply's differential response), cmrr_db, supply_dm_db and supply_cm_db, the supply's gain to the output common mode. A run whose supply response, differential or common mode, or whose common-mode-to-differential response is exactly zero stops without a figure, since the stimulus missed the cell (R5).
- benches/quiescent.sp holds the same centre and reads the current of each block from a VDD source of its own, printing bias_current_ua, ota_current_ua (CMFB included) and their sum supply_current_ua. It moves to `first_integrator` when that cell exists.
- benches/noise.sp and benches/noise_gain.sp are described in the sections Noise and Noise gain to the input, and benches/settling.sp in the section Settling.
- Newton at slow needs `.option abstol=1e-11` in loopgain (the 0.1 nA of the 1 GOhm paths) and hints on the inner nets in both decks. Without them ngspice falls back on a transient operating point that has not settled. Both decks stop with an error rather than print a figure from an operating point away from its target.

## Results

Figures from `signoff run signoff/first_integrator.toml` of this release (`make test`), on the netlist that Magic extracted inside signoff with parasitics = "rc": 2,383 wiring resistors and 1,537 fF of wiring capacitance, with the header "ota, extracted by Magic". The bias block beside it is extracted with capacitance only, as before. The schematic column comes from `signoff sim signoff/first_integrator.toml loopgain --schematic` and the same for openloop, at each corner.

| figure | tt | slow | fast | schematic tt / slow / fast |
|---|---|---|---|---|
| dc_gain_db | 81.14 | 80.77 | 81.09 | 81.15 / 80.78 / 81.10 |
| dc_gain_edge_db | 80.05 | 79.53 | 79.98 | 80.07 / 79.55 / 80.00 |
| gbw_mhz, 0.5 pF load | 33.83 | 28.85 | 40.00 | 51.72 / 41.86 / 64.33 |
| phase_margin_deg | 73.07 | 75.88 | 70.09 | 84.89 / 86.92 / 82.56 |
| crossover_mhz | 16.25 | 13.56 | 19.61 | 19.47 / 15.86 / 24.07 |
| gain_margin_db | 25.24 | 25.68 | 24.50 | 21.00 / 21.51 / 20.18 |
| cm_phase_margin_deg | 55.12 | 57.98 | 52.14 | 60.05 / 63.16 / 56.47 |
| cm_crossover_mhz | 4.04 | 3.43 | 4.77 | 4.72 / 3.99 / 5.62 |
| tail_v, centre (V) | 0.760 | 0.707 | 0.810 | |
| o1p_v, centre (V) | 2.304 | 1.967 | 2.624 | |
| output common mode, centre (V) | 1.641 | 1.638 | 1.644 | |

- dc_gain, phase_margin and cm_phase_margin of the specification are met at all three corners, and so are the own rows ota_dc_gain_edge (50 dB) and ota_gbw (the model's 11.19 MHz at slow).
- Extraction costs about 12 degrees of differential margin and 5 degrees of common-mode margin. The wiring adds about 75 fF to each first-stage node, 37 fF to TAIL and 107 fF to each node between Rz and Cc, of which 50 fF lies across Cc (figures of the 14-sink layout, whose first stage is the same).
- The layout measures 33,877 um2. The 34-unit row of second-stage sinks sets its width.

## Supply current and rejection

The row psrr takes 20 fixed-seed mismatch samples at each corner after extraction. The figures below come from the `signoff run signoff/first_integrator.toml --only spec` run of this release's content, as minimum to maximum over the 20 samples with the mean in brackets.

| figure | tt | slow | fast |
|---|---|---|---|
| psrr_db | 98.0 to 119.9 (104.3) | 83.5 to 114.4 (100.8) | 101.2 to 125.0 (106.6) |
| cmrr_db | 89.8 to 129.8 (102.4) | 89.6 to 121.2 (102.3) | 89.4 to 121.8 (102.2) |
| supply_dm_db | -51.7 to -30.1 | -47.9 to -17.3 | -54.9 to -31.3 |
| supply_cm_db | -58.6 to -57.2 | -56.8 to -44.5 | -60.6 to -59.3 |
| dm_gain_db at 10 kHz | 67.9 to 68.5 | 65.9 to 66.7 | 69.8 to 70.2 |
| output common mode (V) | 1.63 to 1.66 | 1.62 to 1.66 | 1.63 to 1.66 |
| supply_current_ua, no mismatch | 129.9 | 94.1 | 178.2 |
| of which bias, ota (uA) | 29.2, 100.7 | 21.6, 72.4 | 39.4, 138.8 |

- psrr (55 dB) is met with 28.5 dB to spare at slow, and supply_current (400 uA) with 222 uA to spare at fast.
- A run of the same bench without mismatch reads 132.6 dB at tt, the layout's own asymmetry. The samples bring it down by 13 to 35 dB, so the row reads mismatch, not residue.
- The slow corner holds the low tail. Its supply_cm_db reaches -44.5 dB in one sample against about -56 dB in the others, as if a device there had left saturation. We did not look into that sample's operating point. The tail and its cascode keep the least headroom at slow (section Headroom).
- The CMFB amplifier's own offset moves the output common mode by up to 43 mV in a sample (cm_miss_mv in the 300-sample run below), so psrr and quiescent allow 0.1 V there, as loopgain does, where openloop allows 20 mV without mismatch.
- KLU runs the psrr deck in 5.4 s against 10.3 s with the default solver on one sample at tt, with psrr_db 105.063 against 105.064 dB, cmrr_db 129.837 against 129.835 dB and dm_gain_db equal to the printed digits, so the deck uses it.

`make mc` runs the psrr bench with 300 samples at each corner outside CI (`signoff sim ... --samples 300`) and writes the worst, mean and spread of psrr_db with orchardcells/views/spread.py. Its run on this release's content took 27 minutes with four runs at a time on the 8-core machine, beside other work.

| corner | samples | worst psrr_db | worst sample | mean | sigma |
|---|---|---|---|---|---|
| tt | 300 | 93.7 | 169 | 105.6 | 5.5 |
| slow | 300 | 77.4 | 95 | 100.4 | 7.5 |
| fast | 300 | 96.3 | 169 | 108.4 | 5.7 |

- Every one of the 900 runs read a figure. Over them cmrr_db reads 89.4 dB at least, supply_cm_db -43.1 dB at most (slow), and the output common mode stays within 1.608 V to 1.670 V.
- At slow the five lowest samples read 77.4, 78.7, 80.2, 81.4 and 82.4 dB, a tail of the spread rather than a lone outlier.

## Faults

The miller_cap_halved patch gives each Miller capacitor 5 units instead of 10 in the sizing table, and the fault rebuilds the netlists and the GDS. We ran the patched schematic through benches/loopgain.sp with `signoff sim --schematic` at each corner before the fault ran.

| corner | phase margin, schematic (deg) | phase margin, extracted fault run (deg) | CM phase margin, schematic (deg) | CM phase margin, extracted fault run (deg) |
|---|---|---|---|---|
| tt | 64.1 | 53.4 | 44.2 | 35.4 |
| slow | 66.5 | 56.0 | 47.6 | 38.5 |
| fast | 61.3 | 50.7 | 40.5 | 32.3 |

- We first predicted the fault for the 14-sink OTA, before its fault ran: 61.7, 64.0 and 59.0 degrees differential and 42.6, 46.0 and 38.8 degrees common mode on the schematic. Its extracted fault run then read 51.6, 54.1 and 49.0 degrees. The table's schematic figures for the 16-sink OTA were run after its fault run.
- miller_cap_halved must fail spec:phase_margin and is caught at all three corners after extraction. On the schematic the 16-sink OTA keeps 61 to 67 degrees with Cc halved and would survive, so the catch rests on the 10 degrees the extraction costs. This is R15's concern, and with Rz on the second pole the second-stage current moves the halved-Cc margin little.
- miller_cap_halved_cm applies the same patch and must fail spec:cm_phase_margin, since the Miller capacitors compensate the common-mode loop too. It is caught at all three corners.
- tail_mirror_halved halves the first-stage tail and must fail spec:settling. Its prediction and runs are in section Settling, under The tail fault.

## Noise

benches/noise.sp runs .noise on the bias block and the OTA, instantiated as in loopgain, in the integration-phase network at D high. Every figure refers to a 0 V source in series with the OTA's INN pin, so the network's gain from the DAC or the input source never enters (R16). The network keeps its capacitors, but the bench counts the noise of the OTA and the bias alone.

- Each switch is a resistor with noisy=0, set at the operating point to the on-resistance that a replica of the switch at its node's level reads with 1 mV across it. At tt the P half's DAC path reads 2.10 kOhm and 2.09 kOhm, the N half's 0.97 kOhm twice, and the summing-node gate 1.36 kOhm. The switches' kT/C joins with the switch cells of step 5.
- The 1 GOhm across Ci and the 1 MOhm reset path carry noisy=0 too. In the tt schematic run their noise, switched on, moved no point of the density by more than 0.2 percent, since the OTA's gain holds the summing node. The switches as noisy resistors raised the density at 1 MHz from 22.1 to 25.2 nV/rtHz.
- The deck's output is the differential voltage across the two Cs. When PH2 opens, Cs leaves the summing node with its own charge, so that voltage is what the integrator samples. Below the corner of the switches and Cs it equals the summing node's. The summing node itself had not rolled off at 10 GHz in a scratch run at tt after extraction, where the pair's induced gate noise holds its density. Its integral to 10 GHz read 2.85e-8 V2 with the last point's f S at 4.4 percent of it.

The post script benches/noise_figures.py reads the deck's densities and transfers and prints the figures. It fails on a missing, empty or garbled file, an unparsed line, a density across Cs that has not rolled off by 10 GHz, and an input density that white plus flicker misses by more than 2 percent.

- The input density is fitted with S_w + F (1 kHz/f)^slope from 500 Hz to 1 MHz. Above 1 MHz the second stage and Rz raise it.
- The in-band figure integrates the input density from 500 Hz, the first bin of the 4096-cycle record, to 8 kHz.
- The sampled variance integrates the white share of the density across Cs over the whole sweep, 1 Hz to 10 GHz.
- The model's terms come from `ota_noise_terms` in the model (orchardcells/model/point.py) for the built OTA, with Cc = 0.50 pF and 40 um2 per pair device from the sizing table, beta = 0.755 and the corner's temperature. GBW is the summing node's measured closed-loop bandwidth f_cl over beta, the figure that the model's noise bandwidth (pi/2) beta GBW stands for, and gm1 = 2 pi GBW Cc as in the model.
- model_error_db is the worst of the four ratios in dB of power. sizing_point_error_db is the same against the model at its own sizing point (Cc = 0.8 pF, 13.54 MHz at tt, with the model's corner factors), a figure without a row.

Figures of `signoff sim signoff/first_integrator.toml noise --corner C` on the extracted cells, and the same with `--schematic`. Densities are in nV/rtHz, the in-band and sampled figures in uV rms, and the errors are measured over model.

| figure | tt | slow | fast | schematic tt / slow / fast |
|---|---|---|---|---|
| closed_loop_mhz | 19.88 | 16.06 | 24.74 | 20.00 / 15.92 / 25.40 |
| loop_product_mhz, \|T\| f at 1 MHz | 20.03 | 16.07 | 25.11 | 21.54 / 17.18 / 27.19 |
| gm1_us of the model's chain | 82.7 | 66.8 | 103.0 | 83.2 / 66.3 / 105.7 |
| white_density_nv | 21.55 | 20.54 | 21.94 | 21.54 / 20.53 / 21.93 |
| model_white_density_nv | 20.02 | 19.63 | 19.60 | 19.96 / 19.72 / 19.35 |
| flicker_density_1khz_nv | 174.5 | 156.4 | 189.4 | 174.5 / 156.3 / 189.3 |
| model_flicker_density_1khz_nv | 162.6 | 162.6 | 162.6 | 162.6 |
| flicker_slope | 1.036 | 1.035 | 1.038 | 1.035 / 1.035 / 1.038 |
| in_band_rms_uv | 9.27 | 8.33 | 10.02 | 9.27 / 8.33 / 10.02 |
| model_in_band_rms_uv | 8.74 | 8.73 | 8.73 | 8.74 / 8.73 / 8.73 |
| sampled_rms_uv | 131.6 | 113.0 | 147.4 | 136.2 / 116.3 / 151.2 |
| model_sampled_rms_uv | 111.9 | 98.6 | 122.2 | 111.9 / 98.6 / 122.2 |
| white_density_error_db | 0.64 | 0.40 | 0.98 | 0.66 / 0.35 / 1.09 |
| flicker_density_1khz_error_db | 0.61 | -0.34 | 1.32 | 0.61 / -0.34 / 1.32 |
| in_band_error_db | 0.51 | -0.41 | 1.20 | 0.51 / -0.41 / 1.20 |
| sampled_error_db | 1.41 | 1.18 | 1.63 | 1.71 / 1.44 / 1.85 |
| model_error_db | 1.41 | 1.18 | 1.63 | 1.71 / 1.44 / 1.85 |
| sizing_point_error_db | 3.45 | 3.64 | 3.21 | 3.75 / 3.89 / 3.43 |

- The noise_model row (1.76 dB, tt only) is met after extraction with 0.35 dB to spare. `signoff run signoff/first_integrator.toml --only spec` read the same 1.41 dB. The schematic at fast misses it by 0.09 dB, as design information.
- Each extracted run took 36 to 40 s on one core, the schematic runs 9 to 18 s.
- The schematic at slow needs gmin stepping for its operating point. With current sources on the switch replicas Newton fell back on a transient there, which left the outputs 0.2 V apart, and the deck stopped.

### Hand comparisons

- In band. F ln(8000/500) at the 1 kHz density plus S_w x 7500 Hz gives 8.79e-11 V2 at tt after extraction against the integral's 8.59e-11 V2 (0.10 dB), and the same 0.10 to 0.11 dB at every corner. The fitted flicker falls a little faster than 1/f.
- Sampled. S_w (pi/2) f_cl gives 1.450e-8 V2 at tt after extraction against 1.732e-8 V2 across Cs (0.77 dB), 0.65 to 0.79 dB over the corners and 0.76 to 1.08 dB on the schematic.

### Where the model misses

The sampled term is the worst at every corner. At tt after extraction its 1.41 dB splits into 0.64 dB of white density and 0.77 dB of noise bandwidth.

- White density. In the tt schematic operating point the pair's gm is 91.1 uS per side and the loads' 46.8 uS (load ratio 0.51). At 1 MHz, without its flicker, the pair's thermal noise gives gamma = 0.76 against the model's 2/3, and the loads add 0.66 of the pair's noise where the model adds 0.5. The white density is thus 1.27 times 8kT/gm1 against the model's 1.0 (1.0 dB). The model's chain reads gm1 at 83.2 uS, 9 percent low, since f_cl / beta lies below gm1/(2 pi Cc), and that takes back 0.4 dB.
- Noise bandwidth. A flat density through the transfer to Cs integrates 2.0 dB below (pi/2) f_cl. The switches' resistance with Cs cuts the band (29 MHz on the P half, 48 MHz on the N half), while the summing node's own transfer up to 1 GHz reads 0.6 dB above the single pole. The input density rises above 1 MHz, and this adds 2.8 dB. In the tt schematic Rz gives 20 percent of the summing node's density at 10 MHz and 45 percent at 100 MHz, with the second-stage sinks and drivers. The single pole misses both the switches' filtering and the noise of Rz and the second stage, which nearly cancel.
- Flicker. The pair gives 72 percent of the 1 kHz density and the PMOS loads the rest, which the model leaves out. The pair alone reads 149.6 nV/rtHz at 1 kHz, 0.72 dB below the model's coefficient, which takes the kit notes' 57.5 nV/rtHz for 160 um2 at about 30 uA. Our pair devices carry 6.9 uA each. The two errors leave the term 0.61 dB high at tt. The PMOS flicker in the kit falls as 1/f^1.15, the NMOS as 1/f.
- Sizing point. The built OTA has Cc = 0.5 pF where the model sized 0.8 pF, so its sampled variance is 0.8/0.5 times the model's point (2.0 dB) before any of the above. The OTA's sampled term in band is 1.73e-8/128 = 1.35e-10 V2 at tt after extraction, against the model report's 6.11e-11 V2 (96.7 dB alone). In the model's budget this term alone lowers the total SNR by about 0.3 dB.

## Noise gain to the input

The plan refers the OTA's low-frequency noise to the modulator input with a gain of 1, and a first budget had used (Ci + Cs + Cp)/Cs. benches/noise_gain.sp tells the two apart in a switched run. It clocks the integrator of netlist/ota_bench.spice (Cs = 1 pF, Ci = 4 pF, 0.17 pF of wiring and the 0.5 pF load per side) at 2.048 MHz with two non-overlapping phases and a 1 mV sine at fs/256 in series with the OTA's INP pin. D is held high and each half's input sits at its DAC level, so only the sine's charge moves the state. An ideal reset ties the summing nodes to VCM and to the outputs until phase 1 of the first clock, and the record is the next 256 clocks, one period of the sine.

The deck reads the differential output where each phase 2 starts to open and splits every change of it into

    change[n] = g (Cs/Ci) s[n] + h (s[n] - s[n-1]) + drift

with s the difference of the two summing nodes. Projections on the sine and on its cosine over the whole period give g, the gain to the modulator input, and h, the direct term that the held output shows and that is not integrated. The drift projects on neither. The deck prints g as noise_gain, h as direct_gain, and pin_ratio, the part of the sine that stands between the summing nodes. It stops without a gain when a held output leaves 0.85 V to 2.45 V, when the sine is zero or pin_ratio is more than 10 percent off 1, or when the transient ends early.

For this integrator the plan's reading gives g = 1 and h = 1 + Cp/Ci = 1.042, and the withdrawn one gives g = (Ci + Cs + Cp)/Cs = 5.17.

| run | OTA | switches | noise_gain | direct_gain | pin_ratio | drift per clock (uV) | residual rms (uV) |
|---|---|---|---|---|---|---|---|
| tests/test_bench_noise_gain.py | stand-in | ideal, 1 kOhm | 1.0000 | 1.0417 | 0.9996 | 0.00 | 0.0003 |
| committed deck, schematic at tt | netlist/ota.spice | ideal, 1 kOhm | 1.0000 | 1.0417 | 0.9999 | -0.01 | 0.0003 |
| scratch copy, schematic at tt | netlist/ota.spice | network_tg, network_refp_switch, network_refn_switch | 1.021 | 1.014 | 0.990 | 0.27 | 1.6 |
| the same with reltol=1e-5 | netlist/ota.spice | the same | 1.021 | 0.997 | 0.990 | -0.15 | 1.5 |
| the same with a 4 mV sine | netlist/ota.spice | the same | 1.013 | 1.036 | 0.998 | 0.43 | 1.7 |

- The circuit follows the plan's reading. The gain to the input reads 1 within 0.003 percent with ideal switches and within 2.1 percent with the transistor switches, against 5.17 for the withdrawn factor.
- h carries the wiring alone on both OTAs with ideal switches. The sine sits outside the pins, which move together, so the OTA's input capacitance takes the same charge on both sides and adds nothing to h.
- With the transistor switches g stays at 1.021 when reltol drops tenfold, but h moves by 0.017, so h is good to about 2 percent there. The residual does not grow with the sine, and the 4 mV sine brings g and pin_ratio closer to 1. We did not trace the excess of 1 to 2 percent further. Charge injection that follows the summing-node voltage and the 10 uV by which the summing nodes miss the 1 mV sine are candidates, neither of them checked.
- The schematic rows ran the deck with the kit's tt models and the configuration's ngspice options, as the schematic runner of tests/benchkit.py writes them, but outside the runner, since the runner stops a run after 120 s. The ideal-switch run took 4.8 minutes on one core.
- The transistor-switch copy replaces each ideal switch of the integrator by the cell of netlist/ota_bench.spice that loopgain uses, with complementary phases from ideal sources, and keeps the ideal reset. Its three runs took 6.5, 13 and 8.6 minutes in the order of the table.
- The unit tests run the deck on the stand-in. Cs doubled in a copy of the deck reads 2.00, Ci doubled reads 0.50, and 1 mV between the P half's input and its DAC level shows as 250 uV of drift and leaves the gain at 1. The deck stops with the sine zero or off the pins, with pin_ratio 0.89 but not 0.91, and with a held output 5 mV past either swing edge but not 5 mV inside it.

## Settling

benches/settling.sp runs the extracted bias and OTA in the integration network of netlist/ota_bench.spice, now clocked. Each half has its phase-1 gates (PH1D on the input, PH1 from the summing side of Cs to VCM), its phase-2 gates (PH2D on the DAC side, PH2 to the summing node) and two D-selected DAC switches, a PMOS to REFP and an NMOS to REFN. D high gives the INP half REFP and the INN half REFN. The Cs, Ci, wiring and 0.5 pF load capacitors are the cap_cmim of loopgain, and CMFB_OUT is joined to CMFB_IN as in first_integrator. The phases, D and the input come from ideal sources with 1 ns edges, scaled from a clock supply of their own. benches/settling_schedule.py holds the phase table of the plan and writes the sources into benches/settling_stimulus.spice, which `make` rebuilds and signoff holds equal to the committed file.

- Until 50 ns the deck shorts each Ci and gives each summing node 1 MOhm to VCM, with phase 1 on, so the state starts at zero. Newton still landed on the state with the pair off at fast after extraction, so the deck searches its operating point with `optran`, a pseudo-transient from the hints, which found the running state at every corner (R21). signoff notes that this operating point came from ngspice's transient fallback, and the guards below are what hold it.
- The start is held to its guards before the transient. The output and summing-node common modes must lie within 0.1 V of VCM, the outputs within 0.1 V of each other, and the OTA's TAIL above 0.3 V. A start that misses them writes its values and runs no transient, and the post script prints the failed step (settle_ns 1000, step_error_pct 100, slew 0), so a dead amplifier fails the row rather than voiding the run (R19).
- Sixteen clocks at zero input with D alternating come first. Then one transient runs the three full-scale steps of 0.75 V, each with its phase 2 stretched to 1 us and its start set by clocked cycles: through zero (-0.375 V to +0.375 V), to the swing edge (+0.85 V to +1.6 V) and from it (+1.6 V to +0.85 V). The run is 12.65 us, 25.9 clock periods (R22).
- The post script benches/settling_figures.py reads each step from the 50 percent point of PH2. settle_ns is the worst of the three last entries into a band of 0.75 mV around the value 1 us later, and a step more than 2 percent off 0.75 V reads 1000 ns. slew_v_per_us is the least of the three largest 2 ns rates in the step's direction, counted after the output has passed its pre-step value for the last time (R23), and slew_mean_v_per_us the least mean rate between 30 and 70 percent of the step. It also prints the step error and the wrong-way kick of each step, and the output and summing-node common modes from VCM at the end of the last phase 2 that is not stretched.
- Own rows hold the step error to 2 percent and the two common modes to 50 mV and 100 mV.

Figures from `signoff sim signoff/first_integrator.toml settling --corner tt,slow,fast` on this release's content, extracted with wire resistance.

| figure | tt | slow | fast |
|---|---|---|---|
| settle_ns, worst of three | 170.3 | 232.9 | 104.1 |
| through zero, to the edge, from the edge (ns) | 129.1, 168.4, 170.3 | 220.5, 232.9, 228.5 | 104.1, 103.5, 103.8 |
| slew_v_per_us, least of three | 29.1 | 16.7 | 47.7 |
| slew_mean_v_per_us, least of three | 23.5 | 13.6 | 39.2 |
| ITAIL/Cc with 50 fF of wiring across Cc (V/us) | 26.0 | 17.1 | 39.4 |
| step_error_pct, worst | 0.014 | 0.016 | 0.017 |
| kick, wrong way (V) | 0.71 | 0.71 | 0.69 |
| output_cm_offset_mv | 3.6 | 5.2 | 4.7 |
| summing_cm_offset_mv | 1.9 | 2.8 | 0.4 |

- The settling row (200 ns) is missed at slow by 33 ns and met at tt and fast. The slew stretch row (50 V/us) is missed at every corner.
- At slow the step to the edge goes as follows. The DAC edge kicks the differential output 0.71 V the wrong way through Ci. The OTA is back at its start after 39 ns, reaches 99 percent of the step at 94 ns, overshoots by 170 mV at 121 ns and rings into the band at 183 ns. A hump of 1.0 mV at 213 ns then holds it out of the band until 233 ns. At tt and fast the overshoot is 120 to 146 mV, and the late hump of 0.8 to 2.7 mV decides the last entry there too.
- The slew follows the first stage. The tail's 14.3, 10.3 and 19.7 uA (3 times ITAIL at the core currents of doc/bias.md) into 0.55, 0.60 and 0.50 pF per side give ITAIL/Cc of the table, within 12 percent of the largest rate at tt and slow and of the mean rate at fast. The largest 2 ns rate at fast reads 21 percent above ITAIL/Cc.
- The summing nodes hold their common mode through the switched Cs alone once the reset opens, 2.8 mV from VCM at worst.
- The one-pole model of the plan, run from the time the output passes its start (kick recovery, then slew at the measured rate down to the knee SR tau and a tail with tau = 1/(2 pi f_c) from loopgain's crossover), gives 101, 133 and 79 ns for the step through zero against 129, 221 and 104 ns. It leaves out the overshoot after the slew and the late hump, which take 22 to 40 percent of the time.

### Step control and cost

We chose the step once at tt after extraction, against runs limited to 0.2 ns. Each run below ran alone on two cores (taskset) of the 8-core machine with other runs on the other cores, from a copy of one signoff run folder.

| step limit | solver | wall time (s) | per clock (s) | settle_ns | slew_v_per_us |
|---|---|---|---|---|---|
| 0.2 ns | default | 1,155 | 44.6 | 170.14 | 29.13 |
| 0.2 ns | KLU | 518 | 20.0 | 170.15 | 29.12 |
| 1 ns | default | 354 | 13.7 | 170.21 | 29.12 |
| 1 ns | KLU | 168 | 6.5 | 170.24 | 29.12 |
| 5 ns | KLU | 79 | 3.1 | 171.49 | 29.50 |
| 20 ns | default | 152 | 5.9 | 177.80 | 29.00 |
| 20 ns | KLU | 71 | 2.7 | 177.80 | 29.26 |

- The deck uses a 1 ns limit with KLU, 0.1 ns and 0.02 percent from the fine runs. Runs with KLU limited to 0.2 ns at slow and fast, from copies of the signoff run folders, read 232.81 and 104.07 ns and 16.73 and 47.75 V/us, within 0.08 ns and 0.03 percent of the deck's figures. KLU and the default solver agree within 0.1 ns at both limits, the comparison that the kit's warning on KLU asks for. A 5 ns limit keeps within 2 ns and 2 percent at tt by 0.7 ns and 0.7 percent only.
- A 20 ns limit leaves the step to ngspice's truncation-error control and the breakpoints of the sources, and it reads 7.7 ns late, because the late hump grazes the band and the coarse points move its last entry.
- The sndr bench must run 5,120 clocks a corner. At 6.5 s a clock that is 9.2 hours a corner on one core, and even at the 2.7 s of the coarsest run 3.8 hours. The 8 minutes a corner of the plan's CI budget would need under 0.1 s a clock, 27 times less than the cheapest run here. The sndr bench cannot run the extracted transistor integrator over its record in CI, and its plan must change before it is built.
- As a second measurement, ngspice's own `meas ... when ... cross=last` on the same quantity in a second run of the deck read 129.03, 168.35 and 170.23 ns at tt, against 129.03, 168.34 and 170.24 ns from the post script.

### The tail fault

tail_mirror_halved (tests/faults/tail_mirror_halved.patch) gives the tail 3 units over its 2-unit diode instead of 6 in the sizing table, so the tail and its cascode both halve in the schematic and the layout. The patched GDS builds and extracts.

- Prediction, recorded before the fault's bench ran. The tail then carries 1.5 times ITAIL, 0.75 a side, which the fixed loads (3 units on the 2-unit IPLOAD diode at 0.5 times the core current) already take, so the CMFB loads get no share. The bias's IPLOAD/ITAIL ratio is 0.502, 0.500 and 0.504 at tt, slow and fast, and the tail's drain sits below its diode's, so the balance tips against the pair at every corner. The first stage rises, the drivers turn off and both outputs fall to ground, with the summing nodes following through the reset. No working point at any corner (R19).
- Result. The start guard trips at all three corners on the schematic and after extraction, with the outputs at 4.3 to 5.0 mV, TAIL below 0.3 mV and CMFB_IN 0.06 to 0.47 V below VDD after extraction. With both inputs forced at VCM in a scratch operating point the outputs stay at ground, so this is no dead Newton state.
- In the fault run of `signoff run` the post script printed settle_ns 1000, step_error_pct 100 and the outputs 1.645 V below VCM at all three corners. signoff still counts no catch, because the settling row fails at slow without the fault too. The fault stays in signoff/pending as `first_integrator:faults:tail_mirror_halved` until the redesigned OTA meets the row.

## Weaknesses

- Settling misses its row at slow by 33 ns, and slew misses its stretch row at every corner (section Settling). The late hump of about 1 mV grazes the 0.75 mV band at every corner, so settle_ns jumps by tens of ns with small changes, as the 20 ns step limit showed.
- The model sized Cc = 0.8 pF with gm/Id = 9 and predicted 125, 158 and 99 ns. Our pair runs near gm/Id = 13 and we chose Cc = 0.5 pF, so the model's settling and halved-tail figures do not describe this OTA, and we did not rerun the model with our sizes.
- The common-mode margin at fast is 52.1 degrees, 7.1 degrees above its row.
- gbw_mhz is read with the 0.5 pF next-stage load alone and lies above the Rz zero, so it is not the model's gm1/(2 pi Cc). The loop's crossover over beta (about 0.75) is the closer figure, 18 to 26 MHz after extraction.
- The output common mode sits 6 to 12 mV below VCM after extraction (cm_miss_mv), set by the CMFB amplifier's low gain against the small mismatch between the tail current and the loads. The tail diode is not cascoded, so its drain sits higher than the tail's.
- The CM return ratio depends on the bench's reset path. With the 1 GOhm across Ci alone (schematic, before the tail had its cascode), and with 10 MOhm to VCM after extraction at slow, it turned its sign at low frequency, and the OTA's input-to-output common-mode gain with the CMFB open rose from 26 dB to 39 dB at slow with extraction. The settling bench shows the switched integrator holding the summing nodes' common mode within 2.8 mV of VCM without that path.
- Newton at slow needs the hints and the abstol above, and the hints are fixed levels of the three corners. A crossing may need its own.
- The cell has no VCN and VCP ports, against the issue's port list (see Ports).
- Magic extracts each rppd body as a node of its own with capacitance only. A lone kit rppd PCell does the same, so the resistor primitive is not the cause, and nothing was mended. With "rc" the kit's rppd model drops part of its body capacitance (postsim=1) while Magic's body node keeps it, about 0.56 fF for each segment 1 um wide.
- The layout couples O1P to O1N by 26.7 fF, TAIL to ITAIL by 15.7 fF and ZP to OUTP by 50 fF through wiring. The P and N nodes match within 2.7 percent.
- The noise model misses the white density by 0.4 to 1.0 dB and the noise bandwidth by about 0.8 dB, and the two add to 1.41 dB at tt against the row's 1.76 dB (section Noise). The schematic at fast reads 1.85 dB. The built OTA's smaller Cc doubles the sampled OTA term against the model's sizing point.
- Mismatch runs only in psrr. The crossings are not run.
