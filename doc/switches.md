# Switch cells

The integrator's switches are three cells drawn by one layout primitive, the `switch` function in orchardcells/layout/switches.py. `switch_tg` is a transmission gate, which the integrator repeats for its PH1, PH1D, PH2 and PH2D switches. `switch_refp` and `switch_refn` are the single-device DAC switches on REFP and REFN. Every switch device has a dummy of half its width on the capacitor side. The sizes live in orchardcells/sizing/switches.toml, which the klayout.db generator (orchardcells/blocks/switches.py) and the Hdl21 generator (orchardcells/schematic/switches.py) both read.

## Circuit

| cell | switch devices (w/l in um, one finger) | dummies (w/l in um) |
|---|---|---|
| switch_tg | NMOS 2.0/0.45 on NGATE, PMOS 4.0/0.45 on PGATE | NMOS 1.0/0.45 on PGATE, PMOS 2.0/0.45 on NGATE |
| switch_refp | PMOS 4.0/0.45 on GATE | PMOS 2.0/0.45 on GATE_BAR |
| switch_refn | NMOS 2.0/0.45 on GATE | NMOS 1.0/0.45 on GATE_BAR |

- All devices are sg13_hv_nmos and sg13_hv_pmos. Each switch runs from A to B, with B the capacitor side.
- A dummy has its source and drain both on B and its gate on the complementary phase. When the switch opens, its channel charge leaves through A and B, and the dummy turns on at the same edge and takes back about the half that went to B.
- The dummies are in the schematic too. Their gates sit on another net than their source and drain, so LVS compares them as devices, and it matches 4 devices in switch_tg and 2 in each DAC cell.
- The DAC switches are single devices because each has more than 2 V of gate drive on its reference, as the section Capacitors and switches of the plan (First integrator, architecture) allows. We draw them as cells of their own rather than as a variant of `switch_tg`, since LVS and extraction run on cells and each DAC cell leaves out the ring and the supply of the device it lacks.

## Ports

| port | switch_tg | switch_refp | switch_refn | layer | use |
|---|---|---|---|---|---|
| A | 1 | 1 | 1 | Metal3 | far side, the input, VCM or the reference |
| B | 2 | 2 | 2 | Metal3 | capacitor side, where the dummies sit |
| NGATE | 3 | | | Metal3 | phase that is high while the transmission gate conducts, on the NMOS and the PMOS dummy |
| PGATE | 4 | | | Metal3 | complement of NGATE, on the PMOS and the NMOS dummy |
| GATE | | 3 | 3 | Metal3 | gate of the switch device, low to conduct in switch_refp and high in switch_refn |
| GATE_BAR | | 4 | 4 | Metal3 | complement of GATE, on the dummy |
| VDD | 5 | 5 | | Metal1 | ntap ring round the PMOS |
| VSS | 6 | | 5 | Metal1 | ptap ring round the NMOS |

The numbers give the order of the subcircuit's ports. In a DAC cell GATE is always the device's own gate, whatever its polarity, so switch_refp conducts with GATE low and switch_refn with GATE high. The primitive names the two wires NGATE and PGATE in every cell, and the DAC cells' generators rename them GATE and GATE_BAR.

## Layout

- Each device and its dummy sit in one row inside their own 0.5 um tap ring under ThickGateOx, a ptap ring on VSS round the NMOS and an ntap ring on VDD round the PMOS. The dummy sits right of the switch at the least Activ spacing, beside the switch's B strip.
- Each ring holds four Metal2 bands, from the bottom A, the dummy's gate, the switch's gate and B. A reaches down from the switch's A strip and B up from its B strip and both dummy strips. The switch's gate is contacted over its A strip and the dummy's gate over the dummy's inner strip.
- In switch_tg the NMOS ring's oxide edge sits 0.5 um below the PMOS ring's NWell, and one ThickGateOx covers both.
- Six Metal3 columns stand from left to right: NGATE, PGATE, a shield, A, a shield and B (GATE_BAR and GATE in switch_refp, GATE and GATE_BAR in switch_refn). A stands over the switch's A strip and B over the dummy's outer strip. The two clock columns stand left of the row, over the clearance and the ring.
- Each net's Metal2 runs in its band only from its landing to its column. So no A metal crosses B metal, and no clock crosses B outside the devices.
- The shields are on the lower ring's net, VSS in switch_tg and switch_refn and VDD in switch_refp. Each lands on that ring's top side. One runs midway between A and B over B's whole length, so B has no other column beside it, and the other stands between the clocks and A over A's whole length.
- switch_tg and switch_refp keep the outlines of the ring's clearance and the well or oxide margin. In switch_refn the clock columns reach past them, and the cell is 0.32 um wider.

| cell | width x height (um) | area (um2) |
|---|---|---|
| switch_tg | 6.07 x 17.16 | 104.2 |
| switch_refp | 6.07 x 9.68 | 58.8 |
| switch_refn | 5.33 x 6.98 | 37.2 |

## Results

Figures of `signoff run signoff/first_integrator.toml` of this release and of `make check-rings`. The committed switch netlists equal the built ones.

