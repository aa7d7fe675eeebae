# arclad

arclad is a Python package that sizes, draws and signs off baseband filters on the IHP SG13G2 kit. It drives xschem, ngspice, KLayout and Magic, and every layout is drawn shape by shape by its own `klayout.db` code.

## 1 Design

The first block, `lpf5`, is the fifth-order transistorized LC-ladder low-pass filter of A Fifth-Order 20-MHz Transistorized-LC-Ladder LPF (Sections II and III), moved to 3.3 V thick-oxide PMOS (`sg13_hv_pmos`) and given a sleep pin for burst operation. It is a doubly terminated Butterworth ladder at 20 MHz whose two series inductors are Q-enhanced floating differential active inductors. A PMOS header mirrors IBIAS into the whole core current, so the supply current and the bandwidth both follow IBIAS.

The ports of `lpf5` are listed below.

| Port       | Direction | Description |
|------------|-----------|-------------|
| VDD        | supply    | 3.3 V ±10 % |
| VSS        | supply    | ground and substrate |
| INP, INN   | input     | differential input, DC coupled, from a buffer of low output impedance that takes its common mode from VCM |
| OUTP, OUTN | output    | differential output, rated for 1 pF on each side |
| VCM        | output    | common-mode reference from the replica bias, for the driver's common-mode loop |
| SLEEP      | input     | high (VDD) puts the block to sleep, low (VSS) wakes it |
| IBIAS      | input     | 20 µA ±10 % over process, supply and temperature, drawn out of the block by the receiver's bias generator and switched off whenever SLEEP is high |

Every figure of the block is for an ideal buffer at INP and INN. A resistive source lowers f−3dB.

The IBIAS error of ±10 % is part of the interface. A generator outside it, such as an untrimmed resistor-based one, must be trimmed by the receiver. The block is to meet every row of the specification with IBIAS anywhere from 18 µA to 22 µA, and the filter schematic does at the seven corners (Section 5.5).

The filter core is sized (Section 3). Its first FDAI has a netlist and a layout, signed off as a cell of its own and held by the project's layout check, and a bench of its own reproduces the source paper's Q trend and checks its noise (Section 4). The filter's schematic and layout are built from the same sizing report, and the layout is signed off with its wiring resistance and held by the layout check, so the binding rows of the ac, noise, wake and iip3 benches and the project's overdrive row hold its extracted netlist (Section 5). The list of what is not built or not met is `signoff/pending`.

## 2 Primitives

The primitive cells are drawn by `arclad prim` and each is signed off as a cell of its own. Each command writes a layout `NAME.gds` and a schematic netlist `NAME.spice`. The netlist is rendered from a jinja2 template from the same parameters, apart from the layout code.

The commands are listed below.

| Command | Cell | Ports |
|---------|------|-------|
| `arclad prim mos --dev sg13_hv_pmos --w 12u --l 0.5u --nf 4` | finger MOS, bulk tied to source in its own n-well | D G S |
| `arclad prim mos --dev sg13_hv_nmos --w 4u --l 10u --nf 2` | finger NMOS, bulk on a p+ substrate tap below the row | D G S B |
| `arclad prim pair --dev sg13_hv_pmos --w 6u --l 1u --nf 4 --style ccent --dummies 1` | common-centroid pair ABBA, one shared well | DA DB GA GB S |
| `arclad prim pair ... --style interdig` | interdigitated pair ABAB | DA DB GA GB S |
| `arclad prim pair ... --style interdig --group 3` | interdigitated pair in runs of three units, AAABBB | DA DB GA GB S |
| `arclad prim pair ... --wells split` | either pair with a well for each device | DA DB GA GB SA SB |
| `arclad prim pair --dev sg13_hv_nmos --w 4u --l 10u --nf 4 --style ccent --dummies 1` | NMOS pair ABBA, source on the substrate tap | DA DB GA GB S |
| `arclad prim quad --dev sg13_hv_pmos --w 8u --l 0.5u --nf 8 --dummies 1` | cross-coupled pair on two rows, point-symmetric, one shared well | P N S |
| `arclad prim ring --around build/pair_ccent.gds --kind sub` | substrate guard ring, p+ tap tied to VSS, round a built cell | the cell's ports and VSS |
| `arclad prim ring --around build/pair_ccent.gds --kind nwell` | n-well guard ring, n+ tap in an n-well ring tied to VDD | the cell's ports and VDD |
| `arclad prim caparray --unit cap_cmim --cells 4` | cap_cmim units in parallel on a near-square grid | PLUS MINUS |
| `arclad prim caparray --unit cap_cmim --cells 8 --diff` | differential cap_cmim array, common-centroid checkerboard | P N |
| `arclad prim header --w 40u --l 0.5u` | thick-oxide PMOS sleep header with its gate switch | VDD VSS VINT GATE SLEEP |
| `arclad prim res --w 0.5u --l 20u --bars 4` | rhigh poly resistor of straight bars in series, with a substrate tap | PLUS MINUS VSS |

A pair's `--w` is the total width of each device, split over `--nf` fingers. Each device is built of units of two fingers around one drain, so `ccent` needs nf a multiple of 4 and `interdig` an even nf. `--group` sets the units of one device in each run of an `interdig` pair, 1 by default, and must divide the units of each device. In `interdig` the gates of A turned 180° about the pair's centre land on those of B. `--dummies` gives the dummy fingers at each end of each well, tied to that well's source. `--out` sets the output path without suffix, `build/` and the command's name by default.

An NMOS (`sg13_hv_nmos`) row is n+ diffusion in the substrate under one ThickGateOx rectangle, with a p+ substrate tap below it in place of the n-well tie, and the tap's Metal1 is the row's bus. In the finger NMOS the bus is the bulk B, and drains, gates and sources go up to Metal2 tracks D, G and S. In the NMOS pair the bus is the shared source S, which is therefore also the bulk, as in a current mirror on VSS. An NMOS pair has no `--wells split`, because all its taps meet one substrate, and the quad draws PMOS alone. The layout check (Section 4.3) reads PMOS fingers, so the NMOS pair is held by its own tests instead.

In the quad, device A has drain P and gate N and device B has drain N and gate P. Each row holds one unit of two fingers of each device per four fingers of nf, so nf is a multiple of 4. The top row is the bottom row turned 180° about the cell's centre, wiring included, so each device lies on the diagonals.

A ring reads the wrapped cell's GDS and the netlist beside it, copies the cell flat into its own top cell and draws a closed ring of tap Activ with contacts and Metal1 all round. `--net` names the ring's net. It must not be a port of the wrapped cell, because the command draws no metal between them. The ring keeps each rule's space to the wrapped cell's shapes of each layer, measured to their bounding box, and then widens its hole until each side holds its contacts at their pitch from corner to corner.

