# Bias block

`bias` is a cascoded beta multiplier with an rppd core resistor. Where the start-up has let go, the core current goes as 1/R, so the gm of the OTA devices it feeds tracks 1/R over process. Section Circuit says where it has not. It runs from VDD alone and hands out reference currents and cascode gate voltages to the OTA. Sizes live in orchardcells/sizing/bias.toml, which the Hdl21 generator (orchardcells/schematic/bias.py) and the klayout.db generator (orchardcells/blocks/bias.py) both read.

## Circuit

- The core has two branches. The left one carries 2 NMOS units whose gate NG is taken from the drain of their cascode (a wide-swing diode). The right one carries 8 NMOS units (K = 4) with their sources on the core resistor at NR. A PMOS mirror of 2 units on each side closes the loop, and its gate PG is the drain of the right branch's PMOS cascode.
- The resistor is 8 straight rppd segments of 1 x 10 um in series, about 21.1 kOhm at typical.
- All mirror and cascode devices come in units of 2.5 uA at typical (PMOS 4/2 with 4/1 cascodes, NMOS 2/2 with 2/1 cascodes, each in two fingers). Each row is one interdigitated primitive with a dummy at each end and its own guard ring.
- The cascode gates come from a separate branch. One PMOS unit feeds a narrow NMOS diode (0.5/8), which sets VCN. A second NMOS of the same size, gated by VCN, draws the same current from a narrow PMOS diode (1/4), which sets VCP. In the schematic operating point at the slow corner the narrow diodes hold the NMOS mirror drains near 0.5 V and the PMOS mirror drains about 0.35 V below VDD.
- The start-up has a weak PMOS pull-up (0.3/10, gate on VSS) on node SU and a sense NMOS gated by NG that pulls SU down once the core conducts. While SU is high, two NMOS injectors pull PG and VCP low. The PMOS mirrors then push current into the NMOS diode and the cascodes conduct. Pulling VCP as well as PG is needed, because in the zero-current state VCN waits for PG and VCP waits for VCN.
- At -40 C toward the top of the supply range the sense NMOS does not hold SU low. NG sits close to that device's threshold there, and the pull-up's current grows with VDD. The injectors then stay partly on and pull on PG and VCP, so the core current and the reference currents rise with the supply.
- The distribution is a set of cascoded output units of the same PMOS and NMOS rows, so each output is a ratio of the core current fixed by unit counts.

## Ports

| port | direction | typical value | use |
|---|---|---|---|
| VDD, VSS | supply | 3.3 V, 0 V | |
| ITAIL | current out of the cell | 1 x core current | reference of the OTA's first-stage tail mirror |
| ILOAD | current out of the cell | 1 x core current | reference of the second-stage NMOS loads |
| ICMFB | current out of the cell | 0.5 x core current | tail reference of the CMFB amplifier |
| IPLOAD | current into the cell | 0.5 x core current | reference of the fixed part of the first-stage PMOS loads |
| VCN | output | 1.5 V | NMOS cascode gates |
| VCP | output | 1.8 V | PMOS cascode gates |

NG, PG, NR and SU are labelled in the layout so that benches can probe them. The sourced outputs expect a load near 1.0 V and the sunk output a load near VDD - 1.1 V, which is what the benches apply.

## Layout

The NMOS groups and the resistor sit in a bottom row, the PMOS groups in a top row, and a routing channel of Metal4 tracks runs between them, one track for each net. Every port of a group rises on its own Metal3 wire to its track. The cell measures about 157 x 50 um (7,825 um2). The left and right NMOS core branches are separate primitives, since the right one has its sources on NR, so they are not interdigitated with each other.

## Results

The bias cell is extracted with wire resistance as well as capacitance (`parasitics = "rc"`), as the plan asks of every cell. Figures of `signoff sim signoff/first_integrator.toml startup` and `bias_op`, one corner at a time, on the rc extraction, beside the same runs on the capacitance-only extraction of the previous release.

| figure | tt | slow | fast | c only, tt / slow / fast |
|---|---|---|---|---|
| core current (uA) | 4.76 | 3.41 | 6.56 | 4.76 / 3.42 / 6.57 |
| ITAIL, ILOAD (uA) | 4.73 | 3.40 | 6.53 | 4.76 / 3.42 / 6.57 |
| ICMFB (uA) | 2.37 | 1.70 | 3.26 | 2.38 / 1.71 / 3.29 |
| IPLOAD (uA) | 2.37 | 1.70 | 3.28 | 2.39 / 1.71 / 3.31 |
| worst output against its ratio (percent) | 0.46 | 0.41 | 0.52 | 0.16 / 0.14 / 0.59 |
| supply current with the sourced outputs (uA) | 29.1 | 21.5 | 39.2 | 29.2 / 21.6 / 39.4 |
| VCN, VCP (V) | 1.51, 1.83 | 1.42, 1.62 | 1.66, 2.02 | as rc within 4 mV |
| supply headroom below the corner's supply (V) | 1.94 | 1.62 | 2.01 | 1.93 / 1.61 / 1.98 |
| ITAIL compliance above 1.0 V (V) | 2.01 | 1.78 | 2.24 | 2.01 / 1.78 / 2.24 |
| IPLOAD compliance below VDD - 1.1 V (V) | 1.63 | 1.43 | 1.81 | 1.63 / 1.43 / 1.81 |
| start after the 1 us ramp passes 90 percent (us) | 0.14 | 0.15 | 0.14 | 0.14 / 0.15 / 0.13 |
| settled after the 100 us ramp began (us) | 37.4 | 42.0 | 35.5 | 37.4 / 42.0 / 35.6 |
| held case, from the release (us) | 0.198 | 0.195 | 0.206 | 0.196 / 0.196 / 0.204 |