| cell | drc | lvs | pex wiring (fF) | wire resistors |
|---|---|---|---|---|
| switch_tg | no violation | 4 devices and 6 ports match | 12.99 | 22 |
| switch_refp | no violation | 2 devices and 5 ports match | 4.56 | 11 |
| switch_refn | no violation | 2 devices and 5 ports match | 3.06 | 11 |

The guard-ring check finds each ring closed at 0.5 um with its switch and its dummy.

We summed Magic's wiring capacitance between each pair of nets in the cells that `signoff extract` wrote. The tables give B's and A's, in fF. The clocks are GATE and GATE_BAR in the DAC cells, and ground is the ring nets and the substrate.

| cell | B to A | B to NGATE or GATE | B to PGATE or GATE_BAR | B to ground | B in all |
|---|---|---|---|---|---|
| switch_tg | 0.33 | 0.27 | 0.25 | 2.45 | 3.29 |
| switch_refp | 0.21 | 0.11 | 0.16 | 0.92 | 1.39 |
| switch_refn | 0.10 | 0.08 | 0.13 | 0.74 | 1.04 |

| cell | A to NGATE or GATE | A to PGATE or GATE_BAR | A to ground |
|---|---|---|---|
| switch_tg | 0.26 | 0.29 | 2.71 |
| switch_refp | 0.13 | 0.12 | 0.56 |
| switch_refn | 0.09 | 0.12 | 0.47 |

- The first drawing of the cells had the A and B columns side by side, each crossing a track of the other, and B in switch_tg coupled 0.83 fF to A, 0.85 fF to NGATE and 1.08 fF to PGATE. In the settling bench the input moves by 1.5 V a side with a 1 ns edge about 90 ns before a stretched phase 2 ends, while the PH1D switch is off, and that A-B coupling put a 0.85 mV hump on the output there, past the 0.75 mV band, so settle_ns read 916 ns at every corner. A probe run at tt with those four capacitors deleted from the extracted netlist read 96 ns, and the shield followed.
- What B still couples to A lies in the devices. The switch's A and B contact strips face each other 0.6 um apart across the gate, and Magic's Metal1 sidewall rule gives about 53 aF for each um of device width. That is 0.32 fF over the 6 um of switch_tg, 0.21 fF in switch_refp and 0.11 fF in switch_refn, within 11 aF of each cell's B to A.
- B's two clocks differ by 0.02 fF in switch_tg, against 0.23 fF in the first drawing.
- A's two clocks differ by 0.03 fF in switch_tg. With one shield, between A and B, the A column stood beside PGATE and took 1.73 fF from it against 0.26 fF from NGATE. Where A is a floating top plate, as in the PH2 switch of the integrator, that left 4.9 fC of one sign on both halves at every clock edge. In the settling bench the summing nodes then sat 3.5 to 3.7 mV from VCM at the end of phase 2, and a probe run at tt with A's clock capacitors deleted from the extracted netlist read 0.85 mV. The shield between the clocks and A followed.

## In the benches

The loopgain, noise and settling benches instantiate the switch cells by name, so signoff runs them on the extracted cells, and orchardcells/schematic/network.py keeps only the network's capacitors. The table gives each figure in the release before this one (schematic switch subcircuits of the network, bias extracted with capacitance only), with the bias extracted with wire resistance alone (`signoff sim` on a copy, same network), and in `signoff run signoff/first_integrator.toml` of this release, tt / slow / fast.

| figure | previous release | bias with rc | this release |
|---|---|---|---|
| phase_margin_deg | 77.10 / 79.77 / 74.23 | 77.01 / 79.69 / 74.13 | 77.14 / 79.80 / 74.26 |
| cm_phase_margin_deg | 55.41 / 58.07 / 52.62 | 55.35 / 58.01 / 52.55 | 55.34 / 58.00 / 52.54 |
| crossover_mhz | 17.29 / 14.32 / 20.96 | 17.19 / 14.24 / 20.83 | 17.18 / 14.24 / 20.82 |
| settle_ns | 95.1 / 124.7 / 72.6 | 95.4 / 125.1 / 72.8 | 95.7 / 125.5 / 73.2 |
| slew_v_per_us | 46.0 / 32.0 / 65.9 | 45.7 / 31.8 / 65.4 | 45.6 / 31.8 / 65.2 |
| summing_cm_offset_mv | 0.3 / 0.3 / 0.1 | 0.3 / 0.3 / 0.1 | 0.8 / 0.2 / 1.2 |
| noise gbw_mhz | 26.45 / 21.21 / 33.13 | 26.33 / 21.14 / 32.96 | 26.27 / 21.09 / 32.89 |
| noise sampled_rms_uv | 133.6 / 114.7 / 149.3 | 133.6 / 114.8 / 149.3 | 132.9 / 114.2 / 148.4 |
| noise model_error_db | 1.54 / 1.32 / 1.74 | 1.54 / 1.32 / 1.74 | 1.50 / 1.28 / 1.69 |

