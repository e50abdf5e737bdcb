# Modulator model and the sizing of our point

Written by `python -m orchardcells.model.report` (`make model`). Every figure in this note comes from that run, and `make model-doc` rewrites the note and orchardcells/sizing/modulator.toml from it.

We size the first integrator with the modulator model of "Optimization Designs of Sigma-Delta ADCs via Nonideality and Power Analyses", and we measure every SNDR through the decimator and FFT path of orchardcells/dsp. The model picks a1, Vref and the OTA targets below, and writes them to orchardcells/sizing/modulator.toml for the schematic and layout generators.

## The model

orchardcells/model/terms.py holds one function per term of "Optimization Designs of Sigma-Delta ADCs via Nonideality and Power Analyses". Each takes SI units and returns in-band power in V2 at the modulator input.

| term | section | function | reading |
|---|---|---|---|
| ideal quantization | I.A | `quantization` | OSR to the power 2n+1, where the text prints n+1 |
| finite-gain leakage | I.A | `gain_leakage` | pole at 1 - a1/A, OSR to the power 2n-1, where the text prints n-1 |
| sampling settling | I.B | `sampling_settling` | as printed, exp(-T/tau1) over T/2 |
| integration settling | I.B | `integration_settling` | three regimes, each the integral of the error squared over the half-normal density of Vs |
| DAC mismatch | I.C | `dac_mismatch` | zero for a two-level DAC |
| clock jitter | I.D | `jitter` | as printed, at f_B and Vref |
| switch noise | I.E | `switch_noise`, `switch_noise_paper` | kT/Cs a side and phase, 4kT/(Cs OSR), against the printed 8kT/(Cs OSR) |
| OTA noise, both phases | I.E | `ota_noise_paper`, `ota_noise` | the text's term, and ours sampled at the summing node with gain 1 |
| reference noise | I.E | `reference_noise` | as printed, density/(OSR 4 R Cs) |
| relative power | I, Relative Power Model | `relative_power` | K1 = 0.434, K2 = 0.59e-10, DEM adds 60 percent above 3 bits |
| peak SNR | II | `snr_db` | signal over the sum of the terms |

### Readings of the garbled text

The text was extracted from PDF. Where it is ambiguous we derived the term ourselves, and tests/test_model_symbolic.py holds each numeric function equal to its sympy result at a point.

- Finite gain (Section I.A). The printed powers of OSR, n+1 and n-1, don't give a noise that falls with the order. The in-band integral of the leaky NTF (mu^2 + w^2)^n gives 2n+1 and 2n-1, and we use those. The expansion keeps the mu^2 term and drops one of order mu from (1 - mu)^n, and against the exact NTF it holds within about 2 percent up to mu = 0.2 pi/OSR.
- Partial and full slewing (Section I.B). The conditions of equations 8, 9, 12 and 14 are broken in the text. We read them from the error expressions, which meet at |Vs| = SR tau2/a1 and at (T/2 + tau2) SR/a1. The upper edge of full slewing is |Vs| = 2 Vref with probability erf(2 Vref/(sqrt(2) sigma)), where the text prints erf(2 Vref/sigma).
- Regime noise (Section I.B). We take each P Pr product of equation 16 as the integral of the error squared times the density over the regime, which is exact. The text's P_lin = error_max^2/9 stays available as `linear_settling_paper`.
- DAC mismatch (Section I.C). A two-level DAC is linear whatever its mismatch, so B = 1 gives zero. The printed formula would give Vref^2 2 sigma^2 / OSR.
- OTA noise (Section I.E). The text writes GBW/A for the 3 dB frequency of the non-inverting amplifier. We read A there as the closed-loop gain, 1 in sampling and 1 + 2 a1 in integration. Read as the open-loop gain, both OTA terms nearly vanish.
- OTA noise at our point. The text refers the output noise to the input through 1/a1^2. The plan's charge balance, confirmed by its review of the OTA step, refers the OTA's noise to the input with a gain of 1, sampled at the summing node over the closed-loop noise bandwidth (pi/2) beta GBW. Our budget uses `ota_noise`.
- Switch noise (Section I.E). The text states 8kT/(Cs OSR) for a fully differential integrator. kT/Cs on each side in each phase gives 4kT/(Cs OSR), and tests/test_dsp_noise.py holds both against hand numbers.
- Signal (Section II). The text prints (2 Vref)^2 as the signal of its peak SNR. We use the full-scale sine, Vref^2/2, with Vref the differential full scale.
- Relative power (Section I). DEM at 60 percent of the modulator's power is read as a factor of 1.6 above 3 bits. If the 60 percent is of a total that holds the DEM, the factor is 2.5. C_L of the OTA power is read as Cs.