- The wire resistance drops the sources of the mirror outputs against the core's, so the outputs read 0.4 to 0.6 percent below their ratio of the core current at every corner, against the row's 3 percent. The core current moves by 0.2 percent at most.
- The rc netlist holds about 1,000 more resistors. Each of the six runs above took, from extraction to the printed figures, 79 to 85 s for startup and 7 to 8 s for bias_op, against 50 to 56 s and 3.6 to 3.9 s on the c extraction. The rc runs shared the machine with two other extraction jobs, so the factor of 1.5 to 2 is an upper figure. The startup bench keeps its 5 minutes.

- Headroom is how far a voltage can move before the current it serves changes by 1 percent. The supply headroom covers the core, the cascode-bias branch and the ITAIL and IPLOAD stacks together. bias_op measures the supply headroom downward from each corner's own supply. At the slow corner every current holds down to a supply of about 1.4 V, so the wide-swing stacks keep 1.6 V in hand at 3.0 V.
- At -40 C the currents do not hold to 1 percent above the slow corner's 3.0 V, since the start-up stays partly on there (section Circuit). From 3.6 V a current moves by 1 percent within a small part of the own row's 0.5 V, so the headroom definition fails there. No bench of the project sweeps this region. The case was found in a DC sweep of VDD on the extracted bias alone, with the port loads the benches apply, and none of our own runs gives a figure for it.
- The core is within 2 percent of its running current before VDD reaches 90 percent on the 100 us ramp, so that ramp reads below 0.
- The slow corner draws 0.72 of typical and the fast corner 1.38. The plan's square-law estimate of 0.57 at the slow corner does not hold, since the core devices sit in moderate inversion at 2.5 uA per unit.
- The schematic gives each mirror unit two fingers, as the layout draws it, and `signoff sim --schematic` reads the same core current as the extracted netlist to four digits. With single-finger units the schematic read 4.95, 3.72 and 6.63 uA, because the kit models give a narrower finger a different threshold.

## Start-up from the zero-current state

A supply ramp can start the extracted core without the start-up, so the startup bench also holds a fourth instance at full VDD in its zero-current state (NG at 0 V, PG and VCP at VDD, SU pulled up to VDD by the operating point) and releases it at t = 0. The injectors then pull PG and VCP low and the core starts. We set the state with .ic and without uic. As the design review of the first-integrator plan remarks under Review of the OTA step, uic steps every extracted VDD piece from 0 V at t = 0, and that edge alone may start the core. The deck prints this case alone as settle_held_us, counted from the release.

We ran `signoff sim signoff/first_integrator.toml startup --corner C` on the extracted cells, the same with `--schematic`, and `signoff run signoff/first_integrator.toml --only faults -v` for the startup_disabled fault.

| held case, from the release (us) | tt | slow | fast |
|---|---|---|---|
| extracted with wire resistance | 0.198 | 0.195 | 0.206 |
| schematic | 0.058 | 0.079 | 0.111 |
| extracted, startup_disabled | dead | dead | dead |

The held case sets start_time_us at every corner, 0.05 to 0.07 us behind the 1 us ramp on the extracted cells. On the schematic both ramps settle before VDD passes 90 percent. With both injectors off the held core ends the 160 us run below 0.001 percent of the running current, while the ramps still start it. The extra instance lengthens a run of the deck by about half. Run outside signoff side by side with the deck before it on the shared machine, it took 111 s at tt, 92 s at slow and 130 s at fast, against 79, 62 and 87 s, and the bench allows 5 minutes.

## Benches

- benches/startup.sp ramps VDD over 1 us and 100 us on two instances, holds a third in its zero-current state until t = 0, and holds a fourth at VDD from an operating point forced into conduction with .nodeset. The fourth gives the running core current. start_time_us is the latest of the three last exits from a 2 percent band around it, counted from VDD passing 90 percent for the ramps and from the release for the held core. A core that ends outside the band, or a reference under 1 uA, prints startup_dead and no start_time_us, so the startup row has no value and fails.
- benches/bias_op.sp solves the operating point with a .nodeset hint at the running state, then sweeps the supply, the ITAIL voltage and the IPLOAD voltage. The start-up itself is the startup bench's job.
- Both decks turn the voltage at NR into the core current through a replica of the core resistor, written by the schematic generator into netlist/bias_bench.spice together with the output ratios.
- Without a shunt on every node ngspice's Newton iteration fails at the slow corner on the extracted netlist and falls back on a transient operating point. The sign-off configuration sets rshunt = 1e13 (0.3 pA at 3.0 V), and the operating point then converges after dynamic gmin stepping. Magic extracts each rppd body as a node of its own with only capacitance on it, as it does for a lone kit rppd PCell, but a hand run with those nodes removed fails at slow without rshunt all the same, so they are not the cause.

## Own rows

Besides the specification's startup row, the sign-off configuration holds the bias to rows of its own: core current from 3 to 8 uA, the worst output within 3 percent of its ratio, and supply headroom and both compliances of at least 0.5 V. The supply headroom row is judged at the three corners alone. It is not met at -40 C and 3.6 V, a crossing outside CI (section Results).

## Faults

| fault | change | expected | result |
|---|---|---|---|
| cut_spacing | two contacts of every substrate ring 0.08 um apart | drc fails | caught |
| startup_holds_core_off | the PG injector's drain wired to NG | startup row has no value | caught, startup_dead at all three corners |
| startup_disabled | both injector gates on VSS | startup row fails | caught, startup_dead at all three corners |

The held case catches startup_disabled. The ramps alone would miss it, since with the start-up off the extracted core still starts from the supply ramp, 8.9 us after VDD passes 90 percent at the slow corner and 0.3 us at typical.
