# Filter layout

## 1 Scope

This datasheet gives the layout of `lpf5`, the fifth-order filter of arclad architecture (Sections 1.2 and 1.5), drawn whole by `arclad build lpf5 --sizing build/lpf5.json` from the same sizing report as its schematic. It follows arclad architecture, Sections 3.1, 3.3 and 3.5, and the design review cases DR12, DR16 and DR18 to DR22.

The layout is `build/lpf5.gds`, one top cell that places its seven matched parts as flat cells of their own (Section 9), and the sign-off extracts it with its wiring resistance (`parasitics = "rc"`). Every figure of this datasheet comes from the layout of commit 1e6aed2. The rows of Section 8 come from `signoff run signoff/lpf5.toml` on the working tree of that commit. The operating point, the supply drops, the mirror error and the wiring capacitance of Sections 5 and 6 come from the benches run by `arclad.bench.run` on `build/extracted/lpf5.spice`, which `signoff extract` writes, and on the schematic of the same commit. The timing runs of Section 7 are listed there with the layout they ran on. Section 11 gives the common-mode sense on the layout of commit c72f39d and names its own runs. Section 12 gives the fold-back of the wiring and wells into the sizing and the runs of the centred block, which supersede the figures of the earlier sections.

## 2 Floorplan

The parts run down the block's vertical axis from the top edge, each centred on it, with the p half on the left and 4 µm between parts. Their sizes are listed below, from the top.

| Row | Part | Height | Width |
|-----|------|--------|-------|
| 1 | header: MH and MB in one row, MS and MP in its well, MN, the VDD and VINT rails, the VCM replica | 39.99 µm | 173.63 µm |
| 2 | Md and its twin as a split-well interdigitated pair | 17.43 µm | 60.48 µm |
| 2 | M1 as a cross-coupled quad under its VINT plate | 25.70 µm | 24.00 µm |
| 2 | C1, 4 units of 13.525 µm | 37.45 µm | 30.05 µm |
| 3 | FDAI 1 in its substrate ring | 163.22 µm | 203.68 µm |
| 4 | M5 as a quad | 25.70 µm | 24.00 µm |
| 4 | C3, 16 units of 20.24 µm | 102.36 µm | 92.42 µm |
| 5 | FDAI 2 in its substrate ring | 168.32 µm | 163.56 µm |
| 6 | M9 as a quad | 25.70 µm | 24.00 µm |
| 6 | M11 and its twin as a pair | 16.83 µm | 60.48 µm |
| 6 | C5, 8 units of 23.24 µm | 56.88 µm | 99.56 µm |

A quad's width includes the TopMetal1 of its plate, which reaches out under both VINT lanes. The block is 230.28 µm wide and 720.58 µm tall, 165,935 µm² by the sign-off's area figure. That meets the 0.3 mm² stretch row and is 66 % over the budget of about 0.1 mm² of arclad architecture, Section 1.4. The parts stand in one column, as Section 1.5 of the architecture places them, so the height is the sum of all eleven parts, and the 40,352 µm² of MIM units take a quarter of the block.

The clamps MCA, MCB and MCC (README, Section 5.1) came after the figures above. Each is a split-well interdigitated pair 11.92 µm wide and 8.83 µm tall, placed below M1, M5 and M9, and the three add 38.49 µm to the block's height. The block of Section 12 is 277.91 µm wide and 867.89 µm tall, 241,195 µm² by its bounding box.

Every port is labelled once, on metal in the top cell. INP, INN, VCM, SLEEP, IBIAS, VDD and VSS lie on the top edge, OUTP and OUTN on the bottom edge, and VINT and VCM on their TopMetal2 lanes. No other net is labelled in the top cell, because the extraction makes each label of the top cell a pin, and a second label of a net would become the point that the benches drive. The matched parts carry labels of the block's nets in their own cells, for the layout check of Section 9. The sign-off reads the net labels of the top cell alone, so those make no pin.

## 3 Devices and dummies

Every device of the schematic is drawn with the dummy fingers of its row, and the schematic declares those dummies on their wells' nets, as the FDAI netlist does. The devices are drawn as listed below.

| Device | Drawn as | Dummies |
|--------|----------|---------|
| M2, M4, M6, M8, M3, M7 | the FDAI's split-well interdigitated pairs | one finger at each end of each well |
| Md, M11 | split-well interdigitated pairs, runs of three units | one finger at each end of each well |
| M1, M5, M9 | cross-coupled quads, nine units of two fingers on each row | one finger at each end of each row |
| MCA, MCB, MCC | split-well interdigitated pairs of one unit of two fingers, fed on thin Metal2 feeders, since a clamp carries no current at the operating point | one finger at each end of each well |
| MR1, MR2, MR3 | one row each in its own well | one finger at each end |
| MH, MB | one row of 161 fingers in the VDD well, MB last | one finger at MH's end |
| MS, MP, MN | the header primitive's rows | none |

M1, M5 and M9 have 18 fingers each, nine units of two, which no straight quad holds. Their quads cross the straps, so that the top row holds the units of the other device and the drawing stays point-symmetric with A turned onto B. The library cell `quad_odd` is such a quad, signed off with the others.

MR1, MR2 and MR3 have odd finger counts, so each row ends on a drain on one side, and the dummy there is an off device from the drain to the well's net. MB ends the header's row on its drain with no dummy. A dummy there would be an off device from IBIAS to VDD, and with it the sleep operating point at mos_ss, 0 °C and 2.97 V fell to ngspice's transient fallback.

## 4 Core wiring

The X nets of the p half run on a channel of Metal4 and Metal5 left of the parts, and those of the n half on one right of them, each 6 µm wide. INP and INN run down thin Metal3 channels outside them, from the top edge to Md. Each part meets its channel on a feeder. The Y nets stay inside their FDAIs.

The bias current of the core flows through the X and Y wiring. M1 sends two units into XA, of which Md takes one and M2 the other, and M5 feeds M4 and M6 through the XB channel. Any resistance between a device's source and the rest of its node degenerates that device's gm. The port conductances, GA = gm_d + gm2 − gm1 and its like, are small differences of large terms, so a few percent of gm moves the gain by decibels. A first drawing with feeders of 0.3 µm Metal2 and single vias, made during this work and not committed, gave a DC gain of +31 dB and f−3dB of 0.25 MHz at typical on its extract.

The wiring of the present drawing is therefore as listed below.

| Wiring | Drawn |
|--------|-------|
| source tracks of every pair | 1.2 µm of Metal2 with Metal3 over it, every source reaching its track on a via of its own |
| feeders of the sources and quads | Metal2 of 1.2 µm in parallel with Metal4 of 4 µm, joined on Metal3 pads at both ends |
| quad tracks | Metal3 over each Metal2 track under the VINT plate, since each carries a drain and the other device's gate |
| Y drain tracks in the FDAIs | Metal3 over each Metal2 track out to its strap |
| Y source tracks in the FDAIs | 1.2 µm wide, meeting their straps on nine vias |
| arrays | each P bus on TopMetal1 and each N bus on Metal5 out to its channel |

## 5 Supply wiring

### 5.1 Lanes, rails and plates

VINT, VSS and VCM run down the axis on TopMetal2. VCM takes the lane on the axis, 2 µm wide, with a VINT lane 6 µm wide on each side of it and a VSS lane 6 µm wide outside each VINT lane. Lanes wider than 2.5 µm keep 5 µm apart over their long parallel runs (TM2.bR). The header's VINT rail and VDD rail are Metal2 and Metal3, each 6 µm high, over the whole row of MH. Each drain of MH reaches the VINT rail on a column of Via1, and each source reaches the VDD rail below its tie. MB's source is the diffusion that it shares with MH's last finger, so its source is tapped at MH's source. Each quad lies under a plate of Metal4 to TopMetal1 on its ties, and each VSS bar and the VINT rail climb stacks of full via arrays to their lanes.

