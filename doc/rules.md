# Own rule checks

## Guard-ring check

Every hv transistor of our blocks sits in its own tap ring, drawn by the ring primitives around each device group. We check this on the built GDS with our own KLayout deck, since the kit's DRC deck does not ask for rings. `make check-rings` builds the GDS and runs it on bias, ota and the three switch cells, and `make test` runs it before signoff. Run alone, it is `python -m orchardcells.rules.rings GDS...`.

### What it requires

- Every NMOS sits inside a closed substrate tap ring, and every PMOS inside a closed n-well tap ring.
- Each ring is at least the primitives' ring width of 0.5 um all the way round.

A device is a gate, GatPoly over Activ. A gate that lies wholly inside pSD is a PMOS and any other gate an NMOS. A substrate tap is Activ under pSD outside NWell, and an n-well tap is Activ inside NWell without pSD, both less GatPoly, so a gate drawn across a ring cuts it.

We judge closure and width together. We erode each tap by just under half the ring width and grow it back, which removes any band narrower than the ring width and so opens a ring with a gap or a narrow stretch. Every hole that the opened tap keeps is a ring. A device belongs to the innermost ring whose hole holds its whole gate. It fails when no ring holds it or when that ring is of the other kind.

### What it prints

One line per ring, with the block (the GDS's top cell), the tap kind, the lower left corner of the ring, its width and the number of devices it holds. The width is the widest opening, in 5 nm steps, under which the ring still closes. The last line is `guard rings pass` or `guard rings FAIL` with the count of failures, and a failure exits with 1.

```
bias     ptap ring at (27.190, 0.270) um, width 0.500 um, 36 devices
guard ring missing: block bias, nmos at (135.810, 1.620) um is in no closed ptap ring of 0.500 um
```

A device outside a ring of its kind gives a `guard ring missing` line with the block and the centre of its gate. A missing file, a file of no bytes, a GDS that KLayout cannot read, one with no cell, several top cells, no shapes or no gate fails with its own line.

The built blocks give the following.

| block | ptap rings | ntap rings | rings without devices | NMOS gates | PMOS gates |
|---|---|---|---|---|---|
| bias | 6 | 3 | 1 | 63 | 50 |
| ota | 11 | 4 | 5 | 174 | 64 |
| switch_tg | 1 | 1 | 0 | 2 | 2 |
| switch_refp | 0 | 1 | 0 | 0 | 2 |
| switch_refn | 1 | 0 | 0 | 2 | 0 |

The rings without devices are those of the rppd resistors. The ring counts equal the device groups that each block generator places, leaving out the cap_cmim array, which has no tap ring. A gate is one finger, so the gate counts are the fingers of the netlist's transistors (the sum of their ng) plus one dummy finger at each end of each row. That is 91 + 22 = 113 in bias and 210 + 28 = 238 in ota. The LVS device counts of 57 and 173 count each kit instance of the netlist once, whatever its fingers, with no dummies but with the resistor segments and capacitor units (49 transistors and 8 rppd segments in bias, 87 transistors, 62 rppd segments and 24 cap_cmim units in ota). The switch cells' dummies are in their netlists, so there each ring holds the netlist's fingers alone, a switch and its dummy.

### What it does not check

- Rings round resistors and capacitors. A resistor's ring holds no gate, so only its line and the ring count show that it is there.
- Whether a ring is contacted, strapped in Metal1 or tied to VSS or VDD, and the implant, well and ThickGateOx rules, which are the kit's DRC.
- Whether a PMOS shares its ring's NWell.
- Thin and thick gate oxide alike, so an lv device would be held to the same ring.
- A narrow ring inside a wide one of the same kind passes, since the outer ring then holds the device.
