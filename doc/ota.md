# OTA

`ota` is the fully differential two-stage Miller amplifier of the first integrator, with a continuous-time CMFB. An NMOS pair drives PMOS loads, PMOS common-source drivers with NMOS current-sink loads form the second stage, and each side is compensated by a cap_cmim Miller capacitor in series with an rppd nulling resistor. The bias block feeds it four reference currents. All sizes live in orchardcells/sizing/ota.toml, which the Hdl21 generator (orchardcells/schematic/ota.py) and the klayout.db generator (orchardcells/blocks/ota.py) both read.

## Circuit

- The pair is 4 units of 5/2 per side (20/2, 40 um2 a device, the model's area), drawn as one common-centroid pair.
- The tail is a self-biased cascode. ITAIL runs through a 103 kOhm rppd resistor into a diode of 2 units of 8/2, and the drop across the resistor sets the cascode gates above the tail gate. 6 tail units and 6 cascode units of 8/2 give 3 times ITAIL, 14.3 uA at tt.
- Each first-stage side has 6 PMOS load units of 2/2. Three mirror the IPLOAD diode (fixed part), three take their gate from CMFB_IN.
- The second stage has 2 driver units of 10/1 per side and 16 NMOS sink units of 2/2 per side, mirrored from a 1-unit ILOAD diode (16 times ILOAD, 76.2 uA at tt).
- Each Miller capacitor is 10 units of about 50 fF (0.5 pF) in series with 5 rppd segments of 1 x 10 um (13.2 kOhm). The top plate faces the resistor.
- The CMFB senses the outputs through 21 rppd segments of 0.5 x 50 um per side (536 kOhm), each shunted by 2 units (100 fF). An NMOS pair of 8/2 devices compares SENSE with VCM, on a tail of twice ICMFB, with a 2-unit PMOS diode on each side. The diode on the SENSE side is CMFB_OUT. A rise of the output common mode raises the current into that diode, pulls CMFB_OUT down, turns the CMFB loads up and the outputs down.
- Every group is one primitive with its dummies and its guard ring. The pair, the drivers, the CMFB pair and the CMFB diodes are common-centroid pairs, the mirrors are interdigitated rows, and the capacitors sit in one common-centroid cap_cmim array with a ring of dummy units.
- The channel's VDD and VSS tracks are 4 um of Metal4, the signal tracks 0.6 um. With 1.2 um supply tracks the drivers' current closed a positive common-mode loop through the VDD wiring (section Redesign for slew).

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
- Second stage. Settling sets its current, not the phase margin. The step starts with a kick the wrong way through Ci, and the falling output has only its class-A sink, so the sink current decides how fast the outputs' common mode returns. We first sized 16 sinks on a 2-unit diode (38.1 uA a side at tt), which missed the settling row at slow by 33 ns. The redesign doubled the sink current on the same row of units (section Redesign for slew), 3.2 times the model's 23.5 uA.
- Rz. The nulling resistor was 18.5 kOhm for the first second stage. With twice the current the zero moved low and the noise bandwidth grew past the noise_model row, so Rz is 13.2 kOhm.
- Headroom (R14). The tail cascode's drain follows the pair's source, so its gate comes from the tail current itself through the bias resistor and tracks the current, not VCN. No sink in the second stage is cascoded.

## Headroom

Least drain voltage over saturation voltage (vsat of the kit's PSP model, vds - vdss) in the schematic operating point of the openloop deck, with the servo holding the outputs at the centre and at 0.85 V and 2.45 V per side. The sink row is read where its own output is low and the driver row where its own output is high, the other rows as the least over the three points. The figures come from scratch copies of the run folders of `signoff sim signoff/first_integrator.toml openloop --corner tt,slow,fast --schematic`, which printed each device's vds, vdss and vsat after each of the deck's three operating points. Every device keeps at least 0.1 V.

| device | tt | slow | fast |
|---|---|---|---|
| tail | 0.24 | 0.19 | 0.30 |
| tail cascode | 0.23 | 0.29 | 0.15 |
| first-stage loads | 0.92 | 0.97 | 0.88 |
| second-stage sink at 0.85 V | 0.58 | 0.64 | 0.52 |
| driver at 2.45 V | 0.52 | 0.29 | 0.73 |
| CMFB tail | 0.60 | 0.58 | 0.62 |

- Against the previous release's second stage the sinks lose 0.04 to 0.07 V and the drivers 0.06 to 0.11 V, since both carry twice the current. The first-stage loads gain 0.12 to 0.19 V, because the drivers' larger gate drive pulls the first-stage outputs down. The other rows moved by less than 1 mV.
- The output common mode sits 7 to 13 mV under VCM in these points, so the low edge is that much under 0.85 V and the high edge under 2.45 V.
- The openloop bench prints the tail node and the first-stage drains (tail_v, o1p_v, o1n_v) at the centre and at both edges.

## Benches

- benches/openloop.sp holds the differential output with a 0.1 Hz servo from the outputs to the input pins, CMFB closed, and reads every gain as output over the differential voltage at the OTA's own pins (R18). It prints dc_gain_db at 1 Hz, gbw_mhz where that gain crosses 0 dB with the 0.5 pF next-stage load alone, and dc_gain_edge_db, the lower of the gains with the outputs held at (0.85, 2.45) V and (2.45, 0.85) V. The gains are printed only when the servo and the CMFB held their targets (1 mV and 20 mV).
- benches/loopgain.sp closes the OTA with the integration-phase network: REFP and REFN through the extracted switch cells (doc/switches.md), the D-selected DAC cell and a PH2D switch_tg, then Cs, a PH2 switch_tg, 0.17 pF of wiring per summing node, Ci = 4 pF with 1 GOhm across it, and 0.5 pF of next-stage load, all in cap_cmim from netlist/ota_bench.spice (orchardcells/schematic/network.py). Ci follows the model's a1 = 1/4, where the issue's text has 3 pF from the plan's a1 = 1/3. Tian's double injection breaks the differential loop at the outputs and the common-mode loop between CMFB_OUT and CMFB_IN, from 10 mHz to 10 GHz.
- Each summing node of loopgain also has 1 MOhm to VCM, for the phase-1 reset. Without it Newton finds a second operating point with the pair off and both outputs at ground at every corner, and the summing nodes' common mode follows the outputs' at low frequency. The OTA's input-to-output common-mode gain with the CMFB open is 23 to 26 dB in the schematic and 28 to 39 dB after extraction at 10 Hz, so through a 1 GOhm path alone the CM return ratio turns its sign below a few Hz, a loop that the reset breaks every clock in the integrator. The path's 30 kHz corner sits more than two decades below both crossovers.
- benches/psrr.sp holds the outputs at the centre as openloop does and runs three single-point AC analyses at 10 kHz, one each with the differential stimulus, an input common-mode stimulus and the supply. It reads the differential gain at the pins, takes the servo's share (that gain times the differential voltage the servo puts on the pins) off the other two responses, and prints psrr_db (differential gain over the supply's differential response), cmrr_db, supply_dm_db and supply_cm_db, the supply's gain to the output common mode. A run whose supply response, differential or common mode, or whose common-mode-to-differential response is exactly zero stops without a figure, since the stimulus missed the cell (R5).
- benches/quiescent.sp holds the same centre and reads the current of each block from a VDD source of its own, printing bias_current_ua, ota_current_ua (CMFB included) and their sum supply_current_ua. It moves to `first_integrator` when that cell exists.
- benches/noise.sp and benches/noise_gain.sp are described in the sections Noise and Noise gain to the input, and benches/settling.sp in the section Settling.
- Newton at slow needs `.option abstol=1e-11` in loopgain (the 0.1 nA of the 1 GOhm paths) and hints on the inner nets in both decks. Without them ngspice falls back on a transient operating point that has not settled. Both decks stop with an error rather than print a figure from an operating point away from its target.

## Results

Figures from `signoff run signoff/first_integrator.toml` of this release (`make signoff`), on the netlist that Magic extracted inside signoff with parasitics = "rc": 2,281 wiring resistors and 1,536 fF of wiring capacitance, with the header "ota, extracted by Magic". The bias block beside it is now extracted with wire resistance too, and loopgain's network runs through the extracted switch cells (doc/switches.md, section In the benches, gives how far each figure moved). The schematic column comes from `signoff sim signoff/first_integrator.toml loopgain --schematic` and the same for openloop, at each corner.

| figure | tt | slow | fast | schematic tt / slow / fast |
|---|---|---|---|---|
| dc_gain_db | 81.55 | 81.18 | 81.48 | 81.58 / 81.21 / 81.52 |
| dc_gain_edge_db | 79.86 | 79.06 | 79.74 | 79.90 / 79.10 / 79.79 |
| gbw_mhz of openloop, 0.5 pF load | 33.81 | 28.09 | 40.76 | 42.69 / 33.30 / 54.96 |
| phase_margin_deg | 77.14 | 79.80 | 74.26 | 87.17 / 88.95 / 85.09 |
| crossover_mhz | 17.18 | 14.24 | 20.82 | 20.10 / 16.31 / 24.94 |
| gain_margin_db | 24.61 | 25.00 | 23.91 | 20.55 / 21.01 / 19.76 |
| cm_phase_margin_deg | 55.34 | 58.00 | 52.54 | 60.84 / 63.80 / 57.39 |
| cm_crossover_mhz | 3.96 | 3.38 | 4.68 | 4.73 / 3.99 / 5.62 |
| tail_v, centre (V) | 0.760 | 0.706 | 0.810 | |
| o1p_v, centre (V) | 2.154 | 1.853 | 2.435 | |
| output common mode, centre (V) | 1.641 | 1.637 | 1.643 | |

- dc_gain, phase_margin and cm_phase_margin of the specification are met at all three corners, and so are the own rows ota_dc_gain_edge (50 dB) and ota_gbw (the model's 11.19 MHz at slow, section Noise).
- Extraction costs about 10 degrees of differential margin and 5 degrees of common-mode margin.
- The layout measures 165.7 by 204.3 um, 33,859 um2. The 33-unit row of second-stage sinks sets its width, and the 4 um supply tracks made the channel 5.6 um taller.

## Supply current and rejection

The row psrr takes 20 fixed-seed mismatch samples at each corner after extraction. The figures below come from the `signoff run signoff/first_integrator.toml` run of this release, as minimum to maximum over the 20 samples with the mean in brackets.

| figure | tt | slow | fast |
|---|---|---|---|
| psrr_db | 93.0 to 117.4 (104.7) | 87.0 to 124.7 (101.3) | 95.5 to 117.1 (107.4) |
| cmrr_db | 92.0 to 131.4 (104.0) | 91.7 to 118.6 (104.0) | 91.8 to 131.4 (103.1) |
| supply_dm_db | -49.3 to -24.8 | -58.1 to -21.0 | -47.0 to -25.5 |
| supply_cm_db | -58.6 to -57.5 | -56.7 to -44.3 | -60.6 to -59.5 |
| dm_gain_db at 10 kHz | 67.7 to 68.5 | 65.9 to 66.7 | 69.7 to 70.2 |
| cm_miss_mv, output common mode from VCM | 0.7 to 26.8 | 0.4 to 31.0 | 3.2 to 23.6 |
| supply_current_ua, no mismatch | 205.4 | 148.7 | 281.7 |
| of which bias, ota (uA) | 29.1, 176.4 | 21.5, 127.1 | 39.2, 242.5 |

- psrr (55 dB) is met with 32.0 dB to spare at slow, and supply_current (400 uA) with 118 uA to spare at fast. The redesign for slew added 77, 55 and 105 uA at tt, slow and fast, all of it in the second stage.
- Runs of the same bench without mismatch (`--samples 0`, extracted, in the previous release with the bias extracted with capacitance only) read 133.5, 132.6 and 133.9 dB, the layout's own asymmetry. The samples bring it down by 8 to 46 dB, so the row reads mismatch, not residue.
- The slow corner holds the low tail. Its supply_cm_db reaches -44.3 dB in one sample against about -56 dB in the others, as if a device there had left saturation. We did not look into that sample's operating point. The tail and its cascode keep the least headroom at slow (section Headroom).
- The CMFB amplifier's own offset moves the output common mode by up to 40 mV in a sample (cm_miss_mv of the 300-sample run below), so psrr and quiescent allow 0.1 V there, as loopgain does, where openloop allows 20 mV without mismatch.
- KLU runs the psrr deck in 5.4 s against 10.3 s with the default solver on one sample at tt of the previous release's OTA, with psrr_db 105.063 against 105.064 dB, cmrr_db 129.837 against 129.835 dB and dm_gain_db equal to the printed digits, so the deck uses it.

`make mc` runs the psrr bench with 300 samples at each corner outside CI (`signoff sim ... --samples 300`) and writes the worst, mean and spread of psrr_db with orchardcells/views/spread.py. Its run on the previous release, the same OTA with the bias extracted with capacitance only, took 8.8 minutes with six runs at a time on the 8-core machine.

| corner | samples | worst psrr_db | worst sample | mean | sigma |
|---|---|---|---|---|---|
| tt | 300 | 91.6 | 153 | 105.3 | 6.6 |
| slow | 300 | 77.8 | 235 | 100.4 | 7.8 |
| fast | 300 | 94.5 | 153 | 108.0 | 7.0 |

- Every one of the 900 runs read a figure. Over them cmrr_db reads 88.0 dB at least, supply_cm_db -43.2 dB at most (slow), the output common mode stays within 1.610 V to 1.670 V, and cm_miss_mv reaches 40.2 mV.
- At slow the five lowest samples read 77.8, 78.6, 82.7, 83.0 and 83.1 dB. The previous release's OTA read 93.7, 77.4 and 96.3 dB worst over the same seeds, so the redesign moved the worst sample by less than the spread.

## Faults

The miller_cap_halved patch gives each Miller capacitor 5 units instead of 10 in the sizing table, and the fault rebuilds the netlists and the GDS. Before the fault ran on the redesigned OTA we ran the patched schematic through benches/loopgain.sp with `signoff sim --schematic` at each corner, and predicted the extracted fault run by the shift that extraction had given variant 3 (section Redesign for slew), -14.5 degrees of differential and -5 degrees of common-mode margin.

| corner | phase margin, schematic | predicted after extraction | extracted fault run | CM phase margin, schematic | predicted after extraction | extracted fault run |
|---|---|---|---|---|---|---|
| tt | 67.4 | 52.9 | 57.4 | 48.0 | 43.0 | 38.9 |
| slow | 69.9 | 55.4 | 60.1 | 51.2 | 46.2 | 41.7 |
| fast | 64.6 | 50.1 | 54.6 | 44.5 | 39.5 | 36.1 |

Margins are in degrees, and the extracted column comes from the fault runs of `signoff run signoff/first_integrator.toml` of this release, with the bias extracted with wire resistance and the extracted switch cells. The previous release's runs read 57.3, 60.01 and 54.5 degrees and 39.0, 41.8 and 36.2 degrees common mode.

- miller_cap_halved must fail spec:phase_margin. It is caught at tt and fast. At slow the halved Cc reads 60.10 degrees and passes by 0.10 degree. The extraction cost the halved OTA about 10 degrees, not the 14.5 we took from variant 3, so our differential prediction was 4.4 to 4.6 degrees low, and the common-mode one 3.3 to 4.4 degrees high.
- On the schematic the halved Cc keeps 64.6 to 69.9 degrees and would survive everywhere, so the catch rests on the extraction, as in the previous release (R15). The redesign made this thinner, since the doubled second stage lifts the halved margin.
- miller_cap_halved_cm applies the same patch and must fail spec:cm_phase_margin, since the Miller capacitors compensate the common-mode loop too. It is caught at all three corners, 3.3 to 8.9 degrees under the row.
- Before the redesign for slew the same patch read 53.4, 56.0 and 50.7 degrees and 35.4, 38.5 and 32.3 degrees common mode.
- tail_mirror_halved halves the first-stage tail and must fail spec:settling. Its prediction and runs are in section Settling, under The tail fault.

## Noise

benches/noise.sp runs .noise on the bias block and the OTA, instantiated as in loopgain, in the integration-phase network at D high. Every figure refers to a 0 V source in series with the OTA's INN pin, so the network's gain from the DAC or the input source never enters (R16). The network keeps its capacitors, but the bench counts the noise of the OTA and the bias alone.

- Each switch is a resistor with noisy=0, set at the operating point to the on-resistance that a replica at its node's level reads with 1 mV across it. The replicas are the extracted switch cells (doc/switches.md), and their readings are in the section Switch noise. The switches' own noise is read apart from the OTA's, in that section.
- The 1 GOhm across Ci and the 1 MOhm reset path carry noisy=0 too. In the tt schematic run their noise, switched on, moved no point of the density by more than 0.2 percent, since the OTA's gain holds the summing node. The switches as noisy resistors raised the density at 1 MHz from 22.1 to 25.2 nV/rtHz.
- The deck's output is the differential voltage across the two Cs. When PH2 opens, Cs leaves the summing node with its own charge, so that voltage is what the integrator samples. Below the corner of the switches and Cs it equals the summing node's. The summing node itself had not rolled off at 10 GHz in a scratch run at tt after extraction, where the pair's induced gate noise holds its density. Its integral to 10 GHz read 2.85e-8 V2 with the last point's f S at 4.4 percent of it.
- The deck runs five .noise sweeps, the OTA's and one for each switch path. At fast ngspice went through dynamic gmin stepping before each sweep in some runs and not in others, and the extractions of the bias block and the OTA differed between those runs in the numbering and order of their wire-resistor nodes, with the same set of resistor values. With the stepping the deck took 118 and 119 s alone on an idle core (`signoff sim signoff/first_integrator.toml noise --corner fast`, once on a clean clone of a04bc0e and once on one of 01cce45), without it 59 s in the two-core CI of 01cce45, and the figures agreed to four digits. With 2 minutes the fast run of the 8-core CI of a04bc0e was stopped before its last sweep, so the bench has 5 minutes.

The post script benches/noise_figures.py reads the deck's densities and transfers and prints the figures. It fails on a missing, empty or garbled file, an unparsed line, a density across Cs that has not rolled off by 10 GHz, and an input density that white plus flicker misses by more than 2 percent.

- The input density is fitted with S_w + F (1 kHz/f)^slope from 500 Hz to 1 MHz. Above 1 MHz the second stage and Rz raise it.
- The in-band figure integrates the input density from 500 Hz, the first bin of the 4096-cycle record, to 8 kHz.
- The sampled variance integrates the white share of the density across Cs over the whole sweep, 1 Hz to 10 GHz.
- The model's terms come from `ota_noise_terms` in the model (orchardcells/model/point.py) for the built OTA, with Cc = 0.50 pF and 40 um2 per pair device from the sizing table, beta = 0.755 and the corner's temperature. GBW is the summing node's measured closed-loop bandwidth f_cl over beta, the figure that the model's noise bandwidth (pi/2) beta GBW stands for, and gm1 = 2 pi GBW Cc as in the model.
- model_error_db is the worst of the four ratios in dB of power. sizing_point_error_db is the same against the model at its own sizing point (Cc = 0.8 pF, 13.54 MHz at tt, with the model's corner factors), a figure without a row.

Figures of the noise bench in `signoff run signoff/first_integrator.toml` of this release, on the extracted cells, and of `signoff sim signoff/first_integrator.toml noise --corner tt,slow,fast --schematic` with the switch cells of this release. Densities are in nV/rtHz, the in-band and sampled figures in uV rms, and the errors are measured over model.

| figure | tt | slow | fast | schematic tt / slow / fast |
|---|---|---|---|---|
| closed_loop_mhz | 19.83 | 15.92 | 24.82 | 20.06 / 15.94 / 25.46 |
| loop_product_mhz, \|T\| f at 1 MHz | 20.03 | 16.08 | 25.08 | 21.63 / 17.25 / 27.30 |
| gbw_mhz, closed_loop_mhz over beta | 26.27 | 21.09 | 32.89 | 26.57 / 21.13 / 33.74 |
| gm1_us of the model's chain | 82.5 | 66.3 | 103.3 | 83.5 / 66.4 / 106.0 |
| white_density_nv | 21.61 | 20.59 | 22.00 | 21.55 / 20.54 / 21.94 |
| model_white_density_nv | 20.04 | 19.72 | 19.57 | 19.93 / 19.70 / 19.32 |
| flicker_density_1khz_nv | 174.7 | 156.6 | 189.5 | 174.8 / 156.6 / 189.6 |
| model_flicker_density_1khz_nv | 162.6 | 162.6 | 162.6 | 162.6 |
| flicker_slope | 1.035 | 1.035 | 1.038 | 1.035 / 1.035 / 1.038 |
| in_band_rms_uv | 9.28 | 8.34 | 10.04 | 9.28 / 8.34 / 10.04 |
| model_in_band_rms_uv | 8.74 | 8.73 | 8.73 | 8.74 / 8.73 / 8.73 |
| sampled_rms_uv | 132.9 | 114.2 | 148.4 | 138.6 / 118.6 / 152.7 |
| model_sampled_rms_uv | 111.9 | 98.6 | 122.2 | 111.9 / 98.6 / 122.2 |
| white_density_error_db | 0.65 | 0.38 | 1.02 | 0.68 / 0.36 / 1.11 |
| flicker_density_1khz_error_db | 0.62 | -0.33 | 1.33 | 0.63 / -0.33 / 1.33 |
| in_band_error_db | 0.52 | -0.40 | 1.21 | 0.53 / -0.40 / 1.22 |
| sampled_error_db | 1.50 | 1.28 | 1.69 | 1.86 / 1.60 / 1.94 |
| switch_error_db | 0.02 | 0.02 | 0.02 | 0.03 / 0.03 / 0.02 |
| model_error_db | 1.50 | 1.28 | 1.69 | 1.86 / 1.60 / 1.94 |
| sizing_point_error_db | 3.54 | 3.73 | 3.27 | 3.90 / 4.06 / 3.52 |

- The noise_model row (1.76 dB, tt only) is met after extraction with 0.26 dB to spare, against 0.22 dB in the previous release, whose schematic switch replicas read 2 to 4 percent lower. The schematic misses it by 0.10 dB at tt and 0.18 dB at fast, as design information.
- The own row ota_gbw reads gbw_mhz of this bench, the model's own GBW, and keeps 9.9 MHz over the model's 11.19 MHz at slow. openloop's gbw_mhz, the unity-gain frequency with the 0.5 pF load alone, lies above the Rz zero and reads 28.30 MHz at slow, so it is printed without a row.
- The schematic at slow needs gmin stepping for its operating point. With current sources on the switch replicas Newton fell back on a transient there, which left the outputs 0.2 V apart, and the deck stopped.

### Hand comparisons

- In band. F ln(8000/500) at the 1 kHz density plus S_w x 7500 Hz gives 8.82e-11 V2 at tt after extraction against the integral's 8.62e-11 V2 (0.10 dB), and the same 0.10 to 0.11 dB at every corner and on the schematic. The fitted flicker falls a little faster than 1/f.
- Sampled. S_w (pi/2) f_cl gives 1.454e-8 V2 at tt after extraction against 1.766e-8 V2 across Cs (0.84 dB), 0.67 to 0.90 dB over the corners and 0.83 to 1.24 dB on the schematic.

### Where the model misses

The sampled term is the worst at every corner. At tt after extraction its 1.50 dB splits into 0.65 dB of white density and 0.84 dB of noise bandwidth. The analysis below was made on the previous release's OTA, whose first stage is the same, when the split read 0.64 and 0.77 dB. The doubled second stage adds its share of the noise bandwidth, which Rz's 5 segments brought back from 2.13 to 1.86 dB on the schematic (section Redesign for slew).

- White density. In the tt schematic operating point the pair's gm is 91.1 uS per side and the loads' 46.8 uS (load ratio 0.51). At 1 MHz, without its flicker, the pair's thermal noise gives gamma = 0.76 against the model's 2/3, and the loads add 0.66 of the pair's noise where the model adds 0.5. The white density is thus 1.27 times 8kT/gm1 against the model's 1.0 (1.0 dB). The model's chain reads gm1 at 83.2 uS, 9 percent low, since f_cl / beta lies below gm1/(2 pi Cc), and that takes back 0.4 dB.
- Noise bandwidth. A flat density through the transfer to Cs integrates 2.0 dB below (pi/2) f_cl. The switches' resistance with Cs cuts the band (29 MHz on the P half, 48 MHz on the N half), while the summing node's own transfer up to 1 GHz reads 0.6 dB above the single pole. The input density rises above 1 MHz, and this adds 2.8 dB. In the tt schematic Rz gives 20 percent of the summing node's density at 10 MHz and 45 percent at 100 MHz, with the second-stage sinks and drivers. The single pole misses both the switches' filtering and the noise of Rz and the second stage, which nearly cancel.
- Flicker. The pair gives 72 percent of the 1 kHz density and the PMOS loads the rest, which the model leaves out. The pair alone reads 149.6 nV/rtHz at 1 kHz, 0.72 dB below the model's coefficient, which takes the kit notes' 57.5 nV/rtHz for 160 um2 at about 30 uA. Our pair devices carry 6.9 uA each. The two errors leave the term 0.61 dB high at tt. The PMOS flicker in the kit falls as 1/f^1.15, the NMOS as 1/f.
- Sizing point. The built OTA has Cc = 0.5 pF where the model sized 0.8 pF, so its sampled variance is 0.8/0.5 times the model's point (2.0 dB) before any of the above. The OTA's sampled term in band is 1.766e-8/128 = 1.38e-10 V2 at tt after extraction, against the model report's 6.11e-11 V2 (96.7 dB alone). In the model's budget this term alone lowers the total SNR by about 0.3 dB.

### Switch noise

The same deck reads the switches' kT/C on copies of each side's Cs with its extracted switch cells on, apart from the OTA, as the integrator holds them when a phase ends.

- Phase 1. Cs runs through a switch_tg to an input at VCM and through another to VCM.
- Phase 2. Cs runs through the D-selected DAC cell and a switch_tg to its side's reference, and through the summing-node switch_tg to a summing node held at VCM. The OTA's share of phase 2 is the sampled term above.
- .noise reads the voltage across the capacitance inside the kit's cap_cmim, past its 55 mOhm series resistor. Across the terminals, that resistor's flat density added 5 percent to the integral up to 1 THz in a scratch run at tt on the schematic switches. The sweep runs from 1 Hz to 100 GHz.
- The post script integrates each density over the sweep and compares it with kT/Cs in closed form, with Cs from the kit's area and edge terms of cap_cmim (1.0005 pF at tt, the area term times 1.1 at slow and 0.9 at fast) at the corner's temperature. switch_kt_c_error_pct is the worst of the four departures, and the own row switch_kt_c holds it to 10 percent.
- Below the corner of Cs and its path, Cs sees the path's whole 4kTR. The post script prints that R beside the sum of the replicas along the path, which tells whether the kit gives an on hv switch its thermal noise.
- The in-band switch term is the four variances over OSR, the sides and phases uncorrelated. It joins the noise_model row's worst ratio against the model's 4kT/(Cs OSR), with the model's Cs of 1 pF times its corner factor.

Figures of the noise bench in `signoff run signoff/first_integrator.toml` of this release, on the extracted cells.

| figure | tt | slow | fast |
|---|---|---|---|
| kT/Cs in closed form (uV rms) | 64.36 | 54.10 | 74.07 |
| phase 1, P and N (uV rms) | 64.58 | 54.26 | 74.33 |
| phase 2, P (uV rms) | 64.45 | 54.17 | 74.22 |
| phase 2, N (uV rms) | 64.56 | 54.26 | 74.30 |
| switch_kt_c_error_pct, worst in power | 0.70 | 0.59 | 0.69 |
| Cs of the network by AC (pF) | 1.0005 | 1.0995 | 0.9015 |
| switch_in_band_rms_uv | 11.41 | 9.59 | 13.13 |
| model_switch_in_band_rms_uv | 11.38 | 9.56 | 13.10 |
| switch_error_db | 0.02 | 0.02 | 0.02 |

On-resistance of each extracted switch cell at its node's level, with the schematic replicas of the previous release at tt beside it.

| switch (kOhm) | tt | slow | fast | schematic tt |
|---|---|---|---|---|
| switch_refp at REFP | 2.14 | 2.08 | 2.21 | 2.10 |
| switch_tg at REFP | 2.13 | 2.08 | 1.58 | 2.09 |
| switch_refn at REFN | 1.01 | 0.92 | 1.04 | 0.97 |
| switch_tg at REFN | 1.01 | 0.93 | 1.04 | 0.97 |
| switch_tg at VCM | 1.39 | 1.76 | 1.25 | 1.36 |

- Every path's low-frequency density reads 0.5 to 1.2 percent above 4kT times the sum of its replicas, so the kit's model gives an on hv switch its thermal noise to that margin at all three corners. We kept the transistor cells and need no resistor stand-in.
- The extracted cells read 1.7 to 4.2 percent above the schematic replicas at tt. We take that for the wire resistance of their taps and did not check it.
- The input switch is read at VCM alone. kT/Cs does not depend on Ron, and the resistor cases of the tests (500 Ohm and 20 kOhm) read within 1 percent, so the swing's higher Ron at 0.85 V and 2.45 V changes the corner, not the integral.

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

benches/settling.sp runs the extracted bias, OTA and switch cells in the integration network, now clocked. Each half has its phase-1 gates (PH1D on the input, PH1 from the summing side of Cs to VCM), its phase-2 gates (PH2D on the DAC side, PH2 to the summing node), all switch_tg, and two D-selected DAC cells, switch_refp to REFP and switch_refn to REFN. The B side of a cell, where its dummies sit, faces Cs on the PH1, PH1D and PH2D gates, the summing node on the PH2 gate, and the PH2D gate on the DAC cells. D high gives REFP to the half of Cs that samples INP, whose summing node is the OTA's INN pin, and REFN to the half that samples INN, so the differential state changes by a1 (Vin - Vdac) with Vdac = +1.5 V. The Cs, Ci, wiring and 0.5 pF load capacitors are the cap_cmim of loopgain, and CMFB_OUT is joined to CMFB_IN as in first_integrator. The phases, D and the input come from ideal sources with 1 ns edges, scaled from a clock supply of their own. benches/settling_schedule.py holds the phase table of the plan and writes the sources into benches/settling_stimulus.spice, which `make` rebuilds and signoff holds equal to the committed file.

- Until 50 ns the deck shorts each Ci and gives each summing node 1 MOhm to VCM, with phase 1 on, so the state starts at zero. Newton still landed on the state with the pair off at fast after extraction, so the deck searches its operating point with `optran`, a pseudo-transient from the hints, which found the running state at every corner (R21). It skips Newton's first iteration and the gmin and source stepping, for the tail fault's sake (section The tail fault). signoff notes that this operating point came from ngspice's transient fallback, and the guards below are what hold it.
- The start is held to its guards before the transient. The output and summing-node common modes must lie within 0.1 V of VCM, the outputs within 0.1 V of each other, and the OTA's TAIL above 0.3 V. A start that misses them writes its values and runs no transient, and the post script prints the failed step (settle_ns 1000, step_error_pct 100, slew 0), so a dead amplifier fails the row rather than voiding the run (R19). Where ngspice finds no operating point at all, the deck writes a start with the held flag -1 and the post script prints the same failed step without the common-mode offsets.
- Sixteen clocks at zero input with D alternating come first. Then one transient runs the three full-scale steps of 0.75 V, each with its phase 2 stretched to 1 us and its start set by clocked cycles: through zero (-0.375 V to +0.375 V), to the swing edge (+0.85 V to +1.6 V) and from it (+1.6 V to +0.85 V). The run is 12.65 us, 25.9 clock periods (R22).
- The post script benches/settling_figures.py reads each step from the 50 percent point of PH2. settle_ns is the worst of the three last entries into a band of 0.75 mV around the value 1 us later, and a step more than 2 percent off 0.75 V reads 1000 ns. slew_v_per_us is the least of the three largest 2 ns rates in the step's direction, counted after the output has passed its pre-step value for the last time (R23), and slew_mean_v_per_us the least mean rate between 30 and 70 percent of the step. It also prints the step error and the wrong-way kick of each step, and the output and summing-node common modes from VCM at the end of the last phase 2 that is not stretched.
- Own rows hold the step error to 2 percent and the two common modes to 50 mV and 100 mV.

Figures from the settling bench in `signoff run signoff/first_integrator.toml` of this release, extracted with wire resistance.

| figure | tt | slow | fast |
|---|---|---|---|
| settle_ns, worst of three | 95.7 | 125.5 | 73.2 |
| through zero, to the edge, from the edge (ns) | 94.5, 95.7, 94.1 | 123.0, 125.5, 121.9 | 72.7, 73.2, 72.5 |
| slew_v_per_us, least of three | 45.6 | 31.8 | 65.2 |
| slew_mean_v_per_us, least of three | 34.5 | 22.2 | 51.6 |
| ITAIL/Cc with 50 fF of wiring across Cc (V/us) | 26.0 | 17.1 | 39.4 |
| step_error_pct, worst | 0.016 | 0.016 | 0.017 |
| kick, wrong way (V) | 0.63 | 0.63 | 0.61 |
| output_cm_offset_mv | 7.9 | 11.0 | 6.3 |
| summing_cm_offset_mv | 0.8 | 0.2 | 1.2 |

- The settling row (200 ns) is met at every corner, with 74 ns to spare at slow. The slew stretch row (50 V/us) is met at fast and missed at tt and slow.
- At slow the step to the edge goes as follows. The DAC edge kicks the differential output 0.63 V the wrong way through Ci. The OTA is back at its start after 26 ns, reaches 99 percent of the step at 65 ns, overshoots by 17 mV at 79 ns and settles into the band by 125 ns without a later hump. At tt and fast the overshoot is 25 to 46 mV. The previous release overshot by 120 to 170 mV and left its band again with a hump of about 1 mV.
- The largest rate reads 1.7 to 1.9 times ITAIL/Cc and the mean rate 1.3 times, so the first stage's Miller bound no longer describes the slew. In the schematic scan the rate rose with the sink current at a fixed first stage. We did not find what carries the first-stage current past ITAIL during the step.
- The summing nodes hold their common mode through the switched Cs alone once the reset opens, 1.2 mV from VCM at worst. With the schematic switches it was 0.3 mV. A switch_tg whose A column stood beside PGATE alone put charge of one sign on both halves at every edge and moved it to 3.5 to 3.7 mV, and a shield between the clocks and A brought it back (doc/switches.md, section Results).
- The model's settling at the built OTA, with the measured GBW and slew, reads 66, 82 and 54 ns against the bench's 96, 125 and 73 ns (doc/model.md, section The built OTA). The model's step starts from rest, without the kick and the common-mode excursion.

### Step control and cost

We chose the step once at tt after extraction, against runs limited to 0.2 ns, on the previous release's OTA. We did not repeat the study on the redesigned OTA, whose step no longer leaves its band late. Each run below ran alone on two cores (taskset) of the 8-core machine with other runs on the other cores, from a copy of one signoff run folder.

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
- Result on the previous release's OTA. The start guard tripped at all three corners on the schematic and after extraction, with the outputs at 4.3 to 5.0 mV, TAIL below 0.3 mV and CMFB_IN 0.06 to 0.47 V below VDD after extraction. With both inputs forced at VCM in a scratch operating point the outputs stayed at ground, so this is no dead Newton state. signoff counted no catch then, because the settling row failed at slow without the fault too.
- The redesign left the tail and the first-stage loads as they were, so our prediction for the redesigned OTA, recorded before its fault ran, was the same, no working point at any corner.
- Result on the redesigned OTA. In the first fault run of `signoff run` ngspice found no operating point at all at slow. The pseudo-transient stopped with its time step too small, every node voltage of that run's extraction read nan, and no start was written, so signoff counted a run without a value and no catch. The deck now writes a start without an operating point (held flag -1), and the post script prints the failed step for it, without the common-mode offsets, which it has no values for. signoff still counts such a run as giving no value, since ngspice's own error lines stand in its log. In the second run, on an extraction whose Magic net names differ, the pseudo-transient found the state with the pair off at slow too, the start guard tripped at all three corners with the outputs at 2.9 to 3.3 mV and TAIL within 0.3 mV of ground, the post script printed settle_ns 1000, and the fault was caught.
- The first CI run of the release on six cores then failed the same way at tt, on yet another extraction, while the two-core run beside it caught the fault. The deck had tried Newton's first iteration before the pseudo-transient, and both failed there. In copies of the failing run folders the pseudo-transient alone (`optran 0 0 0 100n 10u 0`) reached the state with the pair off without an error at every corner of the two fault extractions we had kept, and Newton with gmin and source stepping before it did too, but that setting found the state with the pair off on the redesigned OTA at fast as well. The deck now runs the pseudo-transient alone. In copies of the redesigned OTA's signoff run folders at the three corners it moved settle_ns by at most 0.01 ns and slew by 0.003 V/us, and the step error at tt from 0.014 to 0.020 percent. The release's own signoff run, on a new extraction, reads the figures of section Settling.

## Redesign for slew

The OTA of the previous release settled the step to the swing edge in 232.9 ns at slow after extraction, 33 ns over the settling row (R20). We looked at its step before changing it, in a scratch copy of the schematic settling deck at slow that also wrote the first-stage outputs, TAIL, CMFB_IN and the summing nodes.

- The DAC edge kicks OUTP down and OUTN up through Ci. Cc carries the kick on to the first stage, so O1P falls, its driver turns on hard, and OUTP recovers at 36.5 V/us between 10 and 20 ns. O1N rises and turns its driver off, and OUTN has only its class-A sink (about 27 uA at slow), so it moves 3.7 V/us the wrong way over the same 10 ns and later falls at 11.3 V/us.
- The outputs' common mode therefore rises from 1.637 V to 1.911 V by 22 ns. The CMFB turns the first-stage loads up against it, the rising side slows to 3.8 V/us, and after the slew the common mode undershoots to 1.386 V at 130 ns. It stays more than 10 mV from its final value until 353 ns.
- The differential error follows the common mode back. It read 5.2 mV at 170 ns and 0.82 mV at 230 ns, the late hump of section Settling.

So the falling output's sink current sets the step, not the first stage's slew. We then ran the schematic settling deck at slow for a scan of the second stage, each point a sizing-table change.

| change against the previous release | settle_ns at slow, schematic | slew_v_per_us at slow, schematic |
|---|---|---|
| none, 16 sinks on a 2-unit diode (8 times ILOAD) | 231.8 | 16.2 |
| 20 sinks (10 times) | 178.7 | 21.6 |
| 24 sinks (12 times) | 151.4 | 27.0 |
| 28 sinks (14 times) | 131.5 | 32.2 |
| 32 sinks (16 times) | 91.4 | 36.7 |
| 32 sinks, Cc of 8 units | 116.7 | 39.2 |
| 16 sinks on a 1-unit diode (16 times) | 108.1 | 36.1 |
| 20 sinks on a 1-unit diode (20 times) | 106.2 | 42.2 |

- A lower Cc slews faster but settles later, since its phase margin falls.
- A tail of 8 or 10 units (4 and 5 times ITAIL, with the fixed loads raised to match) found no running start in the settling deck at slow. The start guard tripped with TAIL at 2 uV. We did not trace it and kept the tail.

### Variants

Variants 1, 2 and 4 were predicted from schematic runs (settling, loopgain and noise with `--schematic`) before their extraction, and variant 3 from probes of variant 2's extracted loopgain run. Variants 1 and 2 were extracted side by side, and 3 and 4 were chosen from what those two showed. The extracted figures come from `signoff sim signoff/first_integrator.toml BENCH --corner tt,slow,fast` in a clone holding the variant. Margins are in degrees, settle_ns in ns, noise_model in dB at tt (row 1.76 dB), supply current in uA at fast.

| variant | change | settle_ns tt / slow / fast, predicted | settle_ns, extracted | phase margin, predicted | phase margin, extracted | CM phase margin, predicted | CM phase margin, extracted | noise_model, predicted / extracted | supply current at fast |
|---|---|---|---|---|---|---|---|---|---|
| 0 | previous release | 163 / 231.4 / 114.8 (schematic) | 170.3 / 232.9 / 104.1 | | 73.1 / 75.9 / 70.1 | | 55.1 / 58.0 / 52.1 | 1.71 / 1.41 | 178.2 |
| 1 | 24 sinks on the 2-unit diode | 114.1 / 151.4 / 84.3 | 115.5 / 154.0 / 86.1 | 92.6 / 94.8 / 90.0 | none at tt and slow, 75.4 at fast | 62.9 / 65.9 / 59.3 | none at tt and slow, 54.0 at fast | 1.93 / 1.63 | 232.8 (schematic) |
| 2 | 16 sinks on a 1-unit diode, the same row | 91.5 / 108.1 / 73.3 | 104.4 / 128.0 / 83.1 | 97.5 / 99.8 / 94.7 | none at any corner | 65.2 / 68.2 / 61.7 | none at any corner | 2.13 / 1.84 | 284.8 (schematic) |
| 3 | variant 2 with 4 um supply tracks | as variant 2 | not run | margins back | 83.0 / 86.6 / 79.2 | 60 at tt | 59.7 / 62.4 / 56.8 | as variant 2 | |
| 4 | variant 3 with Rz of 5 segments (13.2 kOhm) | 91.6 / 117.7 / 69.8 | 95.1 / 124.7 / 72.6 | 72.7 / 74.5 / 70.6 | 77.1 / 79.8 / 74.2 | 55.8 / 58.8 / 52.4 | 55.4 / 58.1 / 52.6 | 1.57 / 1.54 | 283.7 |

- Variant 1 settled as predicted, within 3 ns, but loopgain read no common-mode margin at tt and slow after extraction. The opened common-mode loop started at -180 degrees at 10 mHz with 111 dB of gain, a pole in the right half plane, as R24 had seen at two cold crossings.
- Variant 2 puts the same current as 32 sinks into the row of 16, so the layout keeps its size. It lost 13 to 20 ns to extraction, lost the common-mode margin at every corner, and its noise_model figure passed the row.
- The common-mode loop. In copies of variant 2's extracted loopgain run at tt, setting every VDD wiring resistor of the extracted OTA to 1 mOhm brought the margin back (60.06 degrees), while the same for VSS, 100 kOhm in place of the 1 MOhm reset path, or 100 GOhm across Ci changed nothing. We read this as the drivers' current running along the 1.2 um VDD track, which carries the CMFB loads' sources and the CMFB_OUT diode's source at different points. A rise of the drivers' current then weakens the CMFB loads against their gate, lowers the first-stage outputs and raises the drivers' current again, a positive common-mode loop inside the cell, and the larger sink current made its gain pass 1. We did not find which track segment carries it. This was our prediction for variant 3, and the 4 um tracks brought the margin back. With every VDD wiring resistor of variant 3 doubled the loop still starts at 0 degrees at tt and slow, and tripled it starts at -180 degrees, so the tracks leave a factor of 2 to 3.
- Rz. With twice the second-stage gm the LHP zero of the 18.5 kOhm Rz moves low. The schematic phase margin rose to 95 to 100 degrees and the sampled noise across Cs rose by 5 percent (136.2 to 143.0 uV rms at tt), since the loop's band widens. 5 segments brought the schematic's margin to 85 to 89 degrees and the noise to 138.6 uV rms. Variant 4's extracted figures were predicted from variant 3's shift after extraction (-14.5 degrees of margin, -5 degrees of common-mode margin, -0.29 dB of noise_model).
- Variant 4 is the design. Its settling at slow keeps 75 ns of the row's 200 ns, and the aim of 150 ns holds with 25 ns to spare.

The slew stretch row (50 V/us) stays unmet with 32.0 V/us at slow. Variant 2 read 33.5 V/us there, the best of the four, with the noise_model row missed. The largest rate follows the falling output's class-A sink. In the schematic scan each extra ILOAD of sink added 1.5 to 2.7 V/us at slow, and 20 times ILOAD read 42.2 V/us, so 50 V/us would take more than 24 times ILOAD a side. At 25 times the supply current at fast would reach about 402 uA (variant 4's 283.7 uA and 9 more times 6.57 uA on each side), past the supply row. A class-AB sink, driven from the first stage, is what is left for the stretch row. We did not try it.

## Weaknesses

- The slew stretch row is missed at tt and slow, with 31.8 V/us at slow. A class-A sink cannot reach 50 V/us there under the supply row, and we did not try a class-AB sink (section Redesign for slew).
- miller_cap_halved is caught at tt and fast only. At slow the halved Cc reads 60.10 degrees after extraction, and on the schematic it keeps 64.6 to 69.9 degrees everywhere, so the catch rests on what the extraction costs.
- The common-mode loop through the VDD wiring keeps a factor of 2 to 3 on the wiring's resistance at tt and slow. We did not find the segment that carries it, and the integrator will feed the OTA's VDD through wiring of its own. The crossings were not run, so whether this loop is what R24 saw at two cold crossings is not known.
- Tails of 8 and 10 units found no running start in the settling deck, and we did not trace why.
- The tail fault's circuit found no operating point at all at one corner of two of the four extractions it met while Newton ran first. The pseudo-transient alone found the state with the pair off at every corner of the two we kept, but a catch that rests on the operating point search of a broken circuit stays fragile, since each extraction numbers its nets anew.
- The model's settling at the built OTA reads 19 to 43 ns under the bench, since it leaves out the kick and the common-mode excursion (doc/model.md, section The built OTA). Its halved-tail figures are those of its own sizing point, not of this OTA.
- The common-mode margin at fast is 52.6 degrees, 7.6 degrees above its row.
- The output common mode sits 7 to 13 mV below VCM after extraction (loopgain's outputs), set by the CMFB amplifier's low gain against the small mismatch between the tail current and the loads. The tail diode is not cascoded, so its drain sits higher than the tail's.
- The CM return ratio depends on the bench's reset path. With the 1 GOhm across Ci alone (schematic, before the tail had its cascode), and with 10 MOhm to VCM after extraction at slow, it turned its sign at low frequency, and the OTA's input-to-output common-mode gain with the CMFB open rose from 26 dB to 39 dB at slow with extraction. The settling bench shows the switched integrator holding the summing nodes' common mode within 0.3 mV of VCM without that path.
- Newton at slow needs the hints and the abstol above, and the hints are fixed levels of the three corners. A crossing may need its own.
- The cell has no VCN and VCP ports, against the issue's port list (see Ports).
- Magic extracts each rppd body as a node of its own with capacitance only. A lone kit rppd PCell does the same, so the resistor primitive is not the cause, and nothing was mended. With "rc" the kit's rppd model drops part of its body capacitance (postsim=1) while Magic's body node keeps it, about 0.56 fF for each segment 1 um wide.
- Before the redesign the layout coupled O1P to O1N by 26.7 fF, TAIL to ITAIL by 15.7 fF and ZP to OUTP by 50 fF through wiring, and the P and N nodes matched within 2.7 percent. We did not measure them again.
- The noise model misses the white density by 0.4 to 1.0 dB and the noise bandwidth by about 0.9 dB, and the two add to 1.54 dB at tt against the row's 1.76 dB (section Noise). The schematic reads 1.86 dB at tt. The built OTA's smaller Cc doubles the sampled OTA term against the model's sizing point.
- The sinks mirror one diode unit 16 times, so the diode's own mismatch moves every sink of both sides together. The CMFB takes it up, and mismatch runs only in psrr and `make mc`.
- The step-control study ran on the previous release's OTA only. The crossings are not run.