The currents stay within the average DC current densities of the kit's technology LEF, 1 mA/µm on Metal1, 2 mA/µm on Metal2 to Metal5, 15 mA/µm on TopMetal1 and 16 mA/µm on TopMetal2. The Process Specification itself, Section 2.15, was not read here. The largest currents are listed below, at 3.54 mA of core current (`vhigh_22u`).

| Wire | Current | Capacity |
|------|---------|----------|
| two VINT lanes of TopMetal2, 6 µm each | 3.5 mA | 192 mA |
| VINT rail, Metal2 and Metal3 of 6 µm, each half | 1.8 mA | 24 mA |
| tie bars of a quad, Metal2 of 1.8 µm, both | 1.2 mA | 7.2 mA |
| VSS bar of an FDAI, Metal2 and Metal3 of 1.5 µm | 1.2 mA | 6 mA |
| a source strip of M1, M5 or M9, Metal1 of 0.21 µm | 0.06 mA | 0.21 mA |

### 5.2 Drops

`tests/test_extracted.py` runs `benches/supply.sp` on the extracted netlist at `vhigh_22u` (mos_tt, 3.63 V, 27 °C, IBIAS 22 µA), where the core draws 3.538 mA. `arclad.bench.drops` reads the voltage at each device's own terminals, and the test fails when the three drops add up to 20 mV or more (DR22). The drops are listed below.

| Drop | From | To | Figure |
|------|------|----|--------|
| VDD | VDD pin | lowest source of MH | 0.596 mV |
| VINT | highest drain of MH | lowest VINT source of M1, M5, M9 and MR1 | 2.951 mV |
| VSS | highest VSS drain of a core device | VSS pin | 3.716 mV |
| Sum | | | 7.263 mV |

The VINT drop is checked against a hand calculation from the sheet and cut resistances of the kit's Magic extraction deck (typical variant, 88 mΩ/sq on Metal2 to Metal5, 11 mΩ/sq on TopMetal2, 9 Ω a cut of Via1 to Via4, 2.2 Ω of TopVia1 and 1.1 Ω of TopVia2), at the core current. Its terms are listed below.

| Term | Reckoning | Drop |
|------|-----------|------|
| rail | half the current gathered evenly over 67.5 µm of the rail's two layers | 0.372 mV |
| header stacks | 0.154 Ω for the two stacks of Via3, Via4, TopVia1 and TopVia2 | 0.545 mV |
| lanes | 56.2 µm at the whole current, 238.4 µm at two thirds and 308.4 µm at a third, two lanes of 6 µm | 1.031 mV |
| M9's TopVia2 | 72 cuts at a third of the current | 0.017 mV |
| strips and ties | a drain of MH up its strip and via column, M9's two lines of Via1 on its ties and one of its 20 sources down its strip | 0.496 mV |
| Sum | | 2.461 mV |

The hand calculation is 17 % below the extracted figure, within the 30 % that the test allows. The lanes carry a third of the drop, and the rest lies in the stacks, the rail and the strips.

### 5.3 Operating point and mirror

The ac bench prints VINT, VCM, the header headroom and the core current against IBIAS times the mirror ratio of 160. The extracted netlist against the schematic of the same commit is listed below.

| Figure | Corner | Schematic | Extracted |
|--------|--------|-----------|-----------|
| VINT | tt | 2.4927 V | 2.5048 V |
| VCM | tt | 0.8134 V | 0.8192 V |
| header headroom | tt | 0.807 V | 0.795 V |
| mirror error | tt | −0.25 % | −0.24 % |
| mirror error | `ss_cold_low` | −6.10 % | −6.70 % |
| mirror error | mos_ff, 80 °C, 3.63 V, 22 µA | +1.45 % | +1.47 % |

VCM is 5.8 mV above the schematic's at typical, within the 20 mV that the test holds. The schematic's mirror error runs from −6.10 % to +1.45 %, and the test holds the extracted error at tt and `ss_cold_low` within that range widened by 1 %, −7.10 % to +2.45 %. VINT sits 12 mV above the schematic's, because the core's current meets the resistance of its X and Y wiring in series between VINT and VSS, and at `ss_cold_low` that takes 0.6 % more from MH's headroom.

## 6 Wiring capacitance

`arclad.bench.wiring` sums the extracted capacitors at each core node as the coupling between its halves plus each half's capacitance to every other net in series (arclad architecture, Section 1.5). The cap_cmim arrays and the devices' junctions are not in the figure. The figures are listed below with the share of each node's array.

| Node | Wiring, differential | Array | Share |
|------|----------------------|-------|-------|
| XA | 181.6 fF | C1, 1106.2 fF | 16.4 % |
| XB | 320.8 fF | C3, 9883.6 fF | 3.2 % |
| XC | 217.7 fF | C5, 6510.9 fF | 3.3 % |
| YA | 483.4 fF | CY1, 23578 fF | 2.1 % |
| YB | 434.0 fF | CY2, 19743 fF | 2.2 % |

At XA the coupling between the halves is 84.2 fF, and each half has 190.4 fF and 199.6 fF to the other nets. An ngspice ac run of the extracted resistors and capacitors alone, every other net grounded and 1 V driven between XAP and XAN at 1 MHz, gives 181.63 fF against the sum's 181.63 fF. `tests/test_extracted.py` holds the two within 2 %. The kit's extraction gives no capacitance from an n-well to the substrate, so the wells of every signal node are missing from these figures (DR23).

## 7 Test time

An extracted timepoint costs some 30 times one of the schematic (DR19). The wake and iip3 benches were timed at typical on one thread, first on the extract of an earlier drawing of this work, without the Metal3 over the tracks and with a rail of 4 µm, which was not committed, and again on the layout of commit 1e6aed2. The runs are listed below.

| Bench | Form | Transient | Earlier drawing | Commit 1e6aed2 |
|-------|------|-----------|-----------------|----------------|
| wake | long | 0.5 ns step to 3.2 µs | 0.306 µs in 188.6 s | 0.306 µs in 237.5 s |
| wake | short | 1 ns step from steps of at most 2 ns, to 1.7 µs | 0.306 µs in 57.4 s | 0.306 µs in 37.7 s |
| iip3 | long | 1 µs settle, 2 µs at 0.25 ns | +6.294 dBm in 357.4 s | +6.052 dBm in 403.6 s |
| iip3 | first short | 0.4 µs settle, 2 µs at 1 ns from steps of at most 2 ns | +6.288 dBm in 63.6 s | +6.045 dBm in 44.4 s |
| iip3 | short | 1 µs settle, 2 µs at 1 ns from steps of at most 2 ns | | +6.032 dBm in 60.1 s |

The short forms of the wake bench and of the last iip3 row were the benches' transients until the common-mode sense, and Section 11.3 gives the present forms. Each agrees with its long run within the 0.05 µs and 0.5 dB that DR19 asks. The first short form of the iip3 bench settled for 0.4 µs. On the schematic of the alpha study's fixed sizing at alpha 1.4 at commit 4568efc, whose gain is +9.66 dB, its ringing left the floor between the products 19 dB below the lower product, and the post script gave no figure, while 1 µs of settling gives +3.52 dBm. The bench therefore settles for 1 µs, as its long form did. It keeps two periods of 1 MHz rather than one, because its post script reads the floor from the bins between the products, and a window of one period has none. The short form's numerical floor stands within 30 dB of the products at the lowest level of the power-sweep check, 18 dB below the bench's, so that check runs its levels with the long form's step of 0.25 ns. At typical on the schematic, `make xcheck-iip3` in the working tree of the commit that adds this sentence gives +6.586 dBm for the sweep against the bench's +6.510 dBm in the short form. The seconds are CPU time on one thread. Every run but the last shared the machine with other runs, which makes the long runs of commit 1e6aed2 slower than those of the earlier drawing, so the cost per run is read from the short runs of that commit, 38 s for wake and 60 s for iip3.