A cap_cmim unit is `--w` by `--l` of MIM, 10 µm by 10 µm by default, on a Metal5 bottom plate with a TopMetal1 top plate over a grid of Vmim. In the differential array, unit A has its top plate on P and unit B on N, so that P and N each carry the same number of top and bottom plates. The units of A and the units of B are each point-symmetric about the array's centre, wiring included, which needs a multiple of 4 cells. The buses of P run on TopMetal1 and those of N on Metal5, so the wiring of the two nets is not alike in layer. The netlist lists each unit with its top plate first.

The header's PMOS MH has source VDD, gate GATE and drain VINT, and mirrors the bias that the block's reference device sets on GATE. The reference device is not in this cell. When SLEEP is high, the PMOS switch MS (20 µm by 0.4 µm) pulls GATE to VDD, driven by an inverter of a PMOS and a thick-oxide NMOS (`sg13_hv_nmos`). A single switch gated by SLEEP can't do this, because a PMOS gated by SLEEP conducts on the wrong level and an NMOS leaves GATE a threshold below VDD. The inverter's NMOS and its substrate tap need VSS, so the header has a VSS port as well as VDD, VINT, GATE and SLEEP. MS is sized to hold GATE within a few millivolts of VDD with 20 µA still drawn out of GATE. `--nf` is the number of MH's fingers, by default the fewest whose width is on the grid and within the n-well tie's reach.

A resistor's bars are kit `rhigh` devices, each `--w` wide with a PolyRes body `--l` long between the edges of its SalBlock. The bars stand side by side at the least GatPoly space (Gat.b), and Metal1 joins their contacted GatPoly heads alternately at the top and the bottom. One SalBlock covers the bodies, and one rectangle each of pSD, nSD and EXTBlock covers the bars and their heads, which is how the kit's deck and Magic recognise rhigh. PLUS is the bottom head of the first bar and MINUS the free head of the last. A p+ substrate tap below the bars is the port VSS, the third terminal of every bar. The netlist lists each bar as an `rhigh` instance, in series from PLUS to MINUS, and states the total resistance at typical.

The kit's model takes 1360 Ω/sq over a width of w − 0.08 µm, because its subcircuit narrows w by 0.04 µm and its r3_cmc model by 0.04 µm more, and adds 80 Ω·µm / w at each end. A bar 0.5 µm wide thus has 1619 Ω for each drawn square and 160 Ω at each end, and `--w 0.5u --l 20u --bars 4` states 260.3 kΩ. The tests hold the stated resistance to an ngspice operating point of the netlist within 2 %.

The limits of the generators are listed below.

| Input | Least | Greatest | Reason |
|-------|-------|----------|--------|
| l of `sg13_hv_pmos` | 0.40 µm | | least length of `sg13_hv_pmos` (Gat.a4) |
| l of `sg13_hv_nmos` | 0.45 µm | | least length of `sg13_hv_nmos` (Gat.a3) |
| finger width w/nf | 0.30 µm | 19.56 µm | one contact in Activ (Cnt.a, Cnt.c), and every P+ diffusion within 20 µm of the n-well tie (LU.a) or every N+ diffusion within 20 µm of the substrate tie (LU.b) |
| nf | 1 | | |
| w, l | | | on the 5 nm grid |
| quad nf | 4 | | a multiple of 4, one unit of two fingers of each device on each row |
| cap_cmim w, l | 1.14 µm | | least MIM width (MIM.a) |
| cap_cmim w·l | 1.30 µm² | 5625 µm² | MIM area of one device (MIM.f, MIM.g) |
| cells | 1 | | with `--diff`, a multiple of 4 |
| pair group | 1 | | divides nf/2, and only with `--style interdig` |
| res w | 0.50 µm | | least rhigh width (Rhi.a) |
| res l | 0.96 µm | | least length of the kit's rhigh PCell (rhigh_minL) |
| res bars | 1 | | |

An unknown device, a size outside these limits or a missing argument stops the command with a one-line message and a non-zero exit, and leaves no file.

The rule values that the generators use are in `arclad/tech.py`, each under its name in the SG13G2 Layout Rules, and a test compares each with the kit's KLayout DRC deck.

## 3 Sizing

### 3.1 Method

`arclad size fdai --fc 20e6 --order 5 --proto butterworth` sizes the filter core from the device tables and writes the sizing report `build/lpf5.json`. `make size` runs it with `--wiring data/lpf5_wiring.toml --scale 1.046`, and `make all` runs it too. The wiring file holds what extraction adds to the block (Section 5.9), and the sizing folds it back, so that the extracted f−3dB with the wells sits at 19.9 MHz at typical and the extracted gain midway between the common-mode cases at −2.0 dB (DR18, DR23, DR24). The report holds every device (model, w, l, nf, finger width, current, gm, gds), every capacitor as a differential value with its node's wiring, wells and fitted value, the fold-back's scale and gain offsets, GA, GB and GC, alpha, the unit current, VCM, the predicted figures at typical, the FDAI figures of equations (1) to (6), and the gain, f−3dB, peaking, noise, VINT and VCM at each corner of the tables.

The core is the device table of arclad architecture, Section 1.2, with the common-mode sense of Section 5.8 on the gates of M3, M7, M11 and MR3. M2, M4, M6, M8, Md and M11 are unit devices and M3 and M7 are two units. M1, M5 and M9 are alpha units wide and 0.4 µm long, which lowers VINT as the design review asks (DR8). Every other device is 0.5 µm long, and every finger is at most 10 µm wide, the edge of the model's range. The replica is one stack of three diode-connected devices from VINT, copies of M1, M2 and M3 at a quarter of their unit current and at their current density, whose lowest node is VCM. Each device has its bulk on its own source.

The sizing runs in the steps below.

