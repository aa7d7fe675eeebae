# Common-mode sense study

## 1 Scope

This report gives the filter schematic `lpf5` against its input common mode, with the common-mode sense and without it, the sense's two path gains against a hand calculation, its error budget, and what it adds to noise and to the spread of f−3dB through mismatch. It follows arclad architecture, Section 1.2, and the design review cases DR25 and DR26. The sense itself is described in the filter schematic's datasheet, Section 12.

Every figure comes from `make study-sense JOBS=4` at commit c72f39d, which runs `python3 -m arclad.study.sense` on `build/lpf5.spice` and writes `build/study/sense/sweep.csv`, `corners.csv` and `summary.json`. No figure here is from an extracted netlist. The run took 17 s of wall time and 1.1 core-minutes on four workers.

## 2 Bench and netlists

`benches/sense.sp` drives `lpf5` as the ac bench does, with the input common mode at VCM plus `{cm_offset}`. Its operating point prints VB, VG3 and VG11, the error of VG3 against VB plus the offset, the error of VG11 against VCM plus half the offset, and the small-signal values of the sense's devices. It then writes the ac sweep, from which `arclad.bench.response` reads the gain and f−3dB. The bench probes the schematic's instances, so it runs on the schematic alone and is not a sign-off bench.

The study runs each point on the schematic and on a copy of it without the sense. In the copy, M3 and M7 take their gates from VSS, M11 from VCM and MR3 from VSS again, as before the sense. The sense's devices stay in the copy and draw their current, but drive nothing.

## 3 Sweep

The gain and f−3dB against the input's offset from VCM are listed below, from −100 mV to +100 mV in steps of 25 mV, at three corners.

| Offset | tt, with | tt, without | `hot_18u`, with | `hot_18u`, without | `ff_cold_high_22u`, with | `ff_cold_high_22u`, without |
|--------|----------|-------------|-----------------|--------------------|--------------------------|-----------------------------|
| −100 mV | −0.11 dB, 18.92 MHz | +1.35 dB, 18.25 MHz | +0.57 dB, 16.33 MHz | +1.89 dB, 15.94 MHz | −0.36 dB, 21.32 MHz | +1.01 dB, 20.62 MHz |
| −75 mV | −0.99 dB, 19.74 MHz | +0.55 dB, 18.68 MHz | −0.29 dB, 16.98 MHz | +1.09 dB, 16.28 MHz | −1.23 dB, 22.27 MHz | +0.26 dB, 21.11 MHz |
| −50 mV | −1.46 dB, 19.98 MHz | −0.28 dB, 19.12 MHz | −0.90 dB, 17.35 MHz | +0.27 dB, 16.63 MHz | −1.76 dB, 22.69 MHz | −0.57 dB, 21.63 MHz |
| −25 mV | −1.75 dB, 19.95 MHz | −1.15 dB, 19.55 MHz | −1.18 dB, 17.36 MHz | −0.58 dB, 16.97 MHz | −2.05 dB, 22.67 MHz | −1.46 dB, 22.18 MHz |
| 0 mV | −2.05 dB, 19.91 MHz | −2.06 dB, 19.98 MHz | −1.47 dB, 17.34 MHz | −1.47 dB, 17.30 MHz | −2.35 dB, 22.64 MHz | −2.37 dB, 22.70 MHz |
| +25 mV | −2.34 dB, 19.89 MHz | −3.03 dB, 20.41 MHz | −1.76 dB, 17.32 MHz | −2.41 dB, 17.63 MHz | −2.66 dB, 22.61 MHz | −3.35 dB, 23.21 MHz |
| +50 mV | −2.65 dB, 19.85 MHz | −4.08 dB, 20.83 MHz | −2.07 dB, 17.29 MHz | −3.45 dB, 18.03 MHz | −3.01 dB, 22.53 MHz | −4.42 dB, 23.68 MHz |
| +75 mV | −3.01 dB, 19.77 MHz | −5.23 dB, 21.25 MHz | −2.41 dB, 17.25 MHz | −4.54 dB, 18.36 MHz | −3.29 dB, 22.50 MHz | −5.59 dB, 24.24 MHz |
| +100 mV | −3.30 dB, 19.79 MHz | −6.50 dB, 21.67 MHz | −2.69 dB, 17.15 MHz | −5.75 dB, 18.69 MHz | −3.64 dB, 22.44 MHz | −6.90 dB, 24.75 MHz |

