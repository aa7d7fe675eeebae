# arclad

arclad is a Python package that sizes, draws and signs off baseband filters on the IHP SG13G2 kit. It drives xschem, ngspice, KLayout and Magic, and every layout is drawn shape by shape by its own `klayout.db` code.

## 1 Design

The first block, `lpf5`, is the fifth-order transistorized LC-ladder low-pass filter of A Fifth-Order 20-MHz Transistorized-LC-Ladder LPF (Sections II and III), moved to 3.3 V thick-oxide PMOS (`sg13_hv_pmos`) and given a sleep pin for burst operation. It is a doubly terminated Butterworth ladder at 20 MHz whose two series inductors are Q-enhanced floating differential active inductors. A PMOS header mirrors IBIAS into the whole core current, so the supply current and the bandwidth both follow IBIAS.

The ports of `lpf5` are listed below.

| Port       | Direction | Description |
|------------|-----------|-------------|
| VDD        | supply    | 3.3 V ±10 % |
| VSS        | supply    | ground and substrate |
| INP, INN   | input     | differential input, DC coupled, common mode taken from VCM by the driver |
| OUTP, OUTN | output    | differential output, rated for 1 pF on each side |
| VCM        | output    | common-mode reference from the replica bias, for the driver's common-mode loop |
| SLEEP      | input     | high (VDD) puts the block to sleep, low (VSS) wakes it |
| IBIAS      | input     | 20 µA ±10 % over process, supply and temperature, drawn out of the block by the receiver's bias generator and switched off whenever SLEEP is high |

The IBIAS error of ±10 % is part of the interface. A generator outside it, such as an untrimmed resistor-based one, must be trimmed by the receiver. The block is to meet every row of the specification with IBIAS anywhere from 18 µA to 22 µA. The ac bench at both ends at the seven corners is not run yet, and the case stands in `signoff/pending` as `arclad:crossing:ibias_tolerance`.

The filter block is not built yet. The list of what is not built or not met is `signoff/pending`.

## 2 Primitives

The primitive cells are drawn by `arclad prim` and each is signed off as a cell of its own. Each command writes a layout `NAME.gds` and a schematic netlist `NAME.spice`. The netlist is rendered from a jinja2 template from the same parameters, apart from the layout code.

The commands are listed below.

| Command | Cell | Ports |
|---------|------|-------|
| `arclad prim mos --dev sg13_hv_pmos --w 12u --l 0.5u --nf 4` | finger MOS, bulk tied to source in its own n-well | D G S |
| `arclad prim pair --dev sg13_hv_pmos --w 6u --l 1u --nf 4 --style ccent --dummies 1` | common-centroid pair ABBA, one shared well | DA DB GA GB S |
| `arclad prim pair ... --style interdig` | interdigitated pair ABAB | DA DB GA GB S |
| `arclad prim pair ... --wells split` | either pair with a well for each device | DA DB GA GB SA SB |
| `arclad prim quad --dev sg13_hv_pmos --w 8u --l 0.5u --nf 8 --dummies 1` | cross-coupled pair on two rows, point-symmetric, one shared well | P N S |
| `arclad prim ring --around build/pair_ccent.gds --kind sub` | substrate guard ring, p+ tap tied to VSS, round a built cell | the cell's ports and VSS |
| `arclad prim ring --around build/pair_ccent.gds --kind nwell` | n-well guard ring, n+ tap in an n-well ring tied to VDD | the cell's ports and VDD |
| `arclad prim caparray --unit cap_cmim --cells 4` | cap_cmim units in parallel on a near-square grid | PLUS MINUS |
| `arclad prim caparray --unit cap_cmim --cells 8 --diff` | differential cap_cmim array, common-centroid checkerboard | P N |
| `arclad prim header --w 40u --l 0.5u` | thick-oxide PMOS sleep header with its gate switch | VDD VSS VINT GATE SLEEP |

A pair's `--w` is the total width of each device, split over `--nf` fingers. Each device is built of units of two fingers around one drain, so `ccent` needs nf a multiple of 4 and `interdig` an even nf. `--dummies` gives the dummy fingers at each end of each well, tied to that well's source. `--out` sets the output path without suffix, `build/` and the command's name by default.

In the quad, device A has drain P and gate N and device B has drain N and gate P. Each row holds one unit of two fingers of each device per four fingers of nf, so nf is a multiple of 4. The top row is the bottom row turned 180° about the cell's centre, wiring included, so each device lies on the diagonals.