The sign-off of commit 1e6aed2 on 8 cores took 7 min 21 s and 36.6 core-minutes, faults included. `.ci/run` on a clean clone of commit d8dfd9d, pinned to 2 cores with `taskset -c 0,1` and an empty HOME, ran `make test` to its end in 26 min 30 s and 46.5 core-minutes, against 50 minutes and 80 core-minutes. Its sign-off took 16 min 30 s of that for the benches alone, and every row and corner was run. The faults vx_short and ring_missing rebuild the block and plant their defects in one FDAI of `lpf5`. The same run on a clean clone of commit 593d38c took 23 min 16 s and 40.3 core-minutes, 170 s of its sign-off for the five faults.

## 8 Sign-off

`lpf5` passes drc, lvs and pex with the primitives and the FDAI, and the ac, noise, wake and iip3 benches run on its extracted netlist at every corner. The binding rows at each sign-off corner are listed below.

| Corner | f−3dB | DC gain | Peaking | Noise | Supply | Wake |
|--------|-------|---------|---------|-------|--------|------|
| tt | 19.98 MHz | −1.35 dB | 0.09 dB | 16.4 nV/√Hz | 3.21 mA | 0.306 µs |
| ss | 19.42 MHz | −1.42 dB | 0.06 dB | 16.8 nV/√Hz | 3.18 mA | 0.310 µs |
| ff | 20.55 MHz | −1.30 dB | 0.11 dB | 16.1 nV/√Hz | 3.24 mA | 0.302 µs |
| vlow | 19.80 MHz | −1.35 dB | 0.09 dB | 16.5 nV/√Hz | 3.17 mA | 0.306 µs |
| vhigh | 20.08 MHz | −1.35 dB | 0.08 dB | 16.4 nV/√Hz | 3.24 mA | 0.306 µs |
| cold | 20.75 MHz | −1.56 dB | 0.03 dB | 15.4 nV/√Hz | 3.20 mA | 0.304 µs |
| hot | 18.49 MHz | −0.99 dB | 0.22 dB | 18.5 nV/√Hz | 3.23 mA | 0.310 µs |
| `hot_18u` | 17.40 MHz | −0.92 dB | 0.25 dB | 18.8 nV/√Hz | 2.91 mA | 0.322 µs |
| `cold_22u` | 21.90 MHz | −1.59 dB | 0.02 dB | 15.2 nV/√Hz | 3.52 mA | 0.296 µs |
| `vhigh_22u` | 21.20 MHz | −1.39 dB | 0.07 dB | 16.2 nV/√Hz | 3.56 mA | 0.298 µs |
| `ss_cold_low` | 19.51 MHz | −1.60 dB | 0.02 dB | 15.9 nV/√Hz | 3.01 mA | 0.306 µs |
| `ff_cold_high_22u` | 22.65 MHz | −1.52 dB | 0.04 dB | 14.8 nV/√Hz | 3.58 mA | 0.292 µs |
| `cm_up` | 20.57 MHz | −2.97 dB | 0.30 dB | 19.9 nV/√Hz | 3.21 mA | 0.306 µs |
| `cm_down` | 19.38 MHz | +0.11 dB | 0.06 dB | 13.9 nV/√Hz | 3.21 mA | 0.306 µs |

Every row holds at every corner but the DC gain at `cm_down`, +0.11 dB against its 0 dB maximum, and +0.12 dB in the sign-off of `.ci/run` at commit d8dfd9d. The extracted gain sits 0.73 dB above the schematic's at typical, −1.35 dB against −2.08 dB, for the resistance of Section 4 that still lies in the core's wiring. That row is listed in `signoff/pending` with its figure, until the extracted block is centred when its wiring is folded back into the sizing (arclad architecture, Section 1.5). IIP3 is +6.05 dBm at typical and +3.83 dBm at `cm_down`, and the stretch row stays listed as out of reach. The sleep current is 2.8 nA at most (hot), and the f−3dB spread over 40 mismatch samples at typical is 0.75 % of its mean.

The extracted f−3dB at the three corners of DR18 is listed below beside the schematic's of the same commit.

| Corner | Schematic | Extracted | Ratio |
|--------|-----------|-----------|-------|
| tt | 20.154 MHz | 19.979 MHz | 0.991 |
| `hot_18u` | 17.551 MHz | 17.398 MHz | 0.991 |
| `ff_cold_high_22u` | 22.827 MHz | 22.648 MHz | 0.992 |

The extracted typical lies within DR18's 19.9 MHz ± 0.15 MHz with no fold-back, because the wiring capacitance of Section 6 and the gm that the remaining wiring resistance changes nearly offset. The margins are 0.40 MHz at the hot end and 0.35 MHz at the fast cold end.

The planted faults m1_wide and cy_half change the sizing that both the schematic and the layout read, M1's size and the Cy arrays where the FDAI and the schematic take them, and are judged on the extracted netlist. The README, Section 7, lists the five faults.

## 9 Layout check

The block keeps FDAI 1 and FDAI 2 (`lpf5_fdai1`, `lpf5_fdai2`), Md and M11 (`lpf5_Md`, `lpf5_M11`) and the quads M1, M5 and M9 (`lpf5_M1`, `lpf5_M5`, `lpf5_M9`) as cells of their own, each flat and placed once in the top cell. Everything else is flat in the top cell. Keeping these cells leaves the drawn shapes and the labels of the top cell as they were. Every layer of the flattened block matched the flat block of commit ad7e37a with no difference, and `signoff run --only drc,lvs,pex` passed 17 of 17 cells on it.

`make check-layout` runs `arclad check layout build/lpf5.gds`, which checks the block as the README, Section 4.3, describes. Its report on the layout of commit 593d38c is below, one line for each ring and each pair and a last line for the block.