1. The header current of 3.12 mA is split into twelve unit currents and a replica of a quarter unit. At 22 µA of IBIAS this becomes 3.43 mA. The common-mode sense draws about 55 µA besides, and the block keeps the supply budget of 3.6 mA at 22 µA with it (DR14, DR26).
2. The DC state is solved from the tables, with the header as an ideal current source. Every core device is diode or cross-diode connected at DC, so its source-gate voltage follows from its current. Md and M11 are read from the tables at their source-drain voltage. The sense is ideal here: VB is the divider's share of VINT, 0.0285, on M3, M7 and MR3, with the input's offset from VCM added on M3 and M7, and half of it on M11.
3. For each unit width, alpha is solved so that the DC gain at typical meets the target. With a wiring file, the target is −2.0 dB less the extract's gain offset midway between the common-mode cases, the schematic's own asymmetry between those cases and the schematic's departure from the sizing at typical, all three read from the file. That is −2.78 dB at present. Without a wiring file it is −2.1 dB, the lowest gain that kept the case 50 mV above VCM three sigma of mismatch above the −4 dB row before the common-mode sense (the alpha study, Section 4). The port conductances are GA = gm_d + gm2 − gm1, GB = gm4 + gm6 − gm5 and GC = gm11 + gm8 − gm9, each with the gds of its three devices.
4. The five differential capacitors are fitted so that the response of the whole small-signal network of both halves is the Butterworth response at fc. The network holds the device capacitances, gds and the 1 pF load on each output. The unequal-termination prototype of `arclad.size.ladder` with RL/RS = GA/GC is the starting point. GB is a loss at the inner port, which the prototype does not hold and the fit does. The fit works in dB and pulls each capacitor weakly towards the prototype, because a doubly terminated ladder holds its response within 1e-5 dB along a whole family of element values. With the loss at port B the fit has two mirror solutions, one with C1 small and one with C5 small. The sizing keeps the one with the larger C5, so that the load and the wiring to the output pins change the node that holds the most capacitance of its own. Each node's wiring and wells from the wiring file are then taken off its fitted capacitor, and the five arrays are multiplied by one common scale, which puts the extract at 19.9 MHz. The scale was found by extract-and-simulate rounds (the filter layout's datasheet, Section 12.2). The sizing stops when a node's wiring and wells leave no array to draw.
5. The narrowest unit that holds VINT at 2.77 V or less at ss and 0 °C, with 22 µA of IBIAS and the input 50 mV above VCM, and the input-referred noise at 1 MHz and 80 °C at 24 nV/√Hz or less is kept. VB lifts VINT one for one, and with the sense VINT follows the input, so the headroom is won across the whole stack at fixed gm ratios (DR26). The search runs from 4 to 40 fingers of 10 µm in steps of two, because each FDAI draws its pairs in units of two fingers. Where no unit meets both, the report keeps the one with the least shortfall and marks the target as not met.

In the filter, M1 carries the current of Md as well as of M2, so gm1 exceeds gm2 and equation (4) taken with the whole of M1 is negative. The port's net conductance is the source termination of the ladder, and the FDAI's own loss is its series resistance. The report therefore gives Q both as 2πfc·L/Rs (`q_series`) and by equation (4) with the whole of M1 (`q_eq4_port`).

### 3.2 Device tables

`make tables` runs ngspice operating points of one finger of `sg13_hv_pmos`, bulk tied to source, and writes `data/hv_pmos_CORNER_TEMPc.csv` for mos_tt, mos_ss and mos_ff at 0, 27 and 80 °C. The tables are committed with their generator `arclad/size/tables.py`, and their first line says so. The nine tables took 18 s on two workers. The sweep is listed below.

| Axis | Values |
|------|--------|
| length | 0.4, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0 µm |
| finger width | 2, 5, 10 µm |
| current density | 0.25 to 10 µA/µm, 10 points |
| drain | diode connected, or held at 1.2, 1.8 and 2.4 V below the source |

Each row gives Vsg, gm, gds, the gate-source, gate-drain and drain-well capacitances and the drain noise current at 1 MHz from an ngspice .noise run. The reader interpolates in current (monotone cubic in log current) and linearly in length, finger width and drain voltage, and refuses any point outside the table. The kit's model has fixed bulk and well resistances outside the fingers, whose noise grows as nf squared, so the table keeps that part apart. The fixed part of the gate resistance is not split, which leaves the noise of an 18-finger device about 1 % low.

### 3.3 Design point

The design point below is the report of `make size` on the committed tables and the committed wiring file.

| Figure | Value |
|--------|-------|
| unit | 28 fingers of 10 µm by 0.5 µm, 251 µA |
| alpha (W1/W2) | 0.833, M1 24 fingers of 9.715 µm by 0.4 µm |
| GA, GB, GC | 1183, 1169, 1183 µS |
| C1, Cy1/2, C3, Cy2/2, C5 drawn (differential) | 0.94, 25.34, 12.46, 21.11, 8.14 pF, 68.0 pF in all |
| C1, Cy1/2, C3, Cy2/2, C5 fitted | 1.30, 25.00, 12.48, 20.90, 8.29 pF |
| L of FDAI 1 and 2, equation (1) | 8.1 µH and 6.8 µH per half |
| DC gain, f−3dB, peaking at typical, with wiring and wells | −2.78 dB, 19.17 MHz, 0.000 dB |
| f−3dB at typical with the drawn arrays alone | 19.78 MHz |
| noise at 1 MHz, typical and 80 °C | 16.1 and 18.1 nV/√Hz |
| VB at typical | 68.6 mV |
| VINT at typical, and at ss, 0 °C, 22 µA and +50 mV | 2.408 V and 2.761 V |
| VCM at typical | 0.831 V, 3.2 mV below the natural input common mode |

The negative-Gm devices M1, M5 and M9 have an even finger count, because each FDAI cell draws half of one. Across the nine corners of the tables, with wiring and wells, f−3dB runs from 17.3 MHz (ss, 80 °C) to 20.4 MHz (ff, 0 °C), the gain from −3.06 dB to −2.33 dB and the peaking stays at 0.09 dB or less, with the capacitors at their typical value. Those corners are MOS corners at fixed header current, not the supply corners of the specification, which the filter's benches run.

### 3.4 Cross-check

`arclad.size.check` renders the sized core with kit transistors, ideal capacitors that hold each drawn array with its node's wiring and wells, an ideal header current and an ideal sense, VB as the report's share of VINT, runs ngspice at one corner, and compares its figures with the report. The port conductances are measured at 1 kHz with YA and YB of the two halves shorted for AC through 1 F, which cuts each FDAI's coupling between its ports. pytest runs it at typical and at ss and 0 °C. The tolerances and the figures of the run at typical are listed below.

| Figure | Report | ngspice | Tolerance |
|--------|--------|---------|-----------|
| GA, GB, GC | 1183.2, 1168.6, 1183.2 µS | 1176.7, 1162.1, 1176.7 µS | 2 % |
| DC gain | −2.778 dB | −2.746 dB | 0.1 dB |
| VCM | 0.8312 V | 0.8307 V | 5 mV |
| VCM below the natural common mode | 3.21 mV | 3.22 mV | 2 mV |
| VINT | 2.4079 V | 2.4073 V | 10 mV |
| header against branch currents | 3.120 mA | 3.120 mA | 0.5 % |
| f−3dB | 19.17 MHz | 19.37 MHz | 2 % |
| noise at 1 MHz | 16.10 nV/√Hz | 16.40 nV/√Hz | 5 % |

The f−3dB of ngspice is 1.03 % above the report's, because the network takes each device's capacitances as reciprocal and leaves out the model's transcapacitances.

## 4 FDAI

### 4.1 Cell

`arclad build fdai --sizing build/lpf5.json --index 1` writes the layout `build/fdai.gds` and the netlist `build/fdai.spice` from the sizing report, both or neither, and `--index 2` gives the second FDAI. `make all` builds FDAI 1, and the sign-off checks it as a cell of its own. The netlist holds two subcircuits, which are listed below.

