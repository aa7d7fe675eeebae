# FDAI study

## 1 Scope

This report gives the Q of the first floating differential active inductor (FDAI) of `lpf5` against the width W1 of its negative-Gm cell at fixed W2, and its noise against equations (5) and (6). It follows arclad architecture, Section 3.4, and A Fifth-Order 20-MHz Transistorized-LC-Ladder LPF, Section II (equations (1) to (6) and Fig. 4).

Every figure below comes from one run, `make study-q` on a clean clone of commit 37a26a8, with the sizing report of `make size` at the same commit. The run writes `build/study/q_w1.csv` and prints the noise figures. It took 2.95 s of wall time and 4.1 s of CPU. The sizing has changed since that commit, with its gain target moved from −2.5 dB to −2.0 dB, then to −2.1 dB, and then to the fold-back's −2.78 dB, and W1 now at 12 fingers of 9.715 µm. `make test` runs the study on the new sizing and holds its design point to the tolerances of Section 4, but the figures of this report were not made again.

## 2 Design point

The design point is FDAI 1 of the sizing report, at tt and 27 °C. Its figures are listed below.

| Figure | Value |
|--------|-------|
| W1, the negative-Gm cell at X | 8 fingers of 9.885 µm by 0.4 µm, 79.08 µm, half of M1 |
| W2 and W4, the gyrators | 18 fingers of 10 µm by 0.5 µm, 180 µm |
| W3, the positive Gm at Y | 36 fingers of 10 µm by 0.5 µm, 360 µm |
| Cy/2 | 24 cap_cmim units of 24.88 µm square, 22.38 pF, so Cy is 44.76 pF |
| unit current, the current of M2 | 259.7 µA (258.0 µA in the sizing report) |
| gm1, gm2, gds2 | 1715.6, 2168.4, 11.8 µS |
| L at 1 MHz, one half | 9.746 µH (9.519 µH by equation (1)) |
| Q at 20 MHz | 1.565 (1.799 by equation (4)) |
| VINT, X, Y | 2.4978, 1.6265, 0.8132 V |

W1 is half of M1, because M1 carries the currents of Md and M2 in the filter and only M2's current in the bench. With VINT at the report's level, every node of the bench then sits at its level in the filter.

## 3 Bench

The bench `benches/fdai_q.sp` holds the FDAI of `arclad build fdai` with kit transistors and cap_cmim units. A negative-Gm cell at each port is fed from VINT, so the DC path is VINT, the cell, the port, the gyrator, Y and M3 to VSS. VINT is an ideal source, because the bench studies the FDAI alone and is not part of a signed-off block. The cell at Z stays at its design share of M5 (8 fingers), and the cell at X is swept.

Port Z is held for AC by 1 F to ground on each side. Port X is driven differentially through 1 F from an ideal source, and a zero-volt source senses the current. The one-port impedance at X is Z = R + jX, with the cell at X included. L is X/2ω, the inductance of one half, at 1 MHz and 20 MHz, and Q is X/R at 20 MHz. Equations (1) and (4) take gm1, gm2 and gds2 from the operating point of the same run. The port conductance in the table is gm2 + gds2 + gds1 − gm1.

The open port is judged stable by the argument principle. While X is driven by a voltage source the admittance Y = 1/Z has no poles in the right half-plane, so the phase of Y rises by 90° from DC to 10 GHz when the open port is stable, and falls by a further 180° for each pair of natural frequencies in the right half-plane. A test checks this count against the tank G + sC + 1/(R + sL), which is unstable open when G < −RC/L.

## 4 Tolerances

The tolerances below were set after the first run of the bench, from the terms that each equation leaves out. Each is tight enough to catch a factor of 2 or a swapped sign, and a case 1.01 tolerances past each fails in pytest.