The moves for ±50 mV about zero offset are listed below.

| Corner | Gain, with | Gain, without | f−3dB, with | f−3dB, without |
|--------|------------|---------------|-------------|----------------|
| `tt` | +0.59 dB, −0.60 dB | +1.78 dB, −2.02 dB | +0.35 %, −0.29 % | −4.31 %, +4.23 % |
| `hot_18u` | +0.57 dB, −0.60 dB | +1.74 dB, −1.98 dB | +0.09 %, −0.29 % | −3.88 %, +4.24 % |
| `ff_cold_high_22u` | +0.58 dB, −0.67 dB | +1.80 dB, −2.05 dB | +0.22 %, −0.52 % | −4.71 %, +4.31 % |

With the sense, ±50 mV moves the gain by about ±0.6 dB and f−3dB by less than 1 %, against about ±1.9 dB and ±4 % without it. At −75 mV and below, VG3 would have to fall below VSS, so the sense clips and the gain rises towards the case without the sense. VB is 68.4 mV at typical, which leaves VG3 some 18 mV above VSS at −50 mV.

## 4 Path gains

The slopes of VG3 less VB and of VG11 less VCM over the offsets of −25 mV and +25 mV at typical are listed below against a hand calculation from the operating point at zero offset.

| Path | Simulated | Hand calculation | Design |
|------|-----------|------------------|--------|
| VG3 less VB | 0.9936 | 0.9945 | 1 |
| VG11 less VCM | 0.5000 | 0.5000 | 1/2 |

The hand calculation of the VG3 path takes the pairs' mean gm, g1 of SC1 and SC2 and g2 of SC3 and SC4, the gain a_f = gm/(gm + gds of SFA + gds of STA) of the follower SFA, and the gain a_o = gm/(gm + gmb + gds + 1/RA) of SO into RA. The loop gain is T = a_o g2 a_f / G, with G the conductance at CX2 (gds of SC2, SC3 and SN2), and the path gain is g1/(g2 a_f) · T/(1 + T). The VG11 path is the share of the conductance into VG11 that comes from INP and INN, RN1 and RN2 against all four resistors. The study fails when either simulated gain lies more than 10 % from its hand calculation.

## 5 Error budget

The sense's error is VG3 less VB less the input's offset. Its budget is listed below against the limit of arclad architecture, Section 1.2.

| Part | Figure |
|------|--------|
| offset over the corners | 0.82 mV |
| path-gain error at ±50 mV | 1.19 mV |
| three sigma of mismatch | 2.96 mV |
| whole error | 4.98 mV |
| limit | 6 mV |

The offset is the largest error at zero offset over the 18 corners of `signoff/lpf5.toml`. The path-gain error is the largest change of the error between zero offset and ±50 mV at the same corner. The mismatch is three sigma of the error at zero offset over 40 samples of `mos_tt_mismatch` at typical, seeds 1 to 40. The study fails when the sum exceeds the limit. The error is positive at every corner, largest at `hot` and at −50 mV, where SO carries the least current and its gain as a follower is lowest. VG11's error is below 1 µV at every corner, because the four resistors carry no mismatch in these runs.

## 6 Noise and mismatch

The input-referred noise at 1 MHz and the spread over the same 40 mismatch samples at typical are listed below with and without the sense.

| Figure | With the sense | Without |
|--------|----------------|---------|
| noise at 1 MHz | 16.10 nV/√Hz | 16.16 nV/√Hz |
| mean f−3dB | 19.91 MHz | 19.98 MHz |
| sigma of f−3dB | 0.225 MHz | 0.220 MHz |
| sigma of the gain | 0.094 dB | 0.091 dB |

The sense's noise and its devices' mismatch reach the differential output only through the mismatch of the core, so the two columns differ by about the sampling error of 40 samples.

## 7 Not covered

The study runs on the schematic alone. The extracted block at the four common-mode corners is in the filter layout's datasheet. Resistor mismatch is not sampled, because the kit's `rhigh` model gave VG11 no spread with `res_typ_mismatch` in a trial of 24 samples. The sweep does not run the other sign-off corners, whose figures with ±50 mV come only from the error budget.