| Subcircuit | Ports | Contents |
|------------|-------|----------|
| `fdai` | XP XN ZP ZN VSS | the gyrators at X and Z (M2 and M4, or M6 and M8), the positive Gm at Y (M3 or M7) of both halves, and Cy/2 between the inner nodes YP and YN |
| `ngm` | XP XN VINT, parameter nf | the negative-Gm cell of one port, two cross-coupled devices with their sources on VINT |

Every device is `sg13_hv_pmos` with its bulk on its own source. Each device and its twin of the other half are one matched pair, as `arclad prim pair --style interdig --wells split` draws it, in runs of three units, so M2 and M4 each have three wells and M3 six. Every well has one dummy finger at each end, tied to the well's net, and the netlist declares them on that net. Cy/2 is a differential array of `cap_cmim` units of the kit's model, half with the top plate on YP and half on YN, in the checkerboard that `arclad prim caparray --diff` draws. The units are equal squares, at most 25 µm on a side, and their count is the fewest multiple of 4 whose checkerboard is at most twice as wide as it is tall. For the design point, Cy1/2 is 32 units of 22.245 µm and Cy2/2 is 24 units of 23.505 µm, each within 0.02 % of the sized value at typical.

In the filter the negative-Gm device of a port carries the currents of two units, so `ngm` takes the finger width and length of M1 (or M5 for FDAI 2) and, by default, half its fingers. A size outside the device tables, an odd finger count of that device, a missing or garbled report and an index other than 1 or 2 each stop the command with one line and leave no file.

### 4.2 Layout

The layout is flat. The pairs are stacked from the bottom up, the gyrator at Z, the gyrator at X and the positive Gm at Y, each centred on the cell's vertical axis, with the Cy/2 array centred above them. Every device has an n-well of its own source net, and the wells keep NW.b1 between them. Each pair turned 180° about its own centre takes every device onto its twin.

YP and YN run on Metal2 tracks above the gyrator rows and below the positive Gm row. YN is gathered on a Metal3 strap left of the pairs and YP on one right of them, and each strap climbs a via stack below the array to the array's first channel, YN to its Metal5 bus and YP to its TopMetal1 bus. One closed substrate ring of p+ tap, tied to VSS, encloses every device of the cell. The VSS track of the positive Gm row is widened into a Metal2 bar 1.5 µm high, which runs out over the ring's left and right sides with three Via1 on each. The drain current of M3 of both halves, 1.04 mA at typical in the sizing report, thus leaves on Metal2 within the current densities of the SG13G2 Process Specification (Section 2.15), and the ring's Metal1 need carry none of it. Metal3 runs over the bar between the straps, and each drain of M3 reaches the bar on a column of Via1.

The core's bias current flows through the source tracks, and a resistance there degenerates a device's gm. Each source track below a pair is therefore 1.2 µm wide with Metal3 over it, every source diffusion reaches its track on a via of its own, and each Y source track of the positive Gm pair meets its strap on nine Via2. The Y drain tracks above the gyrator rows stay 0.3 µm wide, with Metal3 over each from its pair out to its strap, and carry one gyrator's current, 0.26 mA, against 1.2 mA for the two layers. XP, XN, ZP and ZN are labelled on their Metal2 source tracks, YP and YN on their Metal3 straps, and VSS on the bar and on the ring's Metal1. Inside the filter each FDAI is labelled with the filter's nets in its own cell, XP of FDAI 1 as XAP for example.

The wider tracks came with the filter layout, and the sign-off run of commit 1e6aed2 gave FDAI 1 an area of 33,245 µm². The wiring capacitance below was not run again on them. The sign-off run of `make test` at commit dc8846c gave FDAI 1 an area of 29,193 µm² and 722 fF of wiring capacitance. In its extracted netlist, 285 fF of that lies between YP and YN, and YP and YN have 206 fF and 208 fF to the other nets. Cy1/2 has held 32 units since the gain target moved to −2.0 dB, and the sign-off run of `make test` in the working tree of the commit that adds the filter schematic gave FDAI 1 an area of 32,545 µm² and 798 fF of wiring capacitance.

### 4.3 Layout check

`arclad check layout GDS [--cell NAME] [--ring sub|nwell] [--point-symmetric]` is the project's own check of a layout that holds matched devices. It reads the GDS alone, with the schematic netlist beside it for the dummies, and takes the devices and their nets from KLayout's netlist extraction of each cell, one device per gate finger. Labels name the nets. Every device that is not a dummy must have a twin of equal width and length, whose net names swap a trailing P and N, or else a trailing A and B, and the two form a matched pair.

The cells checked are those that `--cell` names, which may be given more than once, each on its own, or else the top cell. Every checked cell is held to items (b) and (c) below. `--ring` holds each checked cell to item (a) with a ring of that kind, and a cell whose name starts with `fdai` or holds `_fdai` is held to it with a sub ring when `--ring` is not given. `--point-symmetric` holds each checked cell to item (d).

A top cell that places other cells is a block, and is checked as a whole. It is extracted flat, with the labels of the top cell and of every placed cell, so that a part's labels name the nets that the top cell leaves unlabelled. Each placed cell that holds gate fingers is a part, and the fingers that lie in its placement are its own. Every part is held to items (b) and (c), and an FDAI part, named as above, to item (a) as well. The block itself is held to item (e). `--point-symmetric` fails on a block, because item (d) holds a flat cell.

`make check-layout` runs the check on the cells below.

| Cell | Options | Items |
|------|---------|-------|
| `build/lpf5.gds` | none | FDAI 1 and FDAI 2 (a) sub, (b), (c); Md, M11, M1, M5, M9, MCA, MCB and MCC (b), (c); the block (e) |
| `build/fdai.gds` | `--cell fdai` | (a) sub, (b), (c) |
| the four PMOS pair cells | none | (b), (c) |
| `build/quad.gds` and `build/quad_odd.gds` | `--point-symmetric` | (b), (c), (d) |
| `build/ring_sub.gds` | `--ring sub` | (a) sub, (b), (c) |
| `build/ring_nwell.gds` | `--ring nwell` | (a) nwell, (b), (c) |

Each item passes when the layout meets the condition below.

| Item | Passes when |
|------|-------------|
| (a) ring | a tap ring closed on Activ, on Metal1 over it and on contacts all round encloses every gate finger and MIM unit of the cell. A sub ring is p+ tap off the n-well with its Metal1 labelled VSS, and an nwell ring is n+ tap in n-well with its Metal1 labelled VDD |
| (b) symmetry | each pair's gates turned 180° about the centre of their bounding box land on the twin's gates, or each device on its own as in a common-centroid pair, with no misfit as wide as one grid step |
| (c) dummies and ties | in every well of a pair, each row has as many dummy fingers at one end as at the other and none between active fingers, every row has the same count, and the dummy fingers on each well net add up to the `ng` of the netlist's dummy devices on that net. Each row also has an n+ tie of the well along its whole length, one that lies nearer to it than to any other row of the well |
| (d) whole symmetry | every drawn layer of the cell, labels left out, turned 180° about one centre lands on itself, with no misfit as wide as one grid step |
| (e) block | the block holds at least one FDAI part, every pair of twin devices in the block's subcircuit of the netlist lies in a part at its width within 1 nm, and the dummy fingers of the whole block on each bulk net of the parts add up to the `ng` of the netlist's dummy devices on that net |