| Comparison at the design point | Tolerance | Terms the equation leaves out |
|--------------------------------|-----------|-------------------------------|
| L at 1 MHz against equation (1) | 5 % | device capacitance at Y, about 1 pF on 44.76 pF, and the port conductance, which lowers the apparent L by about 0.1 % |
| Q at 20 MHz against equation (4) | 20 % | gds1 (15.8 µS, 3 % of the port conductance), the series resistance (about 1 %) and the port capacitance |
| noise voltage against equation (5) | 10 % | one excess noise factor for all devices, and the short-circuit noise of M4 at Z |
| noise current against equation (6) | 10 % | one excess noise factor, and gm3/2 in place of gm2 and gm4 |

The port capacitance is about 0.51 pF per half, read from the run's admittance at 20 MHz with L taken at 1 MHz. It lowers Q at 20 MHz by the factor 1 − ω²L·Cx, about 8 %.

## 5 Q against W1

The table below is `build/study/q_w1.csv` of the run, rounded. L is per half, and Q is at 20 MHz. An empty note means a stable, inductive row.

| W1 (µm) | Fingers | I of M2 (µA) | Port (µS) | L at 1 MHz (µH) | L by (1) (µH) | L at 20 MHz (µH) | Q | Q by (4) | Note |
|---------|---------|--------------|-----------|-----------------|---------------|------------------|---|----------|------|
| 0 | 0 | 0.000 | 0.0002 | −123 000 | | −309 | −204 | 0 | M2 carries no current, capacitive at 1 and 20 MHz |
| 19.77 | 2 | 120.6 | 755.0 | 22.53 | 24.59 | 3.37 | 0.364 | 0.432 | |
| 39.54 | 4 | 182.0 | 727.5 | 14.62 | 14.66 | 5.02 | 0.661 | 0.757 | |
| 59.31 | 6 | 225.7 | 616.7 | 11.46 | 11.27 | 6.45 | 1.026 | 1.170 | |
| 79.08 | 8 | 259.7 | 480.4 | 9.746 | 9.519 | 7.51 | 1.565 | 1.799 | design point |
| 98.85 | 10 | 287.7 | 335.8 | 8.660 | 8.427 | 8.09 | 2.525 | 2.972 | |
| 118.62 | 12 | 311.5 | 189.4 | 7.908 | 7.672 | 8.17 | 4.866 | 6.128 | |
| 128.51 | 13 | 322.2 | 116.5 | 7.613 | 7.374 | 8.07 | 8.096 | 11.31 | |
| 138.39 | 14 | 332.2 | 44.0 | 7.356 | 7.115 | 7.89 | 20.73 | 50.65 | |
| 148.28 | 15 | 341.6 | −27.8 | 7.131 | 6.886 | 7.65 | −46.84 | −22.85 | negative Q, open port unstable |
| 158.16 | 16 | 350.4 | −98.8 | 6.932 | 6.684 | 7.38 | −11.61 | −9.72 | negative Q, open port unstable |
| 197.70 | 20 | 381.6 | −375.1 | 6.323 | 6.054 | 6.17 | −3.24 | −3.27 | negative Q, open port unstable |
| 237.24 | 24 | 407.5 | −637.8 | 5.908 | 5.612 | 5.07 | −2.04 | −2.12 | negative Q, open port unstable |

Q rises with W1 over every stable, inductive row, from 0.364 at 2 fingers to 20.7 at 14 fingers. The port conductance changes sign at about 14.6 fingers (W1 144 µm), where W1/L1 is within 0.3 % of W2/L2. Every row past it has a negative Q and an open port with two natural frequencies in the right half-plane.

The FDAI stops looking inductive at W1 = 0. Without the cell at X, no current reaches X, M2 is cut off and the port is the capacitance of its devices. From 2 fingers on, the port is inductive at 1 MHz and 20 MHz in every row. At 20 MHz the apparent L of the low-Q rows is well below L at 1 MHz, because the port conductance G shunts the inductor and the reactance falls by 1/(1 + (GωL)²).