## Our point

OSR 128, n = 2, B = 1 and Cs = 1 pF are fixed. The model chooses a1, Vref and the OTA's GBW, slew rate and gain, so that the settling, gain and noise terms hold at the slow corner with the least current.

| input | value |
|---|---|
| fs, OSR, f_B | 2.048 MHz, 128, 8 kHz |
| order, quantizer | 2, 1 bit |
| Cs per side | 1 pF, 4 units of 250 fF |
| summing-node parasitic Cp | 0.3 pF |
| phase-2 load besides Ci | next stage 0.5 pF, CMFB 0.1 pF, wiring 0.1 pF |
| settling row | 200 ns to 0.1 percent, 8 ns of it for the PH2D lag and the DAC RC |
| model settling target at slow | 150 ns after the lag |
| output swing per side | 0.85 V to 2.45 V |
| SNR target of the model at fast | 82 dB, the sndr row plus 4 dB for distortion and the short record |

The constant-gm bias moves gm as 1/R and currents as the bias block measured them (slow 3.42 uA, tt 4.76 uA, fast 6.57 uA of core current, from the extracted signoff run in doc/bias.md), and cap_cmim moves by 10 percent. GBW goes as gm/Cc and the slew rate as I/Cc.

| corner | temperature | gm | current | cap | GBW | slew rate |
|---|---|---|---|---|---|---|
| tt | 27 C | 1.000 | 1.000 | 1.00 | 1.000 | 1.000 |
| slow | -40 C | 0.909 | 0.718 | 1.10 | 0.826 | 0.653 |
| fast | 85 C | 1.111 | 1.380 | 0.90 | 1.235 | 1.534 |

### Candidates

For each candidate we find the least tt slew rate whose step, input +Vref against DAC -Vref, settles at slow within the model's target, with the GBW the input pair gives at that current. The state swing is the first integrator's peak per side around 1.65 V, from the ideal loop with its second integrator rescaled so the bitstream stays that of the 0.5/0.5 loop (R1). A candidate fits when its -3 dBFS swing stays within the output swing and its modelled SNR at fast reaches the target. Currents are at tt and leave out the CMFB amplifier and the bias.

| a1 | Vref,diff (V) | swing at -6 dBFS (V) | swing at -3 dBFS (V) | slew per side (V/us) | GBW (MHz) | tail (uA) | second stage per side (uA) | OTA total (uA) | SNR at fast (dB) |  |
|---|---|---|---|---|---|---|---|---|---|---|
| 1/2 | 1.2 | 0.813 | 0.949 | 12.8 | 18.28 | 20.4 | 29.2 | 78.8 | 83.34 | misses |
| 1/3 | 1.2 | 0.542 | 0.633 | 10.2 | 14.59 | 16.3 | 24.5 | 65.3 | 83.29 | fits |
| 1/4 | 1.2 | 0.406 | 0.475 | 9.0 | 12.82 | 14.3 | 22.2 | 58.8 | 83.26 | fits |
| 1/2 | 1.35 | 0.915 | 1.068 | 13.4 | 19.12 | 21.4 | 30.5 | 82.5 | 83.69 | misses |
| 1/3 | 1.35 | 0.610 | 0.712 | 10.5 | 15.11 | 16.9 | 25.4 | 67.6 | 83.64 | fits |
| 1/4 | 1.35 | 0.457 | 0.534 | 9.2 | 13.17 | 14.7 | 22.8 | 60.3 | 83.62 | fits |
| 1/2 | 1.5 | 1.016 | 1.187 | 14.0 | 20.00 | 22.3 | 31.9 | 86.2 | 83.96 | misses |
| 1/3 | 1.5 | 0.677 | 0.791 | 10.9 | 15.64 | 17.5 | 26.3 | 70.0 | 83.92 | fits |
| 1/4 | 1.5 | 0.508 | 0.593 | 9.5 | 13.54 | 15.1 | 23.5 | 62.0 | 83.90 | chosen |