The contacts are grown along each axis by half of Cnt.b, so that neighbours at the drawn pitch merge along a side and round a corner, while a missing contact, in a side or at a corner, opens the loop, and so does a contact one grid step off its pitch. Every ring that `arclad prim ring` and the FDAI draw therefore has sides of whole contact pitches, with the end contacts of each line in the corners. An open ring is reported at its cut, found as the part of the ring's frame that the tap leaves bare, the frame's width being twice the tap's area over its perimeter. The centre of item (d) is the centre of the bounding box of one drawn layer, the one that leaves the least misfit over all layers, so that a defect at the edge of one layer does not move it.

The check prints one line for each ring, each whole cell and each pair, PASS or FAIL with the offending shape in µm, and a last line for a block, and exits with 1 on any FAIL. Each line names its cell or part, `lpf5_fdai2` for FDAI 2 of the filter. A device that can't be paired, a `--cell` name that is not in the GDS and a netlist line that it can't read each fail. A missing or unreadable GDS or netlist stops it with one line and exit 1, and an unknown ring kind stops it with exit 2.

The cases of the check are drawn at test time from clean cells by `tests/cases/layout_cases.py`, because no GDS is committed. They are a one-step gap in a ring on Activ, on Metal1 and on both, a missing contact in a side and at a corner, a contact one step off its pitch, a device outside the ring, a ring relabelled off its net, a ring of the other kind, a finger of device A or B moved by one grid step in each pair cell, a dummy removed at either end, rows with unequal dummy counts, the netlist's dummy count one off either way, a quad tie removed from either row or cut one step short, a quad shape moved by one step at either end of Via1, Metal2 and NWell, a device with no twin, and bad inputs. The clean FDAI, pair, quad and ring cells must pass.

The cases of the filter block are edits of a copy of the built block by `tests/cases/block_cases.py`. They are the ring of FDAI 2 alone left out, which must fail on `lpf5_fdai2` while `lpf5_fdai1` passes, the same with FDAI 1, one finger of M5's quad moved by one grid step, the leftmost dummy of M11 removed, a block with no FDAI and one with FDAI 2 taken out, a netlist without the block's subcircuit and one with a garbled width, and the block held to item (d). Each of them must fail, and the block as built must pass. Section 9 of the filter layout's datasheet gives the check's report on the block.

The same file lists the ring and quad defects that sign-off passes, as a table that the tests run and that, run as a script with a build folder and an output folder, draws them for viewing. Each of the six drawings, put alone in a scratch project with the specification's limits, passed `signoff run --only drc,lvs,pex`. The check catches each of them with the reason below.

| Defect | Reason |
|--------|--------|
| ring_nwell, a gap of 1 µm cut through the bottom side, Activ, Metal1 and its contacts removed | n+ tap ring open at the gap |
| ring_sub, the same gap through the left side | p+ tap ring open at the gap |
| ring_nwell, the 23 contacts of the right side removed | contacts round the ring open |
| ring_nwell, the middle contact of the top side removed | contacts round the ring open |
| quad, the left dummy gate of a row removed with its head contact and Metal1 stub | GatPoly, Cont and Metal1 not point-symmetric, 0 and 1 dummy fingers at the row's ends, 3 dummy fingers on S against 4 declared |
| quad, the n+ tie of the bottom row removed with its 26 contacts | Activ and Cont not point-symmetric, no n+ tie along the bottom row |

### 4.4 Q study and noise check

`make study-q` runs the bench `benches/fdai_q.sp` on FDAI 1 at tt and 27 °C and writes `build/study/q_w1.csv`. The bench holds the FDAI between a negative-Gm cell at each port, fed from VINT at the report's level, so that every node sits at its level in the filter. VINT is an ideal source, since the bench studies the FDAI alone and is not part of a signed-off block. Port Z is held for AC through 1 F, and port X is driven differentially through 1 F.

The sweep runs W1 over 0 to 24 fingers of M1's finger at fixed W2, with the cell at Z at its design share. Each row gives L at 1 MHz and 20 MHz, Q at 20 MHz, equations (1) and (4) at the row's own operating point, and whether the port left open is stable. At the design point the same run gives the FDAI's noise at 1 MHz against equations (5) and (6). The command fails when a figure of the design point is outside its tolerance, when fewer than three rows are stable and inductive, or when Q does not rise with W1 over those rows. `make test` runs it, and pytest runs three points of it. The method, the table and the comparisons are in the FDAI study report.

## 5 Filter

### 5.1 Netlist

`arclad build lpf5 --sizing build/lpf5.json` writes the layout `build/lpf5.gds` and `build/lpf5.spice`, the subcircuit `lpf5` with the ports of Section 1, in that order, both or neither. The netlist's contents are listed below. Every element is a kit device. Every PMOS of the core, the clamps, the replica and the header has its bulk on its own source, and the sense's devices have the bulk nets of Section 5.8.

| Part | Devices |
|------|---------|
| core | Md, M1 to M9 and M11 of both halves at the sizes of the sizing report, OUTP and OUTN being XC of each half |
| VCM replica | MR1, MR2 and MR3, the replica stack of the sizing report |
| clamps | MCA, MCB and MCC across the two halves of XA, XB and XC, each two diode-connected devices of two fingers of 5 µm by 0.5 µm back to back |
| capacitors | C1, CY1, C3, CY2 and C5, each the differential `cap_cmim` array that `arclad prim caparray --diff` draws for its sized value, unit by unit |
| header | MH, 156 fingers of 10 µm by 0.6 µm from VDD to VINT, with the sleep switch MS and the inverter MP and MN of `arclad prim header` |
| mirror reference | MB, one finger of 10 µm by 0.6 µm from VDD, its drain and gate on IBIAS, which is also MH's gate |
| common-mode sense | the devices and `rhigh` bars of `arclad.size.sense`, which drive VG3 on M3 and M7, VG11 on M11 and VB on MR3 (Section 5.8) |

The device of each clamp on the P half has its source and bulk on the P node and its gate and drain on the N node, and its twin the reverse. At the operating point both nodes of a port sit at one level, and the clamp carries no current. A clamp feeds a node once that node falls about a threshold below its twin. The cross-coupled device of a port is otherwise the only device that feeds current into each of its nodes, and a large differential input can turn it off and leave its node without a pull-up, so the clamps are what return the block to its operating point after such an input (Section 5.4, DR27).