A ring reads the wrapped cell's GDS and the netlist beside it, copies the cell flat into its own top cell and draws a closed ring of tap Activ with contacts and Metal1 all round. `--net` names the ring's net. It must not be a port of the wrapped cell, because the command draws no metal between them. The ring keeps each rule's space to the wrapped cell's shapes of each layer, measured to their bounding box.

A cap_cmim unit is `--w` by `--l` of MIM, 10 µm by 10 µm by default, on a Metal5 bottom plate with a TopMetal1 top plate over a grid of Vmim. In the differential array, unit A has its top plate on P and unit B on N, so that P and N each carry the same number of top and bottom plates. The units of A and the units of B are each point-symmetric about the array's centre, wiring included, which needs a multiple of 4 cells. The buses of P run on TopMetal1 and those of N on Metal5, so the wiring of the two nets is not alike in layer. The netlist lists each unit with its top plate first.

The header's PMOS MH has source VDD, gate GATE and drain VINT, and mirrors the bias that the block's reference device sets on GATE. The reference device is not in this cell. When SLEEP is high, the PMOS switch MS (20 µm by 0.4 µm) pulls GATE to VDD, driven by an inverter of a PMOS and a thick-oxide NMOS (`sg13_hv_nmos`). A single switch gated by SLEEP can't do this, because a PMOS gated by SLEEP conducts on the wrong level and an NMOS leaves GATE a threshold below VDD. The inverter's NMOS and its substrate tap need VSS, so the header has a VSS port as well as VDD, VINT, GATE and SLEEP. MS is sized to hold GATE within a few millivolts of VDD with 20 µA still drawn out of GATE. `--nf` is the number of MH's fingers, by default the fewest whose width is on the grid and within the n-well tie's reach.

The limits of the generators are listed below.

| Input | Least | Greatest | Reason |
|-------|-------|----------|--------|
| l | 0.40 µm | | least length of `sg13_hv_pmos` (Gat.a4) |
| finger width w/nf | 0.30 µm | 19.56 µm | one contact in Activ (Cnt.a, Cnt.c), and every P+ diffusion within 20 µm of the n-well tie (LU.a) |
| nf | 1 | | |
| w, l | | | on the 5 nm grid |
| quad nf | 4 | | a multiple of 4, one unit of two fingers of each device on each row |
| cap_cmim w, l | 1.14 µm | | least MIM width (MIM.a) |
| cap_cmim w·l | 1.30 µm² | 5625 µm² | MIM area of one device (MIM.f, MIM.g) |
| cells | 1 | | with `--diff`, a multiple of 4 |

An unknown device, a size outside these limits or a missing argument stops the command with a one-line message and a non-zero exit, and leaves no file.

The rule values that the generators use are in `arclad/tech.py`, each under its name in the SG13G2 Layout Rules, and a test compares each with the kit's KLayout DRC deck.

## 3 Set-up and use

The project needs the tools of the machine image: `signoff`, KLayout 0.30, Magic 8.3, netgen, ngspice 45 and Python 3.11. The Makefile sets `PDK=ihp-sg13g2` for every tool it calls, because the machine's default kit is sky130A.

The command below installs the package and runs the main job, which builds every cell under `build/` and signs it off.

    make install signoff CELL=lpf5

The command below runs the tests. It builds every cell, runs pytest, runs the sign-off, prints `signoff/pending`, and fails when the verdict is FAIL or ERROR.

    make test

`make all` builds the cells alone. `.ci/run` installs what it needs and runs `make test`.

## 4 Sign-off

`signoff` is the machine's sign-off command and a tool the project needs. The project's configuration is `signoff/lpf5.toml`, which includes the specification `signoff/lpf5.limits.toml` and lists each primitive cell for DRC, LVS and extraction. Every cell is extracted with wiring capacitance alone, the command's default, which also suits the MIM arrays that hold no MOS. The configuration lists the planted fault `tests/faults/mim_space.patch`, which cuts the space between neighbouring MIM units of the differential array below MIM.b and must fail DRC. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, the one list of unmet figures and of what is not built yet.

## 5 Repository

The folders are listed below.

| Folder | Contents |
|--------|----------|
| `arclad/` | the package: `tech`, `prim`, `cli` |
| `arclad/templates/` | jinja2 SPICE templates |
| `signoff/` | `lpf5.toml`, the specification `lpf5.limits.toml`, `pending` |
| `tests/` | pytest, `tests/cases/` (own inputs), `tests/faults/` (planted faults) |
| `doc/` | design review table |