We take the largest Vref the DAC switches allow, 1.5 V (REFP 2.40 V, REFN 0.90 V), which is also the plan's full-scale input. A smaller Vref lowers the current, since the step shrinks with it, but it shrinks the sensor's full scale while the thermal floor in volts stays, and the SNR at -6 dBFS does not show that loss of range. At that Vref the fitting a1 of least current is 1/4. Below 1/4 the second integrator's input gain 0.25/a1 would pass 1, the upper limit the paper sets on an integrator gain (Section II.A, item 5). Ci is then 4 pF per side, 16 units.

### OTA targets

| target | value | note |
|---|---|---|
| GBW at tt | 13.54 MHz | 11.19 MHz at slow, closed loop beta GBW with beta = 0.755 |
| slew rate per side at tt | 9.5 V/us | 6.2 V/us at slow, 18.9 V/us differential at tt |
| DC gain | 60 dB (the specification's row) | the leakage term alone needs 43 dB to stay at 1 percent of quantization |
| input pair gm/Id | 9 /V | links GBW and slew, GBW = (gm/Id) SR / (2 pi) with SR per side |
| input white density, differential | 22.1 nV/rtHz | gm1 = 68 uS with Cc = 0.8 pF, gamma = 2/3 and loads at half the pair's gm |
| input pair area | 40 um2 per device | sets the flicker row |
| first-stage tail at tt | 15.1 uA | twice the slew per side times Cc = 0.8 pF |
| second stage per side at tt | 23.5 uA | slew times Cc plus the load of 1.681 pF |

The second stage is sized by slewing, because the output must follow the Miller capacitor's slew into its load. At gm/Id = 9 that current gives about 211 uS, above the 60 to 120 uS for which the OTA review's two-pole model found 65 to 80 degrees, so the OTA step should check whether a lower slew with more GBW costs less. The specification's stretch row asks 50 V/us of differential slew, and this least-current point gives 18.9 V/us at tt and 12.3 V/us at slow, so the stretch row stays unmet by design.

| corner | settling of the step, one-pole model | with the tail halved, gm as root of current | with the tail halved, gm as current |
|---|---|---|---|
| tt | 125 ns | 189 ns | 242 ns |
| slow | 158 ns | 246 ns | 308 ns |
| fast | 99 ns | 146 ns | 191 ns |

These times count from the PH2 edge, the lag included, at the model's own sizing point. They were the first prediction for the tail_mirror_halved fault. The built OTA's prediction and runs are in doc/ota.md, section Settling, and its settling at the measured GBW and slew is in section The built OTA below.

### Noise budget

In-band powers in V2 at the modulator input for a -6 dBFS tone (0.283 V2 of signal), per corner, with the SNR of each term alone at tt.

| term | tt | slow | fast | SNR alone at tt (dB) |
|---|---|---|---|---|
| quantization, ideal loop simulated (this run) | 8.26e-10 | 8.26e-10 | 8.26e-10 | 85.3 |
| finite gain leakage, A = 60 dB | 1.47e-13 | 1.47e-13 | 1.47e-13 | 122.8 |
| sampling settling, 2 kOhm in series with Cs | 2.04e-104 | 8.86e-87 | 2.97e-128 | over 150 |
| integration settling, three regimes | 1.57e-15 | 1.41e-12 | 5.84e-19 | 142.6 |
| DAC mismatch, two levels | 0 | 0 | 0 | none |
| jitter, 100 ps rms at f_B and Vref | 2.22e-13 | 2.22e-13 | 2.22e-13 | 121.0 |
| switch, kT/Cs each side and phase, 4kT/(Cs OSR) | 1.30e-10 | 9.14e-11 | 1.72e-10 | 93.4 |
| OTA thermal, sampled over (pi/2) beta GBW | 6.11e-11 | 4.31e-11 | 8.10e-11 | 96.7 |
| OTA flicker, 40 um2 pair, 500 Hz to 8 kHz | 7.33e-11 | 7.33e-11 | 7.33e-11 | 95.9 |
| total | 1.09e-09 | 1.04e-09 | 1.15e-09 | 84.1 |
| SNR, all terms | 84.1 | 84.4 | 83.9 |  |
| for comparison: the text's linear quantization term | 4.25e-10 | 4.25e-10 | 4.25e-10 | 88.2 |
| for comparison: the text's switch term 8kT/(Cs OSR) | 2.59e-10 | 1.83e-10 | 3.43e-10 | 90.4 |
| for comparison: the text's OTA term, both phases | 3.04e-09 | 2.15e-09 | 4.03e-09 | 79.7 |
| for comparison: OTA flicker from 1 Hz | 2.38e-10 | 2.38e-10 | 2.38e-10 | 90.8 |

- The OTA's noise refers to the input with a gain of 1, as the plan's charge balance shows. The text's OTA term divides the output noise by a1^2, and its comparison row shows what that reading would cost.
- The quantization row is the simulated ideal loop. The text's linear term, with the 1-bit quantizer's step of 2 Vref, puts 2.9 dB less noise in the band, and the model takes the simulation.
- The switch row is the kT/Cs of each side in each phase, the variance the sndr bench will inject. The text's 8kT/(Cs OSR) is twice that (3 dB).
- The flicker row starts at 500 Hz, the first bin of the 4096-cycle CI record, as every comparison of the model, .noise and the transient does. The product's own band from 1 Hz is the comparison row.
- The references come in through ports. Their noise through a 2 kOhm DAC path stays within 10 percent of the switch term if the REFP-REFN density is at most 3.6 nV/rtHz up to 1/(4 R Cs) = 125 MHz. That is a requirement on the reference, outside this cell.

### The built OTA

The model's settling terms at the OTA as built, from the figures in orchardcells/model/built_ota.toml. GBW is gbw_mhz of the noise bench, the closed-loop bandwidth of the summing node over beta, in `signoff run signoff/first_integrator.toml` of the release that committed this file. The slew rate and settle_ns are slew_v_per_us and settle_ns of the settling bench in the same run. The model takes half the differential slew rate per side and applies no corner factor, since each figure was measured at its corner.

| corner | GBW (MHz) | slew, differential (V/us) | Cc (pF) | gm1 = 2 pi GBW Cc (uS) | tau (ns) | model settling (ns) | bench settle_ns | integration settling term (V2) |
|---|---|---|---|---|---|---|---|---|
| tt | 26.27 | 45.6 | 0.50 | 82.5 | 8.03 | 66 | 95.7 | 7.40e-28 |
| slow | 21.09 | 31.8 | 0.50 | 66.3 | 10.00 | 82 | 125.5 | 9.51e-23 |
| fast | 32.89 | 65.2 | 0.50 | 103.3 | 6.41 | 54 | 73.2 | 3.23e-34 |

- The model's step is a1 Vref per side from rest. The bench's step starts with the DAC's kick the wrong way through Ci, and the common mode of the outputs moves while the OTA slews, so the bench's figure is the longer one.

## The measurement path

Every SNDR figure of the project goes through orchardcells/dsp. The decimator is a 1023-tap Hamming FIR that divides by 32. Its gain stays within 0.039 dB of DC up to 8 kHz and falls to half at 12.00 kHz. The spectrum removes the mean, applies a periodic Hann window, takes the three bins around a coherent tone as signal and counts bins from the first to the last one at or below 8 kHz as noise and distortion.

| figure | value |
|---|---|
| ideal 0.5/0.5 loop, -6 dBFS, 1.5 kHz, 65536-point direct FFT | 85.34 dB |
| the same bitstream through the decimator | 85.34 dB |
| difference (the gate is 1 dB) | -0.003 dB |
| the same bitstream decimated by the OSR, the hazard of finding R3 | 76.33 dB |

The plan expects about 86 dB for the ideal loop. Our reading is lower because the figure moves between about 82 and 86 dB with the tone phase and the discarded start. The quantization row of the budget below uses the reading of this run.

The first-order 1-bit loop of Section IV.B of the Q-Delta-Sigma paper ("Delta-Sigma A/D Converter by Quadrature Component Decomposition", fs = 1 MHz, OSR 100, band 5 kHz) runs through the same code with Hamming filters of 16, 32 and 64 taps cut at 5 kHz. A filter this short can't band-limit to 5 kHz, so we read its output at the full rate over the whole band it passes, as the prototype's recovered signal carries it, and also after decimation by 100 over 0 to 5 kHz. The average is over the tones 510, 1010, 2010, 3010, 4010, 4890 Hz at -6 dBFS.

| taps | full-rate output, average | decimated by 100, average |
|---|---|---|
| 16 | 23.5 dB | 23.6 dB |
| 32 | 32.4 dB | 32.6 dB |
| 64 | 40.2 dB | 40.2 dB |

The paper's Fig. 9 shows about 50 dB on average with 64 taps. We read 40.2 dB. The paper gives neither its amplitude nor how it measured, so the case is recorded, not gated. The bitstream's own 5 kHz figure, without a filter, averages 55.5 dB.

## Gain at the swing edge

The own sign-off row dc_gain_edge_db is to hold the lower of the OTA's differential DC gains with its outputs at 0.85 V and 2.45 V per side to at least 50 dB. The 50 dB came from a behavioural second-order loop at -6 dBFS whose first-integrator gain falls as the fourth power of the swing, from 60 dB at the centre to a set value at 1.6 V differential. With its state peaking at 1.37 V, the plan's a1 of 1/3, that study found no loss at 50 dB, about 4 dB of SNDR at 40 dB and about 13 dB at 30 dB. We reran it with our loop at the plan's a1 and at ours, 1/4. The figures come from `swing.study` in `python -m orchardcells.model.report` (`make model`), the run that writes this note.

`loops.finite_gain_second_order` is the ideal loop of the measurement path with a first integrator of finite gain. The summing node sits at -y/A(y) at the end of each phase 2, and its charge gives Ci y' + (Cs + Ci + Cp) y'/A(y') = Ci y + (Ci + Cp) y/A(y) + Cs (u - d), with Cs = 1 pF, Ci = Cs/a1 and Cp = 0.3 pF of our point, y the differential output and d the DAC level. Newton solves it for y' at every clock. A flat gain moves the pole to 1 - a1/A to first order, and an infinite one gives the ideal loop's bitstream bit for bit, as tests/test_dsp_loops.py holds against runs.

The study does not say whether the gain falls in gain or in dB. We read it in gain, A(y) = A0 - (A0 - A_set)(|y|/1.6 V)^4 with A0 = 60 dB, so the gain stays near A0 over most of the swing. The other reading lets 20 log A fall by the same law, lies below ours everywhere, and we ran it once, at the plan's a1 and 30 dB. Past 1.6 V both laws keep falling without a clip. The gain of our reading reaches zero at 1.6 (A0/(A0 - A_set))^(1/4) V, 1.613 V for 30 dB, and the update keeps the state short of it. No state in these runs passed 1.366 V.

Each row is the mean of 4 runs of the measurement path's ideal-loop tone (1.5 kHz at -6 dBFS, 65536 clocks after 2048 discarded, through the decimator), started at the phases 0, 1/4 pi, 1/2 pi and 3/4 pi. The first run of the infinite rows is the measurement path's own figure, 85.34 dB. One run scatters by 1.11 dB rms about its row's mean, pooled over all rows, so two means differ by 0.79 dB rms from the tone's phase alone. We take twice that, 1.57 dB, as the noise of a comparison. The state peak is the largest |y| of the 4 runs, and the gain at the peak is the law's there.

| a1 | OTA gain, centre to 1.6 V | SNDR (dB) | SNDR against flat 60 dB (dB) | state peak (V differential) | gain at the peak (dB) |
|---|---|---|---|---|---|
| 1/3 | infinite | 84.73 | -0.02 | 1.360 | infinite |
| 1/3 | flat 60 dB | 84.75 | +0.00 | 1.358 | 60.0 |
| 1/3 | 60 dB falling to 50 dB | 85.65 | +0.90 | 1.358 | 56.2 |
| 1/3 | 60 dB falling to 40 dB | 85.31 | +0.56 | 1.366 | 54.3 |
| 1/3 | 60 dB falling to 30 dB | 84.94 | +0.19 | 1.359 | 53.9 |
| 1/3 | flat 30 dB | 83.88 | -0.87 | 1.287 | 30.0 |
| 1/3 | flat 20 dB | 79.65 | -5.10 | 1.175 | 20.0 |
| 1/4 | infinite | 84.73 | +0.34 | 1.020 | infinite |
| 1/4 | flat 60 dB | 84.39 | +0.00 | 1.025 | 60.0 |
| 1/4 | 60 dB falling to 50 dB | 84.35 | -0.05 | 1.023 | 58.9 |
| 1/4 | 60 dB falling to 40 dB | 85.07 | +0.68 | 1.026 | 58.6 |
| 1/4 | 60 dB falling to 30 dB | 84.60 | +0.21 | 1.020 | 58.5 |
| 1/4 | flat 30 dB | 85.27 | +0.88 | 0.970 | 30.0 |
| 1/4 | flat 20 dB | 82.93 | -1.47 | 0.867 | 20.0 |
| 1/3 | 60 dB falling to 30 dB, in dB | 84.44 | -0.31 | 1.352 | 44.7 |

- No row reads more than the noise above a row of the same a1 whose gain is at least as high at every output up to 1.6 V.
- At our a1 of 1/4 the 50 dB edge reads -0.05 dB against a flat 60 dB, within the noise, so 50 dB at the edge holds for our loop.
- We did not reproduce the study's losses. At the plan's a1 the 40 dB and 30 dB edges read +0.56 and +0.19 dB against a flat 60 dB, where it found losses of about 4 and 13 dB. With the edge at 50 dB the gain at the peak is 56.2 dB, a few dB above the set value as the study says, and with the edge at 30 dB it is still 53.9 dB in our reading.
- The db reading at 30 dB sees 44.7 dB at the peak and reads -0.31 dB against a flat 60 dB, within the noise, so the reading moves no conclusion.
- A flat 30 dB over the whole swing reads -0.87 dB against a flat 60 dB at the plan's a1 and +0.88 dB at ours, and a flat 20 dB -5.10 and -1.47 dB. So in this loop a loss of 13 dB needs a gain below 20 dB over much of the swing, not only at its edge.

## The paper's case

We ran the search of Section II.B on the case of Section III: SNR 85 dB, f_B = 276 kHz, A = 60 dB, Vref = 0.9 V, VDD = 1.8 V, sigma_cap = 0.05 percent. The published figures are in tests/fixtures/published_optima.toml as the text gives them. Table I did not survive the extraction, so only the figures its prose names can be compared. The text gives no a1, temperature, jitter, OTA load or branch count, and we took a1 = 0.5, 300 K, 10 ps, C_L = Cs and k_OTA = 2. The grid steps R, GBW, SR and Cs in ten values each over the ranges of Section II.B and OSR in whole numbers from 8 to 144.

| K | published | derived reading | printed reading |
|---|---|---|---|
| 0.5 | SNR 84.4 dB, 1.9 mW | SNR 76.3 dB, 0.45 mW, OSR 38, B = 1, n = 3, GBW 50 MHz, SR 300 V/us, Cs 1 pF, R 1000 ohm | SNR 83.5 dB, 0.45 mW, OSR 39, B = 1, n = 3, GBW 50 MHz, SR 300 V/us, Cs 1 pF, R 1000 ohm |
| 0.8 | SNR 87.0 dB, 2.9 mW | SNR 81.6 dB, 1.16 mW, OSR 111, B = 1, n = 2, GBW 150 MHz, SR 500 V/us, Cs 1 pF, R 900 ohm | SNR 83.5 dB, 0.45 mW, OSR 39, B = 1, n = 3, GBW 50 MHz, SR 300 V/us, Cs 1 pF, R 1000 ohm |
| 1.0 | OSR 95, B = 4 | SNR 83.2 dB, 1.56 mW, OSR 143, B = 1, n = 2, GBW 200 MHz, SR 500 V/us, Cs 1 pF, R 700 ohm | SNR 89.7 dB, 1.56 mW, OSR 144, B = 1, n = 2, GBW 200 MHz, SR 500 V/us, Cs 1 pF, R 700 ohm |

Neither reading reproduces the published optima, and these figures are recorded, never gated.

- In the derived reading the largest term at K = 0.8 is `ota`. The thermal terms outweigh quantization by a wide margin, so a larger B buys nothing while the digital power grows as 2^B, and the search stays at B = 1.
- In the printed reading the largest term at K = 0.8 is `dac_mismatch`. The OTA term nearly vanishes, but the printed DAC formula still costs more at B = 4 than quantization saves.
- The model has no stability bound, so a third-order 1-bit loop is allowed at its linear quantization noise. The paper does not say how it excluded such points.
- Cs sits at the bottom of its range in every run, since the relative power grows with Cs and no term that falls with Cs dominates.