The netlist also declares the dummy fingers that the layout draws at the ends of its rows, on their wells' nets. The command prints each array's unit count, side, sized and drawn capacitance, the MIM total and the mirror. It stops when an array lies more than 1 % from its sized value, and on a missing or garbled report, with one line and no file. `make all` builds it. The filter schematic's datasheet gives the header's length, the arrays and the schematic's runs, and the filter layout's datasheet gives the floorplan, the wiring and the runs of the extracted netlist.

### 5.2 Layout

The layout follows the floorplan of arclad architecture, Section 1.5. The header with MB and the VCM replica lies on the top edge, with the common-mode sense's resistors right of it and its devices in a band of two rows below it, then Md, M1, the clamp MCA and C1, FDAI 1 in its ring, M5, MCB and C3, FDAI 2 in its ring, and M9, MCC, M11 and C5 at the bottom edge, each centred on the vertical axis with the p half on the left. M1, M5 and M9 are cross-coupled quads, Md, M11 and the three clamps split-well interdigitated pairs, and C1, C3 and C5 differential arrays. The X nets run on a channel of Metal4 and Metal5 at each side, and VINT, VSS and VG11 on lanes of TopMetal2 down the axis. VCM runs from the top edge to the sense, and VG3 from the sense down a line of Metal3 outside the input line of the p side to the G port of each FDAI. Every port is labelled once, on metal in the top cell, and VINT and VCM are labelled on their lanes. FDAI 1 and FDAI 2, Md, M11, the three quads and the three clamps are flat cells of their own, placed once each and labelled with the block's nets in their own cells for the layout check. The sign-off reads the net labels of the top cell alone, so those labels make no pin, and everything else is flat in the top cell.

`make build/extracted/lpf5.spice` writes the extracted netlist with `signoff extract`. tests/test_extracted.py runs the benches on it: the three supply drops at `vhigh_22u` must add up to less than 20 mV (`arclad.bench.drops`), the VINT drop must lie within 30 % of a hand calculation, VCM within 20 mV of the schematic's at typical, and the mirror error at tt and `ss_cold_low` within the schematic's range widened by 1 %. It also compares the differential wiring capacitance of `arclad.bench.wiring` at each of XA, XB, XC, YA and YB with an ac run at 1 MHz of the extract with the MOS removed, less an ac run of the drawn arrays alone, within 1 % or 2 fF (DR21). A copy of the reading that counts each coupling between the halves twice must fail that comparison.

### 5.3 Benches

The sign-off runs the five benches below on the extracted netlist. Each drives INP and INN from an ideal buffer of VCM plus the signal, loads each output with 1 pF and draws IBIAS through a sink of `{ibias}`, 20 µA by default, whose current falls to zero over the last 50 mV above VSS. The sink of the wake and overdrive benches is off while SLEEP is high and turns on within SLEEP's falling edge.

| Bench | Analysis | Figures |
|-------|----------|---------|
| `benches/ac.sp` | op, ac from 10 kHz to 200 MHz | gain_db, f3db_mhz, peaking_db, idd_ma, and the core current against IBIAS times the mirror ratio |
| `benches/noise.sp` | noise at 1 MHz | vn_nv, input referred |
| `benches/wake.sp` | op in sleep, ac at the awake operating point, tran from sleep with a 10 MHz tone and SLEEP released at 0.2 µs, 2 µs past it | isleep_ua, cgate_pf, wake_us, gate_us |
| `benches/iip3.sp` | tran of two tones at 7 and 8 MHz, 25 mV differential peak each, over two whole periods of 1 MHz after 0.4 µs of settling, 1 µs in the alpha study | iip3_dbm, the lesser intercept of the products at 6 and 9 MHz |
| `benches/overdrive.sp` | tran of a differential pulse of 1.2 V for 200 ns at 0.5 µs, then rest, then a 1 MHz tone of 20 mV differential peak from 8 µs for three periods, on steps of at most 10 ns | gain_db of the tone, offset_mv, the differential output's mean over the tone's periods |