```
PASS lpf5_M1 pair D=XAN G=XAP S=VINT / D=XAP G=XAN S=VINT: point-symmetric, 1 dummy finger at each end and a tie on each row, 2 rows in 1 well
PASS lpf5_M11 pair D=VSS G=VCM S=OUTN / D=VSS G=VCM S=OUTP: point-symmetric, 1 dummy finger at each end and a tie on each row, 6 rows in 6 wells
PASS lpf5_M5 pair D=XBN G=XBP S=VINT / D=XBP G=XBN S=VINT: point-symmetric, 1 dummy finger at each end and a tie on each row, 2 rows in 1 well
PASS lpf5_M9 pair D=OUTN G=OUTP S=VINT / D=OUTP G=OUTN S=VINT: point-symmetric, 1 dummy finger at each end and a tie on each row, 2 rows in 1 well
PASS lpf5_Md pair D=VSS G=INN S=XAN / D=VSS G=INP S=XAP: point-symmetric, 1 dummy finger at each end and a tie on each row, 6 rows in 6 wells
PASS lpf5_fdai1: p+ tap ring closed round 192 fingers and 32 MIM units
PASS lpf5_fdai1 pair D=VSS G=VSS S=YAN / D=VSS G=VSS S=YAP: point-symmetric, 1 dummy finger at each end and a tie on each row, 12 rows in 12 wells
PASS lpf5_fdai1 pair D=YAN G=YAP S=XAN / D=YAP G=YAN S=XAP: point-symmetric, 1 dummy finger at each end and a tie on each row, 6 rows in 6 wells
PASS lpf5_fdai1 pair D=YAN G=YAP S=XBN / D=YAP G=YAN S=XBP: point-symmetric, 1 dummy finger at each end and a tie on each row, 6 rows in 6 wells
PASS lpf5_fdai2: p+ tap ring closed round 192 fingers and 24 MIM units
PASS lpf5_fdai2 pair D=VSS G=VSS S=YBN / D=VSS G=VSS S=YBP: point-symmetric, 1 dummy finger at each end and a tie on each row, 12 rows in 12 wells
PASS lpf5_fdai2 pair D=YBN G=YBP S=OUTN / D=YBP G=YBN S=OUTP: point-symmetric, 1 dummy finger at each end and a tie on each row, 6 rows in 6 wells
PASS lpf5_fdai2 pair D=YBN G=YBP S=XBN / D=YBP G=YBN S=XBP: point-symmetric, 1 dummy finger at each end and a tie on each row, 6 rows in 6 wells
PASS lpf5: 2 FDAI cells and 5 other parts, 11 pairs of the netlist drawn in them, dummy fingers as declared on 11 nets
```

The clamps are kept as cells of their own in the same way (`lpf5_MCA`, `lpf5_MCB`, `lpf5_MCC`). On the layout of the commit that adds them, the check reads `PASS lpf5_MCA pair D=XAN G=XAN S=XAP / D=XAP G=XAP S=XAN: point-symmetric, 1 dummy finger at each end and a tie on each row, 2 rows in 2 wells`, the same for MCB and MCC, and `PASS lpf5: 2 FDAI cells and 8 other parts, 14 pairs of the netlist drawn in them, dummy fingers as declared on 11 nets`.

The header, the replica and the arrays hold no matched pair and are not checked. MH, MB, MS, MP, MN and the replica's devices have no twin in the netlist, so the block's own line does not ask for them.

## 10 Not covered

The items below are not covered by this layout or its tests.

- The sign-off's extraction leaves out the n-wells' junctions. Section 12 gives the project's own run with them.
- The crossings of DR7 and DR20 miss the f−3dB row on the extract as on the schematic (Section 12.6).
- Antenna rules and density rules are not run by the sign-off on this cell.

## 11 Common-mode sense

### 11.1 Floorplan

