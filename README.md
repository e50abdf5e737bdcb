# orchardcells

orchardcells holds the first switched-capacitor integrator of a 3.3 V second-order 1-bit delta-sigma sensor front end on IHP SG13G2 (fs 2.048 MHz, OSR 128, Cs 1 pF). We build it from a reusable library of layout primitives and sign it off over corners, mismatch and extraction. This release carries the layout primitives, the bias block (`bias`), a cascoded constant-gm reference with start-up and mirrored distribution, the OTA (`ota`), a two-stage Miller amplifier with continuous-time CMFB signed off after extraction with wire resistance for gain, loop margins, PSRR over mismatch, supply current and noise against the model, a settling bench that clocks it in the switched integration network, where the OTA redesigned for slew settles the full-scale step in 125.5 ns at slow against the 200 ns row, the switch cells (`switch_tg`, `switch_refp`, `switch_refn`) with half-width dummies, through which the loopgain, noise and settling benches now run and whose kT/C the noise bench reads, the common-centroid cap array (`cap_array`) of both halves' Cs and Ci in 18,831 um2, our own guard-ring check, and the modulator model with the decimator and FFT path that every SNDR figure goes through. doc/model.md records the model's choice of a1, Vref and the OTA targets, doc/bias.md, doc/ota.md, doc/switches.md and doc/cap_array.md the cells, doc/rules.md the guard-ring check. The other cells of `first_integrator` are listed in signoff/pending until they are built.

## Set-up

| command | what it does |
|---|---|
| `make` | builds every view from source into build/ (netlists from the Hdl21 generators, GDS from the klayout.db generators, the model report and its sizing table) |
| `make test` | runs the unit tests, the build, `make check-rings` and `signoff run signoff/first_integrator.toml` whole, then prints signoff/pending |
| `make check-rings` | builds the GDS and runs our guard-ring check (orchardcells/rules) on every block |
| `make wiring` | extracts cap_array and prints the parasitic capacitance of each of its nets and the difference of each P and N pair |
| `make mc` | runs the psrr bench with 300 mismatch samples at each corner outside CI and writes the worst, mean and spread to build/mc.md |

`make test` is the test command. `make venv` makes the project venv (.venv) from requirements.txt, and `make netlists` rewrites the committed netlists in netlist/ after a change of a generator or of a sizing table. `make model-doc` rewrites doc/model.md and orchardcells/sizing/modulator.toml after a change of the model, and signoff holds both equal to the ones `make model` builds. The Makefile sets PDK=ihp-sg13g2, and PDK_ROOT must point at the kit folder.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: the kit's DRC, LVS by Magic and netgen, extraction, the benches at the specification's corners, faults and committed views |
| ngspice | the benches, with one thread a run |
| KLayout | the kit's DRC deck and the PCells of SG13_dev, through the venv's klayout module |
| Magic, netgen | extraction and LVS inside signoff |
| OpenVAF | the Verilog-A integrator model of a later release |
| Python 3.11 | the venv with ihp-hdl21, klayout, numpy, scipy, sympy, matplotlib, pytest and psutil |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which is the case while parts of the plan are unbuilt.

## Layout

| path | contents |
|---|---|
| orchardcells/model | the modulator model of our reference paper, its sympy derivations, the search and the sizing of our point |
| orchardcells/dsp | decimator, FFT and SNDR, behavioural loops, sampled noise variances |
| orchardcells/sizing | the sizing tables that the schematic and the layout generators both read |
| orchardcells/schematic | Hdl21 generators that write netlist/ |
| orchardcells/layout | the kit loader, rules, via stacks, routing and the channel router, guard rings and device-group primitives (mirrors, common-centroid pair, resistor, cap_cmim array, switch with dummies) |
| orchardcells/blocks | block layouts built from the primitives |
| orchardcells/rules | the guard-ring check |
| orchardcells/views | writers over sign-off's results, the spread of mismatch samples and the cap array's wiring capacitance |
| benches | ngspice decks run by signoff, the post scripts of the noise and settling benches, and the settling bench's clock schedule |
| signoff | the configuration, the locked limits copy and the list of open items |
| tests, tests/cases, tests/fixtures, tests/faults | unit tests, our own test inputs, inputs taken from elsewhere, deliberate test bugs |
| doc | design notes and the design review table |

The locked limits file signoff/first_integrator.limits.toml is a copy of the specification and is never edited here.

## CI

`.ci/run` checks the tools, makes the venv and runs `make test`, printing the wall time of each step. We ran it for this release's content (the bias block extracted with wire resistance, the OTA, the three switch cells and the cap array, eight benches with the switches' kT/C in the noise bench, 60 psrr mismatch runs, eight faults, the guard-ring check, the model report and 1,506 unit tests with 5 listed misses) on two clean clones of 5edc8eb with an empty HOME at the same time, one pinned to two cores and one to the other six. Both ended green with SIGNOFF OPEN, and in both the faults check caught all eight faults.

| machine | venv | make test | whole |
|---|---|---|---|
| `taskset -c 2-7` | 53 s | 1,019 s | 1,072 s |
| `taskset -c 0,1` | 50 s | 1,679 s | 1,729 s |

Of the 1,679 s on two cores, the unit tests took 215 s, the benches at the three corners 920 s and the faults of signoff 497 s. By the times of their files, the settling bench's runs at tt, slow and fast took about 203, 213 and 252 s, two at a time on the two cores, and the start-up bench's about 126, 130 and 122 s. An earlier pair on d839b9e, the same design before the post scripts were shared, had taken 1,556 s on two cores and 930 s on six, with 765 s of benches and 472 s of faults. We did not find why this pair ran 11 and 15 percent longer. The previous release recorded 1,028 s whole on two cores, with 498 s of benches and 226 s of faults.

An earlier pair on 37aa77a, the same design with Newton's first iteration before the settling deck's pseudo-transient, passed on two cores (1,010 s) and failed on six, where the tail fault's circuit found no operating point at tt and signoff counted no catch (doc/ota.md, section The tail fault).