The ac bench's post script, `python3 -m arclad.bench.response`, reads its sweep and prints gain_db, f3db_mhz and peaking_db. The wake bench's post script, `python3 -m arclad.bench.wake`, reads its transient and prints wake_us and gate_us. The overdrive bench's post script, `python3 -m arclad.bench.overdrive`, reads its transient and prints gain_db, the tone's fundamental at the output over that at the input, over the run's last three periods. The iip3 bench's post script, `python3 -m arclad.bench.iip3`, takes the FFT of its input and output and prints iip3_dbm, with one tone's power as its differential peak amplitude referred to 50 Ω. `benches/operating.sp` and `benches/leakage.sp` are the project's own operating-point decks, with device probes of the schematic, `benches/sense.sp` is the common-mode sense study's bench, `benches/tone.sp` is the transient of one sine, and `benches/supply.sp` is the operating point whose every node the supply drops read, all for the checks of Sections 5.2 and 5.4. The wake and iip3 transients are the short forms that the filter layout's datasheet, Section 7, checks against long runs. The ac and iip3 benches, the noise bench's op and the wake bench's awake op and transient run on ngspice's KLU solver with `rshunt` of 1e15 Ω, which about halves the cost of an extracted run. The noise run and the wake bench's sleep op keep the default solver (the filter layout's datasheet, Sections 11.3 and 12.7).

### 5.4 Tests

tests/test_block.py compares the schematic at typical with the sizing report (f−3dB within 3 % of the report's figure for the drawn arrays alone, gain within 0.2 dB, noise within 5 %, VCM within 5 mV, supply current within 2 % of the report's core current plus IBIAS). It also holds VCM within 10 mV of the natural input common mode, the header current to the branch currents, the header's headroom at mos_ss, 0 °C and 2.97 V at 0.2 V or more, and the supply current within 3.6 mA at 22 µA at the seven corners and at mos_ff, 3.63 V.

tests/test_wake.py tests the wake reading on synthetic waveforms and reads the typical run a second time, cycle by cycle. It holds the header's gate capacitance at 5 pF or less at mos_ss, 0 °C and 2.97 V, at 20 µA and 22 µA (DR9), and fails there when the sleep operating point falls to ngspice's transient fallback.

The project's own row `overdrive` of `signoff/lpf5.toml` holds the overdrive bench's gain_db to the DC gain row's −4 to 0 dB on the extract at typical alone, because one extracted run costs about two core-minutes. tests/test_overdrive.py holds the reading on synthetic runs, compares the bench's gain without the pulse with the ac bench's gain at 1 MHz on the schematic at typical within 0.05 dB, and holds the bench's gain to the same limits on the schematic at `ss_cold_low` (mos_ss, 2.97 V, 0 °C) and at mos_ff, 3.63 V, 80 °C.

`make study-overdrive` runs the overdrive bench on the schematic at every corner of `benches/corners.toml` and of the files that it includes, 36 in all, for ten cases and a calm run each, on steps of at most 1 ns. The cases are differential pulses of 0.4, 0.6, 0.8 and 1.2 V, sine bursts of 1 µs at 0.6 and 1.2 V differential peak at 5 MHz and 40 MHz, and a 10 MHz tone of 0.5 and 1.2 V differential peak present while SLEEP falls after 5 µs of sleep. A case recovers when the tone's gain lies within 0.1 dB and the output's offset within 1 mV of the calm run's at its corner, and the study fails on any case that does not, on a calm run outside the DC gain row and on a run that gives no figure. It writes `build/study/overdrive/overdrive.csv`. It cost 142 core-minutes on the schematic of the commit that adds it and runs outside `make test`. tests/test_overdrive.py holds its judgement with cases just inside and past each tolerance, the worst case picked in both orders, and runs that give no figure. The filter schematic's datasheet, Section 13, gives its figures.

tests/test_iip3.py holds the IIP3 reading against the closed form of a cubic, for equal and unequal tones, and on records that give no figure. `make xcheck-iip3`, which `make test` runs, is the power-sweep check of IIP3. It runs the iip3 bench at typical as it stands, and then at seven levels with the 0.25 ns step of the bench's long form, because the short form's numerical floor stands within 30 dB of the products at the lowest level. It intersects the lines of slope 1 and 3 fitted through the fundamentals and the products, and holds the bench's figure within 1 dB of the sweep's, so the check also covers the short form's step. tests/test_sweep.py holds its cases.

`make xcheck-f3db`, which `make test` runs, is the transient check of f−3dB. At typical it runs the ac bench and a 10 mV sine at 1 MHz, at the .ac f−3dB and at 1.5 times it. Each tone's gain must lie within 0.2 dB of the .ac gain at its frequency, and the −3 dB point on the line through the two upper tones within 2 % of the .ac f−3dB. tests/test_tone.py holds its cases.

### 5.5 Corners

`signoff/lpf5.toml` adds the corners below to the seven of the specification.

| Corner | Process, VDD, temperature | Setting | Reason |
|--------|---------------------------|---------|--------|
| `hot_18u` | tt, 3.3 V, 80 °C | IBIAS 18 µA | lowest f−3dB of the IBIAS runs (DR11) |
| `cold_22u` | tt, 3.3 V, 0 °C | IBIAS 22 µA | highest f−3dB of the IBIAS runs |
| `vhigh_22u` | tt, 3.63 V, 27 °C | IBIAS 22 µA | highest supply current of the IBIAS runs |
| `ss_cold_low` | ss, 2.97 V, 0 °C | | the header's headroom (DR8) |
| `ff_cold_high_22u` | ff, 3.63 V, 0 °C | IBIAS 22 µA | mirror error with the fast corner (DR14) |
| `cm_up`, `cm_down` | tt, 3.3 V, 27 °C | input common mode 50 mV above or below VCM | the driver's tolerance (DR1) |
| `hot_18u_cm_up`, `hot_18u_cm_down` | tt, 3.3 V, 80 °C | IBIAS 18 µA, input common mode 50 mV above or below VCM | the common-mode sense at the lowest f−3dB (DR25, DR26) |
| `ff_cold_high_22u_cm_up`, `ff_cold_high_22u_cm_down` | ff, 3.63 V, 0 °C | IBIAS 22 µA, input common mode 50 mV above or below VCM | the common-mode sense at the highest f−3dB (DR25, DR26) |

`make corners` runs the four benches once at the seven corners at 18 µA and 22 µA, at the kept corners, at the crossings of arclad architecture (Section 3.1), the two slow hot ones at 18 µA of DR20 among them, and at the slow cold low crossing with 22 µA and the input 50 mV above VCM (DR26), from `benches/corners.toml`. Every binding row holds at each of them apart from the two MIM crossings of DR7, at mos_ff, 0 °C with `cap_bcs` and at mos_ss, 80 °C with `cap_wcs`, and the slow hot crossings at 18 µA of DR20, which stay in `signoff/pending`. The stretch row of IIP3 is printed at each and met at none. The target runs every corner and then fails where any row is missed, so it fails on those.

### 5.6 Sleep

With SLEEP high and IBIAS off, the block draws 23.0 nA at its worst, at mos_ff, 80 °C and 3.63 V, against the stretch row's 1 µA. MH carries 22.1 nA and the sense's devices on VDD 0.9 nA. About a quarter is MH's channel current at zero gate drive and the rest its gate-induced drain leakage, across the 3.61 V between VDD and a VINT that sleeps near 0.02 V. The inverter's MP adds 33 pA, while MS and MB, with no voltage across them, add nothing. The filter schematic's datasheet, Section 9, gives the run.

### 5.7 Linearity

The in-band IIP3 is +5.80 dBm at typical on the schematic and +5.16 dBm on the extract, and +3.25 dBm at worst on the extract, at `hot_18u_cm_down`, against the stretch row's +10 dBm (the filter layout's datasheet, Section 12.3). `make study-alpha` sweeps alpha from 0.6 to 1.4 at fixed capacitors and with the ladder re-sized, and runs the sizing's other freedoms one at a time. The gain rises and IIP3 falls with alpha, as in the source paper's Fig. 7, and the target fails when either run breaks that trend. Every change that raises IIP3 also lowers the gain at the robustness case 50 mV above VCM or raises VINT at mos_ss and 0 °C beyond its budget, so the stretch row is out of reach and stays in `signoff/pending` with its figure. The alpha study report gives the runs and the choice of the gain target.

### 5.8 Common-mode sense

The sense in `lpf5` holds the gates of M3 and M7 of both halves at VB plus the input common mode's offset from VCM, and the gates of M11 at VCM plus half of it, so that gain and f−3dB hold with the input 50 mV away from VCM (arclad architecture, Section 1.2, DR25 and DR26). VB is 0.0285 of VINT, the tap of a divider of `rhigh` bars, and it also feeds MR3, so that VCM stays at the natural input common mode. A differential difference amplifier of `sg13_hv_pmos` pairs and an `sg13_hv_nmos` mirror drives VG3 through a follower, and four equal resistors set VG11. Its bias comes from the IBIAS line through a line of its own, and in sleep every branch is off. `arclad.size.sense` holds its devices and resistors, and the filter schematic's datasheet, Section 12, gives them with their bias.

`make study-sense`, which `make test` runs, runs `benches/sense.sp` on the schematic and on a copy without the sense, sweeps the input common mode from −100 mV to +100 mV at typical, `hot_18u` and `ff_cold_high_22u`, and writes `build/study/sense/`. It fails when the simulated path gain of VG3 or VG11 lies more than 10 % from its hand calculation from the operating point, or when the sense's error budget exceeds 6 mV. The budget adds the largest error at zero offset over the sign-off corners, the largest change of the error at ±50 mV, and three sigma of the error over 40 mismatch samples at typical. tests/test_sense.py holds the study's reading, with budgets just inside and past the limit, worst cases in both orders, and missing or garbled inputs. The common-mode sense study gives the runs.