The common-mode sense (the filter schematic's datasheet, Section 12) is drawn in row 1 by `arclad.block.sense_layout`, flat in the top cell. Its resistors stand as one group of `rhigh` bars right of the header, with a substrate tap at its left, and its devices in a band of two rows below the header, with a channel of Metal4 lines between them. The band's upper row is turned over, so that its tracks face the channel. Row 1 is now 91.1 µm tall instead of 41.6 µm. Its parts are listed below.

| Place | Parts | Size |
|-------|-------|------|
| top, x −78.2 to 91.5 µm | the header with MB and the VCM replica | 169.7 µm by 41.6 µm |
| top, x 93.5 to 130.4 µm | RA, RB2, RB1, and RN1, RC1, RN3 mirrored with RN4, RC2, RN2 | 36.9 µm by 35.3 µm |
| upper band row | ST1 and ST2, STA and STB, SB4, SCC, SB2 and SB3, SN1 and SN2, SB1, SO, SSL | x ±120 µm, up to 14.5 µm tall |
| channel | 20 lines of Metal4 at 0.7 µm pitch | about 13 µm tall |
| lower band row | SC1 and SC2, SFA and SFB, SC3 and SC4 | x ±127 µm, 14.4 µm tall |

SC1 and SC2, SC3 and SC4, and SFA and SFB are common-centroid rows, SFA and SFB with a well for each source. The single-finger pairs ST1 and ST2, STA and STB, SN1 and SN2, and SB2 and SB3 are each one point-symmetric row with an off dummy at each end, which the schematic declares. VG3 runs from the channel down a line of Metal3 outside the p side's input line, beside no X or Y net, and meets the G port of each FDAI on Metal2. VG11 takes the axis lane of TopMetal2 from the sense down to M11's gate track, where VCM ran before, and VCM runs from the top edge to the sense. The block is 277.91 µm by 819.69 µm, 227,800 µm², against 275.06 µm by 771.24 µm for the sizing with the sense before the sense was drawn.

### 11.2 Sign-off

`.ci/run` on a clean clone of commit c72f39d, pinned to 2 cores, ran `signoff run signoff/lpf5.toml` to its end. It passed drc, lvs and pex on all 22 cells, `lpf5` with `parasitics = "rc"`, and caught the five faults. Every binding row held at the 18 corners on the extracted netlist, and the spec check stood open only on `model_match`, whose Verilog-A model is not built yet. The figures of each corner are listed below.

| Corner | f−3dB | DC gain | Peaking | Noise | Supply | Wake | IIP3 |
|--------|-------|---------|---------|-------|--------|------|------|
| tt | 19.94 MHz | −1.26 dB | 0.14 dB | 14.3 nV/√Hz | 3.20 mA | 0.791 µs | +4.21 dBm |
| ss | 19.39 MHz | −1.30 dB | 0.12 dB | 14.6 nV/√Hz | 3.17 mA | 0.803 µs | +4.27 dBm |
| ff | 20.48 MHz | −1.20 dB | 0.17 dB | 14.0 nV/√Hz | 3.22 mA | 0.763 µs | +4.13 dBm |
| vlow | 19.79 MHz | −1.25 dB | 0.15 dB | 14.3 nV/√Hz | 3.16 mA | 0.800 µs | +4.13 dBm |
| vhigh | 20.04 MHz | −1.26 dB | 0.14 dB | 14.3 nV/√Hz | 3.22 mA | 0.764 µs | +4.27 dBm |
| cold | 20.74 MHz | −1.50 dB | 0.07 dB | 13.4 nV/√Hz | 3.19 mA | 0.795 µs | +4.26 dBm |
| hot | 18.39 MHz | −0.82 dB | 0.31 dB | 16.1 nV/√Hz | 3.21 mA | 0.813 µs | +4.11 dBm |
| `hot_18u` | 17.24 MHz | −0.75 dB | 0.34 dB | 16.5 nV/√Hz | 2.90 mA | 0.865 µs | +3.17 dBm |
| `cold_22u` | 21.95 MHz | −1.54 dB | 0.06 dB | 13.1 nV/√Hz | 3.50 mA | 0.753 µs | +4.94 dBm |
| `vhigh_22u` | 21.21 MHz | −1.30 dB | 0.12 dB | 14.0 nV/√Hz | 3.54 mA | 0.753 µs | +4.97 dBm |
| `ss_cold_low` | 19.78 MHz | −1.54 dB | 0.05 dB | 13.8 nV/√Hz | 3.07 mA | 0.799 µs | +4.18 dBm |
| `ff_cold_high_22u` | 22.67 MHz | −1.48 dB | 0.08 dB | 12.8 nV/√Hz | 3.56 mA | 0.715 µs | +4.87 dBm |
| `cm_up` | 19.85 MHz | −1.86 dB | 0.20 dB | 15.5 nV/√Hz | 3.20 mA | 0.752 µs | +5.06 dBm |
| `cm_down` | 20.01 MHz | −0.67 dB | 0.11 dB | 13.2 nV/√Hz | 3.20 mA | 0.868 µs | +3.33 dBm |
| `hot_18u_cm_up` | 17.17 MHz | −1.34 dB | 0.42 dB | 17.9 nV/√Hz | 2.90 mA | 0.826 µs | +4.00 dBm |
| `hot_18u_cm_down` | 17.29 MHz | −0.15 dB | 0.30 dB | 15.3 nV/√Hz | 2.90 mA | 0.708 µs | +2.27 dBm |
| `ff_cold_high_22u_cm_up` | 22.58 MHz | −2.08 dB | 0.12 dB | 13.9 nV/√Hz | 3.56 mA | 0.748 µs | +5.74 dBm |
| `ff_cold_high_22u_cm_down` | 22.76 MHz | −0.89 dB | 0.07 dB | 11.9 nV/√Hz | 3.56 mA | 0.705 µs | +3.97 dBm |

f−3dB runs from 17.17 MHz at `hot_18u_cm_up` to 22.76 MHz at `ff_cold_high_22u_cm_down`, 1.0 % and 1.1 % inside the window, because `make size` now aims at 19.76 MHz and the extracted typical sits at 19.94 MHz (DR18). The sizing aimed at 20 MHz gave 23.03 MHz at `ff_cold_high_22u_cm_down` on an earlier run of this change. At that f−3dB the row failed without any fault, and the sign-off could not judge the fault cy_half, whose catch is a failure of that row. The DC gain at `cm_down` is −0.67 dB, so the row that stood pending there is met. The sleep current is 2.87 nA at most, at `hot_18u_cm_down`. The Monte Carlo spread of f−3dB over 40 samples at typical is 0.77 % of its mean. IIP3, a stretch row, is +2.27 dBm at worst and stays listed in `signoff/pending`.

The wake bench first ran 1.5 µs past SLEEP's edge. At `hot_18u_cm_down` the tone's amplitude then still moved by 0.084 dB over the run's last four periods, against the post script's 0.05 dB, and the run gave no figure. The amplitude climbs by about 0.3 dB between 0.8 and 1.4 µs after the edge as the sense's bias line settles, and stays within 0.003 dB from 1.5 µs on. On the extract of the sizing aimed at 20 MHz, runs of 2 µs and 2.5 µs past the edge both gave 0.706 µs at that corner, and the bench now runs 2 µs past the edge, the limit of the wake row.

The slow cold low crossing with the input 50 mV above VCM and 22 µA, mos_ss, 0 °C and 2.97 V, is not a sign-off corner. `signoff sim benches/corners.toml BENCH --corner ss_cold_low_22u_cm_up` ran it once on the extract of commit c72f39d. f−3dB is 20.45 MHz, the gain −2.16 dB, the peaking 0.08 dB, the noise 14.7 nV/√Hz, the supply 3.26 mA and the wake 0.812 µs. VINT is 2.742 V, the header keeps 0.229 V, and the core current less IBIAS stands 5.6 % below IBIAS times 156.

### 11.3 Test time

The wider core of the sizing with the sense makes each extracted run dearer. The extract of commit c72f39d holds 18,338 resistors and 1263 transistors, against 11,667 and 787 on commit 816fd3a. The ac, iip3 and wake benches therefore run on ngspice's KLU solver with a shunt of 1e15 Ω from every node to ground. Without the shunt, a KLU transient at typical did not pass 100 ns in 10 minutes. The noise bench runs its op on KLU and its noise analysis on the default solver, because ngspice 45 runs no noise analysis with KLU. The wake bench keeps its sleep op and its ac run on the default solver, because at `ss_cold_low` KLU gave −10.5 pA of sleep current where the default solver gives +1.3 pA. The benches at typical on the extract of commit c72f39d, run one at a time on one core, are listed below.

| Bench | Default solver | KLU | Figure, default solver | Figure, KLU |
|-------|----------------|-----|------------------------|-------------|
| ac | 25.4 s | 13.1 s | 19.936 MHz, −1.254 dB | 19.936 MHz, −1.254 dB |
| noise | 17.3 s | 11.6 s | 14.297 nV/√Hz | 14.297 nV/√Hz |
| wake | 97.5 s | 58.6 s | 0.792 µs | 0.791 µs |
| iip3 | 113.6 s | 60.8 s | +4.213 dBm | +4.213 dBm |

The ac, noise and iip3 benches' start now holds the sense's nodes. From the start without them, an earlier extract of this change reached its operating point at `ss_cold_low` only through ngspice's transient fallback, whose supply current stood 0.8 % above that of the direct solution.

`.ci/run` on a clean clone of commit c72f39d, pinned to 2 cores with `taskset -c 0,1` and an empty HOME, ran `make test` to its end in 42 min 18 s and 74.6 core-minutes, against 50 minutes and 80 core-minutes, with every row and corner. Its spec benches took 26 min 11 s, and the five faults 316 s. The folders' times give 595 s to the 58 ac runs, 108 s to the noise runs, 1090 s to the wake runs and 1184 s to the iip3 runs.

For more margin, the commit after c72f39d shortens two transients, each checked once at typical on the extract of commit c72f39d. The wake bench takes steps of at most 4 ns instead of 2 ns. It gave 0.792 µs against 0.791 µs at 2 ns and 0.790 µs in the long form of Section 7, and 0.709 µs at `hot_18u_cm_down` against the sign-off's 0.708 µs. At typical it took 42 s beside three other runs, against 59 s alone at 2 ns. The iip3 bench settles for 0.4 µs instead of 1 µs, as its first short form did (Section 7), and gave +4.222 dBm against +4.213 dBm. The alpha study, whose high-Q sizings ring longer, runs it with 1 µs of settling. `.ci/run` on a clean clone of commit c72ad63, which holds both, ran `make test` in 34 min 36 s and 60.2 core-minutes under the same conditions, with every row and corner. Its folders' times give 599 s to the wake runs and 904 s to the iip3 runs. Its wake figures lie within 0.021 µs of those of commit c72f39d at every corner, the largest change at `hot_18u_cm_up`, and its IIP3 figures within 0.02 dB.

## 12 Fold-back

This section gives the block sized with the wiring file folded back (arclad architecture, Section 1.5), with the overdrive clamps MCA, MCB and MCC (DR27). Every run named here was made on the working tree of the commit that adds the clamps, on the block built from the committed wiring file at a scale of 1.046, each from an extraction of its own, apart from the earlier rounds that Section 12.2 lists and the clean-clone runs that Section 12.7 names.

### 12.1 Wiring file

`make wiring` writes `data/lpf5_wiring.toml` from the built block (README, Section 5.9). Its node figures for the committed block are listed below, each differential except the level. The coupling is that between the two halves, and the ground figures are each half's capacitance to every other net. The wells column is each half's junctions, the kit's `ddnwpsub` at the node's level at typical, in series.

| Node | Wiring | Coupling | Ground, P and N | Wells | Level |
|------|--------|----------|-----------------|-------|-------|
| XA | 267.1 fF | 135.2 fF | 256.4 and 271.7 fF | 139.1 fF | 1.600 V |
| YA | 618.9 fF | 446.3 fF | 345.3 and 345.3 fF | 151.8 fF | 0.835 V |
| XB | 427.8 fF | 250.0 fF | 346.4 and 365.2 fF | 139.1 fF | 1.601 V |
| YB | 571.8 fF | 407.2 fF | 329.5 and 329.1 fF | 151.7 fF | 0.836 V |
| XC | 368.9 fF | 230.8 fF | 267.9 and 284.8 fF | 139.1 fF | 1.601 V |

Each half of every node holds 14 wells of 6.82 µm by 11.98 µm, 81.70 µm² and 37.6 µm each, 1143.9 µm² and 526.4 µm in all. Each half of XA, XB and XC also holds the well of its clamp device, 35.32 µm² and 24.08 µm, so that its 15 wells come to 1179.2 µm² and 550.5 µm. `arclad.bench.wells` reads 165 wells in the block. Of these, 157 lie on labelled nets. The other 8 lie on CT1, CT2, CG3 and CVB of the sense and NR of the replica, which carry no label, and each is tied to the extract's node through Magic's piece names, which give a well's lower left corner in steps of 5 nm. tests/test_wells.py holds the closed form of the junction against an ngspice ac run of one `ddnwpsub` within 2 %. For a drawn well both give 18.958 fF at 1.60 V and 21.683 fF at 0.835 V.

The wiring figures were checked against a second simulation (DR21), last on the extract of round 5 of Section 12.2. An ac run at 1 MHz of the extract with the MOS removed, every other net grounded, less a run of the drawn arrays alone, is compared below with the figure that `arclad.bench.wiring` reads. tests/test_extracted.py runs the same comparison on every run of `make test`, within 1 % or 2 fF.

| Node | ac run less the array | Read | Read with each coupling twice |
|------|-----------------------|------|-------------------------------|
| XA | 267.21 fF | 267.21 fF | 402.61 fF |
| XB | 428.00 fF | 428.15 fF | 678.58 fF |
| XC | 369.13 fF | 369.13 fF | 600.27 fF |
| YA | 618.50 fF | 618.93 fF | 1065.20 fF |
| YB | 568.40 fF | 571.82 fF | 979.00 fF |

The file's gains are −2.730, −3.335 and −2.160 dB on the schematic at typical, `cm_up` and `cm_down`, and −1.971, −2.579 and −1.417 dB on the extract. The offset is therefore +0.759, +0.756 and +0.743 dB, +0.750 dB midway.

### 12.2 Fold-back and rounds

`arclad size` takes each node's wiring and wells off its fitted array and multiplies the five by one scale. It aims the typical gain at −2.0 dB less the offset midway, less the schematic's asymmetry between the common-mode cases (−0.018 dB) and less the schematic's departure from the sizing at typical (+0.048 dB), which is −2.780 dB. The arrays are listed below.

| Array | Fitted | Wiring and wells | Drawn |
|-------|--------|------------------|-------|
| C1 | 1.303 pF | 0.406 pF | 0.938 pF |
| Cy1/2 | 25.000 pF | 0.771 pF | 25.343 pF |
| C3 | 12.482 pF | 0.567 pF | 12.463 pF |
| Cy2/2 | 20.902 pF | 0.724 pF | 21.107 pF |
| C5 | 8.290 pF | 0.508 pF | 8.140 pF |

The rounds that found the scale and the offset are listed below. Each sized the block from the file of the round before, built and extracted it, and wrote the file again with `python3 -m arclad.bench.foldback`. Round 0 is the block of commit 33124d3, sized at 19.76 MHz with no file. The first scale came from the sizing's network. With round 0's arrays and its wiring and wells, the network gives 19.11 MHz against the 19.82 MHz of the extract with the wells, a ratio of 1.037, and the scale of round 1 puts the network times that ratio at 19.9 MHz.

| Round | Scale | Gain target | Extract f−3dB | With the wells | Gain midway |
|-------|-------|-------------|---------------|----------------|-------------|
| 0 | none | −2.100 dB | 19.938 MHz | 19.818 MHz | −1.264 dB |
| 1 | 1.044 | −2.775 dB | 20.052 MHz | 19.942 MHz | −1.994 dB |
| 2 | 1.046 | −2.778 dB | 20.004 MHz | 19.892 MHz | −2.000 dB |
| 3 | 1.046 | −2.778 dB | 20.003 MHz | 19.889 MHz | −2.000 dB |
| 4 | 1.046 | −2.778 dB | 19.993 MHz | 19.879 MHz | −1.998 dB |
| 5 | 1.046 | −2.780 dB | 19.981 MHz | 19.877 MHz | −1.998 dB |

Round 3 sized from the file of round 2, and its fresh file differed from it by at most 0.14 fF of wiring and 0.003 MHz. Round 4 is the block with the clamps, sized from the same file. The clamps' parts, their wells and the longer channels add 17.3 to 17.5 fF of wiring and 6.4 fF of wells at each X node, and the file of round 4 is committed. Round 5 sized from it, which took that capacitance off C1, C3 and C5, and its fresh file differs from the committed one by at most 0.4 fF of wiring, and in f−3dB by 0.012 MHz without the wells and 0.002 MHz with them. The clamps' own device capacitance is not in the file, and round 5 stands 0.023 MHz below the 19.9 MHz aim with the wells, inside the 0.15 MHz of DR18.

### 12.3 Sign-off

`signoff run signoff/lpf5.toml` on the centred block with the clamps passed drc, lvs and pex on all 22 cells, and every binding row held at the 18 corners on the extract. The spec check stood open on `model_match` alone. The project's own row `overdrive` gave −1.98 dB at typical on the extract. The figures of each corner are listed below, extract first and the schematic's from `make corners` in brackets.

| Corner | f−3dB | DC gain | Peaking | Noise | Supply |
|--------|-------|---------|---------|-------|--------|
| tt | 20.00 (19.96) MHz | −1.97 (−2.73) dB | 0.03 (0.00) dB | 14.5 (16.4) nV/√Hz | 3.20 (3.20) mA |
| ss | 19.43 (19.43) MHz | −2.04 (−2.76) dB | 0.01 (0.00) dB | 14.8 (16.7) nV/√Hz | 3.17 (3.17) mA |
| ff | 20.53 (20.49) MHz | −1.96 (−2.73) dB | 0.03 (0.00) dB | 14.2 (16.1) nV/√Hz | 3.22 (3.22) mA |
| vlow | 19.83 (19.81) MHz | −1.98 (−2.72) dB | 0.03 (0.00) dB | 14.5 (16.4) nV/√Hz | 3.16 (3.16) mA |
| vhigh | 20.08 (20.05) MHz | −1.99 (−2.74) dB | 0.02 (0.00) dB | 14.5 (16.4) nV/√Hz | 3.22 (3.22) mA |
| cold | 20.79 (20.76) MHz | −2.21 (−2.98) dB | 0.00 (0.00) dB | 13.6 (15.4) nV/√Hz | 3.19 (3.19) mA |
| hot | 18.42 (18.41) MHz | −1.60 (−2.31) dB | 0.15 (0.03) dB | 16.4 (18.4) nV/√Hz | 3.21 (3.21) mA |
| `hot_18u` | 17.27 (17.28) MHz | −1.53 (−2.20) dB | 0.18 (0.05) dB | 16.7 (18.7) nV/√Hz | 2.90 (2.90) mA |
| `cold_22u` | 22.00 (21.95) MHz | −2.24 (−3.05) dB | 0.00 (0.00) dB | 13.3 (15.2) nV/√Hz | 3.50 (3.50) mA |
| `vhigh_22u` | 21.25 (21.21) MHz | −2.04 (−2.82) dB | 0.01 (0.00) dB | 14.2 (16.2) nV/√Hz | 3.54 (3.54) mA |
| `ss_cold_low` | 19.81 (19.84) MHz | −2.25 (−2.98) dB | 0.00 (0.00) dB | 14.0 (15.8) nV/√Hz | 3.06 (3.07) mA |
| `ff_cold_high_22u` | 22.72 (22.64) MHz | −2.19 (−3.02) dB | 0.00 (0.00) dB | 13.0 (14.9) nV/√Hz | 3.56 (3.56) mA |
| `cm_up` | 19.88 (19.87) MHz | −2.58 (−3.34) dB | 0.07 (0.00) dB | 15.7 (17.7) nV/√Hz | 3.20 (3.20) mA |
| `cm_down` | 20.06 (20.02) MHz | −1.42 (−2.16) dB | 0.00 (0.01) dB | 13.5 (15.2) nV/√Hz | 3.20 (3.20) mA |
| `hot_18u_cm_up` | 17.20 (17.22) MHz | −2.11 (−2.79) dB | 0.25 (0.12) dB | 18.1 (20.2) nV/√Hz | 2.90 (2.90) mA |
| `hot_18u_cm_down` | 17.33 (17.32) MHz | −0.93 (−1.60) dB | 0.13 (0.01) dB | 15.5 (17.3) nV/√Hz | 2.89 (2.90) mA |
| `ff_cold_high_22u_cm_up` | 22.62 (22.56) MHz | −2.78 (−3.63) dB | 0.02 (0.00) dB | 14.1 (16.1) nV/√Hz | 3.56 (3.56) mA |
| `ff_cold_high_22u_cm_down` | 22.82 (22.72) MHz | −1.61 (−2.45) dB | 0.00 (0.02) dB | 12.1 (13.8) nV/√Hz | 3.56 (3.56) mA |

The least margin of each binding row is listed below.

| Row | Worst | Corner | Limit | Margin |
|-----|-------|--------|-------|--------|
| f3db, low end | 17.20 MHz | `hot_18u_cm_up` | 17 MHz | 0.20 MHz, 1.2 % |
| f3db, high end | 22.82 MHz | `ff_cold_high_22u_cm_down` | 23 MHz | 0.18 MHz, 0.8 % |
| dc_gain, low end | −2.78 dB | `ff_cold_high_22u_cm_up` | −4 dB | 1.22 dB |
| dc_gain, high end | −0.93 dB | `hot_18u_cm_down` | 0 dB | 0.93 dB |
| peaking | 0.25 dB | `hot_18u_cm_up` | 1 dB | 0.75 dB |
| noise | 18.1 nV/√Hz | `hot_18u_cm_up` | 30 nV/√Hz | 11.9 nV/√Hz |
| idd | 3.56 mA | `ff_cold_high_22u_cm_down` | 4 mA | 0.44 mA |
| wake | 0.861 µs | `hot_18u` | 2 µs | 1.14 µs |

The schematic now sits 0.66 to 0.85 dB below the extract in gain, since the sizing aims the extract at the centre. Its f−3dB lies within 0.5 % of the extract's at every corner, as it did before the fold-back, 19.92 against 19.94 MHz at typical on the block of commit 33124d3. The extraction adds 2.2 pF of wiring over the five nodes and yet leaves f−3dB where the schematic has it, so something else in the extract raises it by about the same share. That was not traced, and the scale of 1.046 holds it as it stands. The Monte Carlo spread of f−3dB over the sign-off's 40 samples at typical is 0.203 MHz about a mean of 20.06 MHz, 1.01 %, against 0.90 % on the block before the clamps. That rise was not traced, and both lie far inside the stretch row's 6 %. IIP3, a stretch row, is +5.16 dBm at typical and +3.25 dBm at worst, at `hot_18u_cm_down`. The sleep current is 2.87 nA at most.

The sign-off of this run printed no note of an operating point reached through ngspice's transient fallback. The runs before the clamps noted it for a few of the 40 Monte Carlo samples of the ac bench and for the wake bench's awake operating point at `cm_up` and `cm_down`, and Section 12.7 gives its cost.

### 12.4 Wells

`make study-extract` ran the ac, noise and wake benches on the extract and on a copy with one kit junction for each of the 165 drawn wells, one run at a time beside other runs, in 24 min 43 s and 20.3 core-minutes. Its figures are listed below, extract first and with the wells in brackets. Every binding row held with the wells.

| Corner | f−3dB | DC gain | Peaking | Noise | Wake |
|--------|-------|---------|---------|-------|------|
| tt | 19.98 (19.88) MHz | −1.99 (−1.98) dB | 0.03 (0.07) dB | 14.5 (14.5) nV/√Hz | 0.768 (0.805) µs |
| `hot_18u` | 17.27 (17.16) MHz | −1.53 (−1.51) dB | 0.18 (0.24) dB | 16.7 (16.7) nV/√Hz | 0.861 (0.874) µs |
| `ff_cold_high_22u` | 22.72 (22.60) MHz | −2.19 (−2.19) dB | 0.00 (0.01) dB | 13.0 (13.0) nV/√Hz | 0.706 (0.738) µs |
| `cm_up` | 19.88 (19.77) MHz | −2.58 (−2.58) dB | 0.07 (0.12) dB | 15.7 (15.7) nV/√Hz | 0.751 (0.768) µs |
| `cm_down` | 20.06 (19.95) MHz | −1.42 (−1.42) dB | 0.00 (0.03) dB | 13.5 (13.5) nV/√Hz | 0.809 (0.855) µs |

The wells lower f−3dB by 0.47 to 0.64 %. At `hot_18u` f−3dB falls from 17.27 to 17.16 MHz, 0.9 % inside the row, and at `ff_cold_high_22u` from 22.72 to 22.60 MHz, 1.7 % inside. The study was not run at `hot_18u_cm_up`, where the sign-off's 17.20 MHz would fall to about 17.09 MHz by the share of `hot_18u`. The runs with the wells are not part of `make test`, because they would add about 20 core-minutes to a run that took 64 to 104 core-minutes against 80 in the clean-clone runs of Section 12.7. `make check-wiring` runs the typical one on every run of `make test`.

### 12.5 Wiring resistance

The extracted resistors carry the typical sheet resistances and no temperature coefficient. The SG13G2 Process Specification gives Metal2 to Metal5 at 73 to 103 mΩ/sq against 88 (Section 2.13), with 3400 to 3800 ppm/K, which is +19 % at 80 °C, and Via1 to Via4 at 5 to 20 Ω against 9 (Section 2.14). `make study-extract` ran the ac bench with every extracted resistor scaled by 0.8 and by 1.4, and the gains are listed below.

| Corner | ×0.8 | ×1 | ×1.4 |
|--------|------|----|------|
| hot | −1.737 dB | −1.590 dB | −1.326 dB |
| `cm_up` | −2.727 dB | −2.579 dB | −2.291 dB |
| `cm_down` | −1.562 dB | −1.417 dB | −1.132 dB |

The gain offset thus moves by −0.15 dB at 0.8 and by +0.26 to +0.29 dB at 1.4, and f−3dB by −0.2 to −0.3 % and +0.6 %. At 1.4 the highest gain of the sign-off, −0.93 dB at `hot_18u_cm_down`, would come to about −0.65 dB, still within the row.

### 12.6 Crossings

The crossings of arclad architecture, Section 3.1, were run once on the extract with `signoff sim benches/corners.toml BENCH --corner NAME`. The slow cold low crossing and the fast cold high crossing at 22 µA are sign-off corners, whose figures are in Section 12.3. The others are listed below, with the schematic's f−3dB from `make corners` in brackets.

| Crossing | MOS, VDD, temperature | Setting | f−3dB | DC gain | Peaking | Noise | Supply | Wake |
|----------|-----------------------|---------|-------|---------|---------|-------|--------|------|
| `ff_hot_low` | mos_ff, 2.97 V, 80 °C | | 18.77 (18.75) MHz | −1.54 dB | 0.17 dB | 16.1 nV/√Hz | 3.21 mA | 0.807 µs |
| `ff_hot_high` | mos_ff, 3.63 V, 80 °C | | 18.95 (18.91) MHz | −1.55 dB | 0.16 dB | 16.0 nV/√Hz | 3.25 mA | 0.800 µs |
| `ff_cold_bcs` | mos_ff, 3.3 V, 0 °C | `cap_bcs` | **23.58** (23.56) MHz | −2.15 dB | 0.01 dB | 13.3 nV/√Hz | 3.21 mA | 0.746 µs |
| `ss_hot_wcs` | mos_ss, 3.3 V, 80 °C | `cap_wcs` | **16.41** (16.40) MHz | −1.63 dB | 0.11 dB | 16.7 nV/√Hz | 3.19 mA | 0.821 µs |
| `ss_hot_18u` | mos_ss, 3.3 V, 80 °C | IBIAS 18 µA | **16.84** (16.86) MHz | −1.55 dB | 0.17 dB | 17.1 nV/√Hz | 2.88 mA | 0.867 µs |
| `ss_hot_low_18u` | mos_ss, 2.97 V, 80 °C | IBIAS 18 µA | **16.70** (16.73) MHz | −1.54 dB | 0.18 dB | 17.1 nV/√Hz | 2.84 mA | 0.870 µs |
| `ss_cold_low_22u_cm_up` | mos_ss, 2.97 V, 0 °C | IBIAS 22 µA, input 50 mV above VCM | 20.44 (20.54) MHz | −2.86 dB | 0.00 dB | 14.9 nV/√Hz | 3.25 mA | 0.710 µs |

The four figures in bold miss the f−3dB row, as they do on the schematic. The MIM crossings of DR7 need the cap_cmim bandwidth trim, and the slow hot crossings at 18 µA of DR20 span, with `ff_cold_high_22u` at 22.72 MHz, a ratio of 1.36 against the window's 1.353, so no centring passes them. All four stay in `signoff/pending` with these figures. Every other binding row holds at every crossing. At the slow cold low crossing with +50 mV and 22 µA, VINT is 2.747 V and the header keeps 0.223 V, and the core current less IBIAS stands 5.9 % below IBIAS times 156.

### 12.7 Test time

`.ci/run` on a clean clone of commit 1b52dc4, which holds this change, pinned to 2 cores with `taskset -c 0,1` and an empty HOME, passed in 47 min 6 s and 82.6 core-minutes, against 50 minutes and 80 core-minutes. Its sign-off caught the five faults and passed drc, lvs and pex, with the spec check open on `model_match` alone. The spec benches took 1740 s of it and the faults 323 s. The other six cores of the machine ran `signoff run --only faults` and `make study-extract` during that run, which slows the pinned run, so the figure is an upper bound. `make check-wiring` adds seven ac runs, three of them on the extract, and the operating point of `benches/levels.sp`.

`.ci/run` on a clean clone of commit c149b94, which changes only a docstring, a help line and records, ran with nothing else on the machine and passed in 48 min 35 s and 82.7 core-minutes. Its spec benches took 1581 s and its faults 530 s, against 1221 s and 370 s on commit 33124d3. The run folders give 848 s to the 58 ac runs, 123 s to the noise runs, 1045 s to the wake runs and 933 s to the iip3 runs. The wake runs at tt, `ss_cold_low`, `cm_up` and `cm_down` took 83 to 157 s against 35 to 60 s at the others, because the awake op of the gate's ac run, which starts from the sleep levels of the bench's start, failed gmin and source stepping on the default solver and fell back to ngspice's transient op. Two of the 40 Monte Carlo samples of the ac bench did the same, at 72 and 77 s against about 10 s.

The wake bench's awake op therefore now runs on KLU as well, with `rshunt` set before the ac run, so that nothing returns to the default solver after KLU. On the extract of this section, run one at a time beside other runs, the two forms gave the times and figures below.

| Corner | Default solver | KLU | cgate_pf, default and KLU | wake_us, default and KLU |
|--------|----------------|-----|---------------------------|--------------------------|
| tt | 148.2 s | 57.8 s | 1.446 and 3.074 pF | 0.755 and 0.768 µs |
| `ss_cold_low` | 56.5 s | 37.3 s | 3.217 and 3.217 pF | 0.766 and 0.766 µs |
| `ff_cold_high_22u` | 43.1 s | 36.6 s | 3.164 and 3.164 pF | 0.704 and 0.704 µs |
| `cm_up` | 146.0 s | 74.6 s | 1.446 and 1.446 pF | 0.751 and 0.751 µs |

At tt the default solver's awake op came from the transient fallback and read the gate at 1.446 pF, while KLU solved it directly at 3.074 pF, and the wake transient, which starts from its own sleep op, moved by 13 ns. Over the 18 sign-off corners on KLU the awake op falls back only at `cm_up` and `cm_down`, which still read 1.446 pF, and the gate reads 3.01 to 3.22 pF at the other 16. The gate's figure is not a row.

`.ci/run` on a clean clone of commit 44c92ec, which holds the wake bench on KLU, ran with nothing else on the machine and passed in 44 min 5 s and 76.1 core-minutes, against 50 minutes and 80 core-minutes. Its spec benches took 1524 s and its faults 319 s. The run folders give 821 s to the ac runs, 126 s to the noise runs, 895 s to the wake runs and 1035 s to the iip3 runs. The awake op fell back at `cm_up`, `cm_down` and tt, and the iip3 runs took 102 s more than in the run of commit c149b94, since each extraction names its nodes afresh and the solvers' paths change with the order. At every corner its figures lie within 0.005 MHz of f−3dB, 0.002 dB of gain and peaking, 0.002 nV/√Hz of noise and 0.013 µs of wake of the sign-off run of Section 12.3, and the 40 samples give a spread of f−3dB of 0.90 %. The three runs of this change thus took 76 to 83 core-minutes, so the margin to 80 core-minutes is small and not held from one run to the next.

`.ci/run` on a clean clone of commit 6018ccd, which adds the overdrive bench, the clamps and the overdrive study, ran with nothing else on the machine but a few seconds of another check, and passed in 61 min 28 s and 99.9 core-minutes, against 50 minutes and 80 core-minutes, and over the 60 minutes of CI of arclad architecture, Section 1.4. Its sign-off stood open on `model_match` alone and caught the six faults. Its spec benches took 1782 s, its faults 463 s and its pytest 527 s. The run folders give 812 s to the ac runs, 156 s to the noise runs, 898 s to the wake runs, 1318 s to the iip3 runs and 57 s to the overdrive run. The change itself adds about 3 to 4 core-minutes: the overdrive run, the fault clamp_missing, which runs two cases of tests/test_overdrive.py in a copy of the project, and about 10 s of pytest. The rest of the rise over the run of commit 44c92ec was not traced to the change. On the same machine the same day, the pytest of commit 01b945c, the last commit before the change, took 379 s alone, and 488 s while the pytest of this change ran beside it on two other cores and took 497 s, so the machine's speed moved by more than the change costs. The iip3 runs took 283 s more than in the run of commit 44c92ec, as extractions named afresh have done before. That run thus missed the CI budget.

`.ci/run` on a clean clone of commit f4e59c4, which changes documents alone and holds the block of commit 6018ccd, ran with nothing else on the machine and passed in 36 min 48 s and 63.6 core-minutes. Its sign-off stood open on `model_match` alone and caught the six faults. Its spec benches took 1202 s, its faults 336 s and its pytest 248 s. The clean clone of commit 38e5a99, which also holds that block, had passed in 61 min 5 s and 104.1 core-minutes. The same block thus took 64 to 104 core-minutes, so the CI budget is met on some runs of this machine and missed on others.