- The margins and the loop's crossover moved by 0.1 degree and 0.1 MHz at most. The switch cells' 2 to 4 percent more on-resistance cuts the band of Cs a little, which lowers the sampled noise by 0.5 percent and the noise row's worst ratio by 0.04 dB.
- settle_ns grew by 0.6 to 0.8 ns, half of it from the bias's wire resistance.
- The summing nodes' common mode moved from 0.3 mV to 1.2 mV at worst, against the own row's 100 mV. Before the shield between the clocks and A it read 3.5 to 3.7 mV.
- Every row that these benches feed holds in this release.

## On-resistance and charge injection

We ran the extracted netlists of the cells with the shield between A and B alone in ngspice, from a deck of our own that is not one of the benches and is not committed. The shield between the clocks and A came after, and it changed no coupling of B by more than 0.03 fF. The kit's hv models were at each corner's process, supply and temperature, and the clocks were ideal 1 ns edges at the same instant, which turned each switch off and its dummy on. A was a fixed source, and B held an ideal 1 pF. The on-resistance is 1 mV over the current at the operating point. The offset is B's step after the switch opens, with the dummies and with them taken out of the netlist.

| cell | A (V) | corner | on-resistance (kOhm) | offset with dummies (mV) | offset without (mV) |
|---|---|---|---|---|---|
| switch_tg | 0.9 | tt | 1.01 | 0.12 | -3.10 |
| switch_tg | 1.65 | tt | 1.39 | -0.11 | -0.77 |
| switch_tg | 2.4 | tt | 2.13 | -0.22 | 2.92 |
| switch_refp | 2.4 | tt | 2.14 | -0.30 | 4.17 |
| switch_refn | 0.9 | tt | 1.01 | 0.31 | -3.58 |
| switch_tg | 0.9 | slow | 0.93 | 0.05 | -2.40 |
| switch_tg | 1.65 | slow | 1.76 | -0.08 | -0.14 |
| switch_tg | 2.4 | slow | 2.08 | -0.23 | 2.87 |
| switch_refp | 2.4 | slow | 2.08 | -0.30 | 3.96 |
| switch_refn | 0.9 | slow | 0.92 | 0.23 | -2.82 |
| switch_tg | 0.9 | fast | 1.04 | 0.20 | -3.84 |
| switch_tg | 1.65 | fast | 1.25 | -0.13 | -1.44 |
| switch_tg | 2.4 | fast | 1.58 | -0.20 | 2.64 |
| switch_refp | 2.4 | fast | 2.21 | -0.31 | 4.43 |
| switch_refn | 0.9 | fast | 1.04 | 0.41 | -4.40 |

- In the transmission gate the dummies cut the spread of the offset over A from 6.0 mV to 0.3 mV at tt, and what they leave stays within 0.23 mV of zero at every corner.
- In the DAC cells the dummy takes back 107 to 109 percent of the offset, so a small offset of the other sign is left.
- The cells before the shield read 0.47 to 1.01 mV with dummies in the transmission gate and kept 24 to 31 percent of the offset in the DAC cells. Our deck read the same 0.87, 0.67 and 0.55 mV on their transmission gate at tt. Their B coupled 0.23 fF more to PGATE than to NGATE, 0.76 fC at a 3.3 V edge, and that went with the clock columns' crossings of B.
- At tt the extracted cells read 2 to 4 percent more on-resistance than the schematic replicas of the noise bench (OTA note, section Noise). On REFP they read 2.14 and 2.13 kOhm against the replicas' 2.10 and 2.09 kOhm, on REFN 1.01 kOhm twice against 0.97 and at VCM 1.39 against 1.36 kOhm. The extraction's wire resistors add about 40 Ohm in series with each device, which is of that size. Every on-resistance in the table equals that of the cells before the shield to 0.01 kOhm.

## Weaknesses

- switch_refp has no substrate tap, so Magic puts the substrate side of its wiring capacitance, 1.09 fF, on a floating node named untied_substrate. In the integrator the substrate is VSS.
- The injection figures come from ideal edges at the same instant into an ideal capacitor. The integrator's non-overlapping and delayed phases, its clock drivers and the cap array's bottom plates are not in them.
- B still couples 0.33 fF to A in switch_tg, above the 0.1 fF we aimed for. It is the devices' own contact strips, and only a narrower or longer switch would cut it.
- The outer clock column stands 0.21 um from the cell's left edge in switch_tg and switch_refp and on the edge in switch_refn. A neighbour's Metal3 has to keep its spacing from it.
- With an even finger count B's landing runs the whole row, so the A column crosses it. The geometry test of crossings lists that case as a known miss.
- Only the table's single-finger sizes went through the kit's DRC, LVS and extraction. The primitive's own tests also draw two fingers and the least and greatest sizes, without the kit's deck.
- With an even finger count the primitive puts B on the switch's outer strips, so the dummy still sits beside a B strip, but that case has only the geometry tests behind it.
- The schematic generator does not check sizes. A table whose dummy falls below the kit's least width gives a netlist all the same, and only the layout generator refuses it.