### 5.9 Fold-back

`make wiring` writes the wiring file `data/lpf5_wiring.toml` from the built block with `arclad.bench.foldback`. It is committed with its generator and says so. For each of XA, XB, XC, YA and YB it holds the differential capacitance that extraction adds, the coupling between the halves plus each half's capacitance to the other nets in series, and the n-well junctions of the node. `arclad.bench.wells` reads each drawn well of `build/lpf5.gds` with its area, perimeter and net, and gives its junction by the kit's isolation-box junction `ddnwpsub` at the node's level in an operating point of the extract at typical (`benches/levels.sp`). The file also holds the DC gain of the ac bench on the schematic and on the extract at typical, `cm_up` and `cm_down`, the typical gain that the sizing report predicted, and the extract's f−3dB at typical without and with one kit junction for each drawn well. tests/test_wells.py holds one well's junction against an ngspice ac run of the kit junction within 2 %.

`make check-wiring`, which `make test` runs, writes the file afresh from the built block into `build/wiring/fresh.toml` and compares the committed one with it. It fails when a node's wiring or wells differ by more than 10 % or 20 fF, whichever is larger, when the gain offset at typical differs by more than 0.1 dB, when the extract's f−3dB with the wells lies outside 19.75 to 20.05 MHz, or when its gain midway between `cm_up` and `cm_down` lies outside −2.15 to −1.85 dB. tests/test_fold_back.py holds these limits, the reading of the file and the sizing's fold-back.

`make study-extract` runs what the sign-off does not. The ac, noise and wake benches run on the extract and on a copy with one kit junction for each drawn well at tt, `hot_18u`, `ff_cold_high_22u`, `cm_up` and `cm_down`, and the study fails when a binding row of those benches misses on the copy. The ac bench also runs at `hot`, `cm_up` and `cm_down` with every extracted resistor scaled by 0.8 and by 1.4, the bound of sheet resistance and temperature (DR24). It runs outside `make test`, and the filter layout's datasheet, Section 12, gives its figures.

## 6 Set-up and use

The project needs the tools of the machine image: `signoff`, KLayout 0.30, Magic 8.3, netgen, ngspice 45 and Python 3.11. The Makefile sets `PDK=ihp-sg13g2` for every tool it calls, because the machine's default kit is sky130A.

The command below installs the package and runs the main job, which builds every cell under `build/` and signs it off.

    make install signoff CELL=lpf5

The command below runs the tests. It installs the package first where `make install` has not been run, builds every cell, runs the FDAI study, the alpha study and the common-mode sense study, the layout check, the staleness check of the wiring file, the transient check of f−3dB and the power-sweep check of IIP3, runs pytest and the sign-off, prints `signoff/pending`, and fails when the verdict is FAIL or ERROR.

    make test

`make all` builds the cells, the sizing report, the FDAI and the filter's layout and netlist alone. `make corners` runs the filter's benches at the IBIAS corners and crossings. `make study-alpha`, `make study-sense`, `make study-extract` and `make study-overdrive` run the alpha study, the common-mode sense study, the extract's study and the overdrive study with `JOBS` ngspice runs at once, two unless set. `make tables` writes the device tables again, and `make wiring` the wiring file, one round of the fold-back each time. `.ci/run` installs what it needs and runs `make test`.

## 7 Sign-off

`signoff` is the machine's sign-off command and a tool the project needs. The project's configuration is `signoff/lpf5.toml`, which includes the specification `signoff/lpf5.limits.toml`, lists each primitive cell and the FDAI for DRC, LVS and extraction, and lists `lpf5` with its layout, so that the rows of the ac, noise, wake, iip3 and overdrive benches hold its extracted netlist. `lpf5` is extracted with its wiring resistance (`parasitics = "rc"`), and every other cell with wiring capacitance alone, the command's default, which also suits the MIM arrays that hold no MOS.

The configuration lists the planted faults below, each with the cell that it edits and the check that must catch it. Each was tried on that cell before it was listed. The sign-off of `.ci/run` on a clean clone of commit 593d38c caught each of the first five with the check named, and `signoff run signoff/lpf5.toml` on the working tree of the commit that adds clamp_missing caught all six.

| Fault | Patch | Cell | Check |
|-------|-------|------|-------|
| mim_space | cuts the space between neighbouring MIM units of the differential array below MIM.b | `caparray` and `lpf5` | DRC of the sign-off (`drc`) |
| vx_short | draws a Metal2 bridge between the XP and XN tracks of FDAI 1 inside the filter, shorting XAP to XAN | `lpf5` | LVS of the sign-off (`lvs:lpf5`) |
| ring_missing | leaves the substrate ring of FDAI 2 out of the filter | `lpf5` | `make check-layout`, with `FAIL lpf5_fdai2: no p+ tap ring` |
| m1_wide | widens M1 of both halves of the filter, schematic and layout, to twice the width of M2 | `lpf5` | peaking on the extracted netlist (`spec:peaking`) |
| cy_half | halves CY1 and CY2 of the filter, schematic and layout | `lpf5` | f−3dB on the extracted netlist (`spec:f3db`) |
| clamp_missing | leaves the clamps MCA, MCB and MCC out of the filter schematic | `lpf5` | the overdrive case of tests/test_overdrive.py on the schematic at `ss_cold_low`, with `FAILED tests/test_overdrive.py::test_block_filters_again_after_the_pulse[ss_cold_low]` |

The kit's Magic extraction deck gives no capacitance from an n-well to the substrate, so the extracted netlist that the sign-off simulates leaves out the wells of every PMOS, about 133 fF differential at each X node and 152 fF at each Y node (DR23). The sizing folds the wells back, and `make study-extract` stands in for them. It runs the ac, noise and wake benches on a copy of the extract with one kit junction for each drawn well at tt, `hot_18u`, `ff_cold_high_22u`, `cm_up` and `cm_down`, and fails when a binding row misses there. `make check-wiring` holds the extract's f−3dB with the wells at typical within 19.75 to 20.05 MHz on every run of `make test`.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, the one list of unmet figures and of what is not built yet.

## 8 Repository

The folders are listed below.

| Folder | Contents |
|--------|----------|
| `arclad/` | the package: `tech`, `prim`, `size`, `block`, `bench`, `check`, `study`, `spice`, `cli` |
| `arclad/templates/` | jinja2 SPICE templates |
| `benches/` | ngspice benches of the filter and the studies, and the corners run once outside sign-off |
| `data/` | operating-point tables of `sg13_hv_pmos`, written by `make tables`, and the wiring file, written by `make wiring` |
| `signoff/` | `lpf5.toml`, the specification `lpf5.limits.toml`, `pending` |
| `tests/` | pytest, `tests/cases/` (own inputs and the scripts that draw the layout and block cases), `tests/faults/` (planted faults) |
| `doc/` | design review table, FDAI study report, filter schematic datasheet, alpha study report |