L at 1 MHz falls as W1 grows, because VINT is held and the current of M2 rises from 121 µA to 407 µA across the sweep. From 4 fingers on, L is between 0.2 % below and 5.3 % above equation (1), and 2.4 % above it at the design point. At 2 fingers it is 8.4 % below equation (1), because the port conductance of 755 µS is then large against 1/ωL.

Equation (4) is above the simulated Q in every stable row. The departure is 13 % at the design point and grows towards the sign change, 21 % at 12 fingers and a factor of 2.4 at 14 fingers. Equation (4) leaves gds1 out of the port conductance. At 14 fingers gds1 is 22.0 µS and the net conductance 44.0 µS, so gds1 alone halves Q there. The port capacitance lowers Q at 20 MHz by about 8 % in every row, and the series resistance by about 1 %. The body effect plays no part, because every device has its bulk on its own source.

## 6 Noise

The noise below is at 1 MHz at the design point, with both ports shorted, from the same run. Equation (5) refers the noise of one half to one terminal, so the series noise voltage of the whole differential FDAI, both terminals and both halves, is twice the square root of equation (5). Equation (6) is the shunt noise of one half at one terminal, and the bench takes the noise of the X port current less the Z port current, which holds both terminals and both halves, so it too is twice the square root of equation (6). Both equations take the excess noise factor of M2 from the device tables at the run's current, 1.2764.

| Figure | ngspice | Equation | Departure | By device |
|--------|---------|----------|-----------|-----------|
| series noise voltage, differential | 9.242 nV/√Hz | 8.835 nV/√Hz by (5) | +4.6 % | 9.069 nV/√Hz |
| shunt noise current, both terminals | 13.71 pA/√Hz | 13.55 pA/√Hz by (6) | +1.2 % | 13.55 pA/√Hz |

The column by device takes each device's own drain noise from the tables. The excess noise factor of M3 is 1.4126 against 1.2764 for M2, because the noise of the model's fixed bulk and well resistances grows as the square of the finger count and M3 has 36 fingers. That accounts for 2.6 % of the 4.6 % by which the noise voltage exceeds equation (5). The rest, 1.9 %, is in line with the tables' noise being about 1 % low for a device of many fingers and with the short-circuit noise of M4 at Z.

## 7 Comparison with the source paper

The text of the source paper, Section II, gives the trend of Fig. 4 but not its figures. At fixed W2, sizing W1 adjusts Q, and the inductance is useful over a wide spectrum. The bench reproduces the trend. Q rises with W1 at fixed W2, slowly at first and then steeply as gm1 approaches gm2 + gds2 + gds1, and turns negative past that point.

The paper sizes W1/L1 = W2/L2 (12/0.3 µm each), which in the bench is where the port conductance crosses zero. There, gds of M1 and M2 sets the Q, which equation (4) gives with gds2 alone. In the filter the point is not used alone, because M1 also carries Md's current and the port's net conductance is the ladder's termination (arclad size, the sizing report's Q figures).

## 8 Limits of the study

The study runs at tt and 27 °C only, on FDAI 1, with schematic devices and no layout parasitics. The current of the bench follows W1, because VINT is held, so L and Q move together along the sweep.

The stability of the open port is judged from the admittance of the AC run. A transient of the open port after a current kick was tried first, at 8, 14 and 16 fingers. The runs at 8 and 16 fingers did not finish within 600 s. The run at 14 fingers showed a differential ringing whose peak grew from 1.1 mV between 1 and 1.5 µs to 3.9 mV between 2.5 and 3 µs, which the argument principle does not predict for that row. A later run at 12 fingers, stable by the criterion with a port conductance of 189 µS, took about 25 minutes and showed a ringing of about 5 mV that neither grew nor decayed between the same windows. Such a ringing is not what a port with that conductance does, so the transient set-up itself is in doubt. Neither run is explained, and no transient stands in the study.
