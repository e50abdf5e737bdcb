# Cap array

`cap_array` holds the sampling and integrating capacitors of both halves of the first integrator. It has 40 cap_cmim units of 12.86 x 12.86 um (250 fF at cap_typ, the side that the network's square_side gives), 4 for each Cs and 16 for each Ci, in a grid of 4 rows by 10 columns with a ring of 32 dummy units around it. The unit counts come from the [integrator] table of orchardcells/sizing/modulator.toml. The klayout.db generator is orchardcells/blocks/cap_array.py, over the capacitor_array primitive with `wiring = "under_plates"`, and the Hdl21 generator orchardcells/schematic/cap_array.py writes one cap_cmim with m = units per group.

## Placement

Every half row holds one side of each pair, the _p groups in the left half of rows 1 and 3 and in the right half of rows 2 and 4. A cell, its turn about the array's centre, and the mirror images of both about the vertical centre line hold two units of each side of one pair. So every group's centroid is the array's centre, and the N half is the mirror image of the P half. The map below uses P and N for ci_p and ci_n, p and n for cs_p and cs_n, and D for a dummy.

```
D  D  D  D  D  D  D  D  D  D  D  D
D  P  P  p  P  P  N  N  n  N  N  D
D  N  N  n  N  N  P  P  p  P  P  D
D  P  P  p  P  P  N  N  n  N  N  D
D  N  N  n  N  N  P  P  p  P  P  D
D  D  D  D  D  D  D  D  D  D  D  D
```

We first drew the same wiring over the checkerboard placement of the OTA's array, where each half row holds both sides of Ci. Its extraction put 144 fF between the two Ci top plates and 165 fF between the two Ci bottom plates, since their tracks ran side by side 0.3 um apart along every row. With one side of each pair per half row, the two sides of a pair never share a track run.

## Plates and wiring

The top plate is the MIM and its TopMetal1, and it goes to the summing-node side. The bottom plate is the Metal5 below, which shields the top plate from the wiring underneath. Ci's bottom plate goes to the OTA output and Cs's bottom plate to the input and DAC side.

- Each unit lands its bottom plate through a Via4 on both sides of the MIM, in the 0.6 um of Metal5 outside it, onto a Metal4 track under its own row. The two bottom-plate tracks of a row lie at a quarter and three quarters of the MIM height.
- The top plate drops a TopMetal1 stub into the 2.09 um gap below its row, onto a Metal5 landing that spans the gap, and a Via4 reaches the top-plate track in the gap. Every stub and landing is the same. The gap is the TopVia1's stack plus the TopMetal1 space to the next row's plate.
- The tracks end on Metal3 collectors, spread 1.79 um apart under the outer dummy columns. Metal4 buses below the ring join the P nets and buses above join the N nets, 1.5 um apart, in the order B_CS, T_CS, T_CI, B_CI from the ring outward.
- Every dummy ties its plates to its ring neighbours through a Metal5 and a TopMetal1 strap with a TopVia1 between the MIMs, all on DUMMY.
- Only bottom-plate tracks run under plates, including other groups' plates of the same half row, where they couple to those plates' driven nets.

## Ports

| port | plate | layer | place | in the integrator |
|---|---|---|---|---|
| T_CS_P, T_CS_N | Cs top | Metal4 bus | below the ring for _P, above for _N | VCM and summing-node switches |
| T_CI_P, T_CI_N | Ci top | Metal4 bus | below the ring for _P, above for _N | summing node of its half |
| B_CS_P, B_CS_N | Cs bottom | Metal4 bus | below the ring for _P, above for _N | input and DAC switches |
| B_CI_P, B_CI_N | Ci bottom | Metal4 bus | below the ring for _P, above for _N | OTA output of its half |
| DUMMY | both plates of every dummy | Metal5 | lower left dummy | a quiet fixed net |

Each port is labelled on its metal in the top cell. The schematic has the same port order, top plates first.

## Area

| | um2 | times the MIM area |
|---|---|---|
| MIM of the 40 units | 6,615 | 1 |
| plan's limit | 20,000 | 3.02 |
| cap_array outline, 175.32 x 107.41 um | 18,831 | 2.85 |
| capacitor_array with channels at these units | 26,819 | 4.05 |

The 72 plates at the least Metal5 space take 15,316 um2, the five row gaps 1,306 um2 and the buses 2,209 um2. With the buses 0.3 um apart the outline was 17,569 um2, but the T_CI_P bus lay beside the B_CS_P bus, and T_CI_P to B_CS_P read 29.0 fF against 3.3 fF now. That coupling adds to Cs.

## Wiring capacitance

We ran `make wiring`, which extracts the cell with `signoff extract` and prints orchardcells/views/wiring.py's table of the parasitic capacitors, without the MIM devices. Each figure sums a net's capacitors to every other net and to the substrate.

| net | wiring (fF) | P - N (fF) | P - N (%) |
|---|---|---|---|
| T_CS_P, T_CS_N | 97.8 | 0.00 | 0.00 |
| T_CI_P, T_CI_N | 142.9 | 0.00 | 0.00 |
| B_CS_P, B_CS_N | 113.9 | 0.00 | 0.00 |
| B_CI_P, B_CI_N | 173.7 | 0.00 | 0.00 |
| DUMMY | 194.9 | | |

The halves agree to the extraction's last digit, since one is drawn as the mirror image of the other. The sum over all capacitors is 773 fF, the pex check's cap_array.wiring_fF.

Of T_CI_P's 142.9 fF, 46.1 fF goes to B_CI_P and 30.2 fF to T_CS_P. Only 32.8 fF goes to DUMMY and the substrate, and 30.7 fF to nets of the N half, 18.9 fF of it to T_CI_N. By arithmetic on these couplings, not simulated, the wiring adds 8 fF to Cs and 38 fF to Ci for a differential signal, which lowers a1 by 0.1 percent.

### Closed-form estimate

B_CS_P to B_CI_P is 39.5 fF in the extraction. A closed-form estimate takes the kit's Magic extraction values for metal4 under metal5 (67.225 aF/um2 of overlap, 41.956 aF/um of edge fringe to the plate above, and a metal4 sidewall of 49.526 divided by the space plus 0.004 um, in aF/um). With them a 0.3 um track under a 14.06 um plate couples 0.28 fF by area and 1.18 fF by its two edges. Each row has one half with the P groups, where B_CS_P runs under 4 ci_p plates and B_CI_P under one cs_p plate, 7.3 fF a row and 29.3 fF over 4 rows. The two tracks run 6.13 um apart for about 78 um a row, another 2.5 fF. The estimate of 31.8 fF is 0.81 of the extraction's.

## Sign-off run

`signoff run signoff/first_integrator.toml --only drc,lvs,pex` passed for cap_array, bias and ota.

| check | cap_array |
|---|---|
| drc | no violation, kit deck and maximal deck |
| lvs | 4 devices and 9 ports match |
| pex | parasitics = "rc", 773 fF and 343 resistors of wiring |
| area | 18,831 um2 |

Magic's resistance extraction runs on this cell, though it has no MOS, so it keeps parasitics = "rc".

## Fault

tests/faults/sampling_cap_shorted.patch makes the generator join the first cs_p unit's top-plate landing to its own bottom plate in Metal5. signoff's faults check applies it to a copy, runs `make gds` and then sign-off on the copy. In the CI runs that the README records, lvs failed there on cap_array with "the ports T_CS_P and B_CS_P are shorted", and the faults check counted the fault as caught.

## Weaknesses

- The P and N figures are those of the cell alone. What lies around the array in the integrator is not in them.
- No bench runs on the extracted cap_array yet. The benches' network draws its own cap_cmim units, so its wiring capacitance and resistance reach no bench figure, and signoff notes cap_array as a cell that no bench measured.
- The extraction adds the fringe of each unit's TopMetal1 edge to its own plate to the T to B couplings. We did not check whether the cmim model's perimeter term already counts it.
- A bottom-plate track under another group's plate couples the two driven nets, 39.5 fF from B_CS_P to B_CI_P, which loads the input switches and the OTA output.
- A top-plate track in a gap lies beside the plates of the row below, which are the other side's. T_CI_P couples 8.3 fF to B_CI_N that way.
- The Cs units all sit in the third and eighth active columns. Linear gradients cancel, but a curved gradient across the columns weighs Cs and Ci differently.
- The dummy ring takes 32 of the 72 plates. Narrower dummies were not tried.
- The under-plate wiring places pairs only, with even unit counts, on an even number of rows and columns. The OTA keeps the channel wiring, and its GDS is unchanged.
