# Filter schematic

## 1 Scope

This datasheet gives the schematic of `lpf5`, the fifth-order filter of arclad architecture (Sections 1.1 to 1.4), at the sizing of `make size`, as it stood before its layout was drawn. The schematic now also declares the dummy fingers of the layout, and the filter layout's datasheet gives the extracted block. It follows arclad architecture, Sections 3.1 to 3.3 and 3.5, and the design review cases DR1, DR3, DR5, DR8, DR9, DR11, DR14 and DR15.

The figures of Sections 5 to 7 and 9 come from `make corners` at commit 606b3cf, on the sizing whose gain target is −2.1 dB (the alpha study, Section 4). That target runs `signoff sim benches/corners.toml BENCH --schematic --corner NAME --samples 0` for the ac, noise, wake and iip3 benches at each corner, and writes each run's output to `build/corners/`. Section 3 is the output of `arclad build lpf5` and Section 10 of `make xcheck-f3db`, both at that commit. The sleep current by device in Section 9, the second readings of the wake bench and MH's operating point at `ss_cold_low` in Section 6 come from `benches/leakage.sp`, the wake bench and `benches/operating.sp` run by `arclad.bench.run` on the netlist of that commit. The figures of Section 2 come from the ac and wake benches run the same way on copies of the netlist of the first sizing, whose gain target was −2.0 dB, with the length of MH and MB changed, and were not run again on the present sizing. No figure here is from an extracted netlist.

## 2 Header and mirror

MH feeds VINT from VDD and mirrors IBIAS from its reference MB, a diode from VDD whose drain and gate are the IBIAS pin. MH is 160 fingers of MB's finger of 10 µm, so that the core draws 3.2 mA, the sizing report's current, at 20 µA. MB sits near 0.93 V of source-drain voltage at typical, while MH sees 0.24 V at mos_ss, 0 °C and 2.97 V and 1.42 V at mos_ff, 80 °C and 3.63 V, so its output conductance moves the core current (DR14).

The supply current at the corners that set MH's length is listed below, with MH and MB at 1600 µm and 10 µm and four lengths.

| Corner | IBIAS | 0.5 µm | 0.6 µm | 0.7 µm | 1.0 µm |
|--------|-------|--------|--------|--------|--------|
| tt, 27 °C, 3.3 V | 20 µA | 3.214 mA | 3.212 mA | 3.212 mA | 3.212 mA |
| tt, 27 °C, 3.63 V | 22 µA | 3.573 mA | 3.559 mA | 3.552 mA | 3.545 mA |
| mos_ff, 80 °C, 3.63 V | 22 µA | 3.625 mA | 3.593 mA | 3.577 mA | 3.559 mA |
| mos_ff, 0 °C, 3.63 V | 22 µA | 3.599 mA | 3.576 mA | 3.565 mA | 3.552 mA |
| mos_ss, 0 °C, 2.97 V | 20 µA | 2.995 mA | 3.026 mA | 3.038 mA | 3.037 mA |
| mos_ss, 0 °C, 2.97 V | 22 µA | 3.221 mA | 3.250 mA | 3.259 mA | 3.236 mA |

The capacitance on MH's gate, the IBIAS pin, awake with VINT free, is listed below for the same runs. It is read from the wake bench's ac admittance at 1 MHz (Section 9).

| Corner | IBIAS | 0.5 µm | 0.6 µm | 0.7 µm | 1.0 µm |
|--------|-------|--------|--------|--------|--------|
| tt, 27 °C, 3.3 V | 20 µA | 3.64 pF | 4.13 pF | 4.62 pF | 6.15 pF |
| tt, 27 °C, 3.63 V | 22 µA | 3.64 pF | 4.13 pF | 4.62 pF | 6.15 pF |
| mos_ff, 80 °C, 3.63 V | 22 µA | 3.74 pF | 4.23 pF | 4.73 pF | 6.31 pF |
| mos_ff, 0 °C, 3.63 V | 22 µA | 3.79 pF | 4.29 pF | 4.80 pF | 6.38 pF |
| mos_ss, 0 °C, 2.97 V | 20 µA | 3.79 pF | 4.36 pF | 4.96 pF | 6.92 pF |
| mos_ss, 0 °C, 2.97 V | 22 µA | 3.88 pF | 4.51 pF | 5.16 pF | 7.27 pF |

MH is 0.6 µm long. That length holds the supply budget of arclad architecture (Section 1.4), 3.6 mA at 22 µA, at every corner, with 7 µA to spare at mos_ff, 80 °C and 3.63 V. It also holds the gate at 4.51 pF or less against the 5 pF of DR9, which leaves about 0.5 pF for the wiring that the layout adds to the gate of 160 fingers. At 0.5 µm the supply exceeds the budget. At 0.7 µm, the length of the first schematic, the gate reached 4.96 pF at mos_ss, 0 °C and 2.97 V and 5.16 pF there at 22 µA, where MH sits nearest triode.

The sleep switch MS, the inverter MP and MN, and MH's fingers are those of `arclad prim header`. Every PMOS has its bulk on its own source, and MN's bulk is VSS.

## 3 Capacitor arrays

Each capacitor is a differential array of `cap_cmim` units in the checkerboard that `arclad prim caparray --diff` draws, and the netlist declares the units plate by plate as the array places them. The arrays are listed below, at typical, against the sizing report.

| Array | Nodes | Units | Side | Sized | Drawn | Error |
|-------|-------|-------|------|-------|-------|-------|
| C1 | XAP, XAN | 4 | 13.525 µm | 1.1059 pF | 1.1062 pF | 0.025 % |
| CY1 | YAP, YAN | 32 | 22.110 µm | 23.5818 pF | 23.5781 pF | −0.016 % |
| C3 | XBP, XBN | 16 | 20.240 µm | 9.8826 pF | 9.8836 pF | 0.010 % |
| CY2 | YBP, YBN | 24 | 23.365 µm | 19.7447 pF | 19.7430 pF | −0.009 % |
| C5 | OUTP, OUTN | 8 | 23.240 µm | 6.5105 pF | 6.5109 pF | 0.007 % |

The MIM total is 60.82 pF in 40,352 µm² of MIM. `arclad build lpf5` stops when an array lies more than 1 % from its sized value.

## 4 Benches

The benches below instantiate `lpf5`, drive INP and INN from an ideal buffer of VCM plus the signal, load each output with 1 pF, and draw IBIAS through a sink of `{ibias}`, 20 µA unless a corner sets it. The sink's current falls to zero over the last 50 mV above VSS, so that it can never pull the pin below the rail, and the ac bench prints the pin's voltage.

| Bench | Analysis | Figures |
|-------|----------|---------|
| `benches/ac.sp` | op, ac from 10 kHz to 200 MHz | gain_db, f3db_mhz, peaking_db, idd_ma, icore_ma against imirror_ma, vibias_v, vint_v, headroom_v, vcm_v |
| `benches/noise.sp` | noise at 1 MHz | vn_nv, referred to the differential input |
| `benches/wake.sp` | op in sleep, tran from sleep, ac at the awake operating point | isleep_ua, ibias_sleep_v, wake_us, gate_us, cgate_pf |
| `benches/operating.sp` | op, schematic only | cm_offset_mv, header_ma against branches_ma, headroom_v, MH's vds against its vdss |
| `benches/leakage.sp` | op in sleep, schematic only | isleep_ua, and the drain current of MH, MP, MS and MB |
| `benches/tone.sp` | tran of one sine | the input and the differential output, for the transient check of f−3dB |
| `benches/iip3.sp` | tran of two tones at 7 and 8 MHz | iip3_dbm, for the stretch row, and the records of the power-sweep check |

The post script `python3 -m arclad.bench.response` reads the ac bench's sweep and prints gain_db at 10 kHz, f3db_mhz as the first fall 3 dB below it, and peaking_db as the largest rise of the gain above its lowest value at any lower frequency, up to 15 MHz (DR6). `imirror_ma` is IBIAS times the mirror ratio, and `icore_ma` is the supply current less IBIAS. Each bench sets the operating point's start with `.nodeset` at the typical node levels, because the cross-coupled negative-Gm pairs leave ngspice's gmin and source stepping without a solution, and its transient fallback left the gain up to 0.05 dB away.

## 5 Corners at IBIAS 18, 20 and 22 µA

The seven corners of the specification at each IBIAS are listed below (DR11). The last column is the core current against IBIAS times 160.

| Corner | IBIAS | Gain | f−3dB | Peaking | Noise | Supply | Mirror error |
|--------|-------|------|-------|---------|-------|--------|--------------|
| tt | 18 µA | −2.044 dB | 19.01 MHz | 0.022 dB | 18.30 nV/√Hz | 2.895 mA | −0.09 % |
| ss | 18 µA | −2.025 dB | 18.45 MHz | 0.018 dB | 18.73 nV/√Hz | 2.872 mA | −0.92 % |
| ff | 18 µA | −1.981 dB | 19.52 MHz | 0.038 dB | 17.92 nV/√Hz | 2.916 mA | 0.64 % |
| vlow | 18 µA | −2.041 dB | 18.88 MHz | 0.023 dB | 18.32 nV/√Hz | 2.860 mA | −1.34 % |
| vhigh | 18 µA | −2.046 dB | 19.10 MHz | 0.021 dB | 18.28 nV/√Hz | 2.920 mA | 0.76 % |
| cold | 18 µA | −2.228 dB | 19.70 MHz | 0.000 dB | 17.21 nV/√Hz | 2.889 mA | −0.32 % |
| hot | 18 µA | −1.586 dB | 17.55 MHz | 0.137 dB | 20.57 nV/√Hz | 2.909 mA | 0.38 % |
| tt | 20 µA | −2.075 dB | 20.15 MHz | 0.016 dB | 18.07 nV/√Hz | 3.212 mA | −0.25 % |
| ss | 20 µA | −2.116 dB | 19.60 MHz | 0.005 dB | 18.50 nV/√Hz | 3.184 mA | −1.13 % |
| ff | 20 µA | −2.051 dB | 20.71 MHz | 0.025 dB | 17.69 nV/√Hz | 3.236 mA | 0.49 % |
| vlow | 20 µA | −2.071 dB | 20.00 MHz | 0.017 dB | 18.11 nV/√Hz | 3.167 mA | −1.66 % |
| vhigh | 20 µA | −2.079 dB | 20.25 MHz | 0.016 dB | 18.06 nV/√Hz | 3.240 mA | 0.62 % |
| cold | 20 µA | −2.301 dB | 20.93 MHz | 0.000 dB | 16.98 nV/√Hz | 3.205 mA | −0.48 % |
| hot | 20 µA | −1.685 dB | 18.65 MHz | 0.108 dB | 20.30 nV/√Hz | 3.227 mA | 0.22 % |
| tt | 22 µA | −2.112 dB | 21.30 MHz | 0.011 dB | 17.88 nV/√Hz | 3.528 mA | −0.41 % |
| ss | 22 µA | −2.190 dB | 20.65 MHz | 0.000 dB | 18.31 nV/√Hz | 3.494 mA | −1.37 % |
| ff | 22 µA | −2.117 dB | 21.87 MHz | 0.014 dB | 17.50 nV/√Hz | 3.554 mA | 0.35 % |
| vlow | 22 µA | −2.105 dB | 21.10 MHz | 0.012 dB | 17.92 nV/√Hz | 3.471 mA | −2.01 % |
| vhigh | 22 µA | −2.115 dB | 21.42 MHz | 0.010 dB | 17.87 nV/√Hz | 3.559 mA | 0.48 % |
| cold | 22 µA | −2.368 dB | 22.08 MHz | 0.000 dB | 16.80 nV/√Hz | 3.520 mA | −0.63 % |
| hot | 22 µA | −1.776 dB | 19.69 MHz | 0.083 dB | 20.09 nV/√Hz | 3.544 mA | 0.06 % |

Every row holds at every one of these runs. The worst are hot at 18 µA (lowest f−3dB, highest gain, peaking and noise), cold at 22 µA (highest f−3dB, lowest gain) and vhigh at 22 µA (highest supply current). `signoff/lpf5.toml` keeps these three as the corners `hot_18u`, `cold_22u` and `vhigh_22u`.

## 6 Design review cases and crossings

The runs below are the design review's cases on the schematic at IBIAS 20 µA unless named.

| Case | Corner | Gain | f−3dB | Peaking | Noise | Supply | Outcome |
|------|--------|------|-------|---------|-------|--------|---------|
| DR1, input common mode 50 mV above VCM | `cm_up`, tt | −3.674 dB | 20.82 MHz | 0.256 dB | 21.94 nV/√Hz | 3.211 mA | met, kept as a corner |
| DR1, input common mode 50 mV below VCM | `cm_down`, tt | −0.683 dB | 19.48 MHz | 0.095 dB | 15.30 nV/√Hz | 3.213 mA | met, kept as a corner |
| DR8, slow cold low | `ss_cold_low`, mos_ss, 0 °C, 2.97 V | −2.305 dB | 19.76 MHz | 0.000 dB | 17.47 nV/√Hz | 3.025 mA | met, kept as a corner |
| DR14, fast cold high at 22 µA | `ff_cold_high_22u`, mos_ff, 0 °C, 3.63 V | −2.329 dB | 22.83 MHz | 0.000 dB | 16.40 nV/√Hz | 3.576 mA | met, kept as a corner |
| fast hot low | mos_ff, 80 °C, 2.97 V | −1.653 dB | 19.03 MHz | 0.124 dB | 19.91 nV/√Hz | 3.221 mA | met |
| fast hot high | mos_ff, 80 °C, 3.63 V | −1.668 dB | 19.20 MHz | 0.120 dB | 19.88 nV/√Hz | 3.271 mA | met |
| DR7, fast cold, small C | mos_ff, 0 °C, 3.3 V, cap_bcs | −2.263 dB | 23.79 MHz | 0.009 dB | 16.60 nV/√Hz | 3.229 mA | f−3dB above 23 MHz, listed |
| DR7, slow hot, large C | mos_ss, 80 °C, 3.3 V, cap_wcs | −1.705 dB | 16.58 MHz | 0.079 dB | 20.74 nV/√Hz | 3.202 mA | f−3dB below 17 MHz, listed |

At the first sizing target of −2.5 dB, `cm_up` gave −4.07 dB, below the −4 dB limit, and `cm_down` −1.05 dB. The target then moved to −2.0 dB, the centre of the gain window, and now to −2.1 dB for IIP3 (the alpha study, Section 4), which leaves 0.33 dB at `cm_up`, 3.4 sigma of its mismatch, and 0.68 dB at `cm_down`.

At `ss_cold_low` the header keeps 0.241 V, and MH's vds exceeds its vdss by 33 mV, so it stays in saturation while the core current falls 6.1 % below IBIAS times 160. At `ff_cold_high_22u` f−3dB is 0.17 MHz below the 23 MHz limit, the least margin of any binding row at a kept corner. The two MIM crossings of DR7 stay listed in `signoff/pending` until the cap_cmim bandwidth trim exists.

## 7 Worst figures at the sign-off corners

The worst figure of each row over the fourteen corners of `signoff/lpf5.toml` is listed below.

| Row | Worst | Corner | Limit | Margin |
|-----|-------|--------|-------|--------|
| f3db, low end | 17.55 MHz | `hot_18u` | 17 MHz | 0.55 MHz |
| f3db, high end | 22.83 MHz | `ff_cold_high_22u` | 23 MHz | 0.17 MHz |
| dc_gain, low end | −3.674 dB | `cm_up` | −4 dB | 0.33 dB |
| dc_gain, high end | −0.683 dB | `cm_down` | 0 dB | 0.68 dB |
| peaking | 0.256 dB | `cm_up` | 1 dB | 0.74 dB |
| noise | 21.94 nV/√Hz | `cm_up` | 30 nV/√Hz | 8.1 nV/√Hz |
| idd | 3.576 mA | `ff_cold_high_22u` | 4 mA | 0.424 mA |
| wake | 0.370 µs | `hot_18u` | 2 µs | 1.630 µs |
| isleep, stretch | 3.53 nA | `hot` | 1 µA | 0.996 µA |
| iip3, stretch | +4.42 dBm | `cm_down` | +10 dBm | unmet by 5.58 dB |

The alpha study report, Section 6, gives IIP3 at each sign-off corner, and its Section 5 the analysis that puts the stretch row out of reach.

## 8 Against the sizing report

tests/test_block.py runs the ac, noise and operating-point benches on the schematic at typical and compares them with the sizing report. The report's supply current is the core's, so IBIAS is added to it. The tolerances are listed below.

| Figure | Tolerance |
|--------|-----------|
| f−3dB | 3 % |
| DC gain | 0.2 dB |
| noise at 1 MHz | 5 % |
| VCM | 5 mV |
| supply current | 2 % |

The same file holds VCM within 10 mV of the natural input common mode and the header current within 0.5 % of the branch currents (DR3), the header's headroom at `ss_cold_low` at 0.2 V or more (DR8), and the supply within 3.6 mA at 22 µA at the seven corners and at mos_ff, 3.63 V, at 0 °C and 80 °C (DR14).

## 9 Sleep and wake

The wake bench holds SLEEP high with the IBIAS sink off and reads the block's operating point. It then runs a transient from that state with a 5 MHz tone of 0.1 V differential peak on the input, and releases SLEEP at 0.2 µs with a fall of 1 ns, within which the sink turns on. The run lasts 3 µs past the edge on a step of 0.5 ns in the runs of this datasheet. The bench has since taken the short form of the filter layout's datasheet (Section 7), 1.5 µs past the edge. Last, an ac current into IBIAS at the awake operating point gives the capacitance on MH's gate from the admittance at 1 MHz, with VINT free (DR15).

The post script `python3 -m arclad.bench.wake` reads each output's DC level and the differential tone's fundamental over every window of one tone period, and counts each window at its end. The settled values are those of the run's last four periods. wake_us runs from the SLEEP edge to the end of the first window from which every later window lies within 1 % of each output's own level and within 0.5 dB of the settled tone. It is one period, 0.2 µs, at least, and errs late by one period at most. gate_us runs from the edge until IBIAS stays within 1 % of its settled level. A run gives no figure when it has not settled before its last four periods, when it still drifts over them by a tenth of a band, when its IBIAS pin leaves the rails by more than 0.1 V, or when its output carries no tone.

The figures at the fourteen sign-off corners and at the two crossings of DR9 are listed below. The gate column is the awake capacitance on MH's gate, and the sleep current is the whole current drawn from VDD.

| Corner | wake_us | gate_us | Gate | Sleep current | IBIAS in sleep |
|--------|---------|---------|------|---------------|----------------|
| `tt` | 0.350 µs | 0.178 µs | 4.13 pF | 0.219 nA | 3.30 V |
| `ss` | 0.354 µs | 0.186 µs | 4.01 pF | 0.0169 nA | 3.30 V |
| `ff` | 0.344 µs | 0.170 µs | 4.26 pF | 2.61 nA | 3.30 V |
| `vlow` | 0.350 µs | 0.184 µs | 4.18 pF | 0.119 nA | 2.97 V |
| `vhigh` | 0.348 µs | 0.174 µs | 4.11 pF | 0.401 nA | 3.63 V |
| `cold` | 0.346 µs | 0.176 µs | 4.15 pF | 0.0589 nA | 3.30 V |
| `hot` | 0.354 µs | 0.182 µs | 4.09 pF | 3.53 nA | 3.30 V |
| `hot_18u` | 0.370 µs | 0.194 µs | 4.07 pF | 3.53 nA | 3.30 V |
| `cold_22u` | 0.336 µs | 0.164 µs | 4.17 pF | 0.0589 nA | 3.30 V |
| `vhigh_22u` | 0.338 µs | 0.162 µs | 4.13 pF | 0.401 nA | 3.63 V |
| `ss_cold_low`, mos_ss, 0 °C, 2.97 V (DR9) | 0.350 µs | 0.192 µs | 4.37 pF | 0.00112 nA | 2.97 V |
| `ff_cold_high_22u` | 0.330 µs | 0.152 µs | 4.29 pF | 2.12 nA | 3.63 V |
| `cm_up` | 0.350 µs | 0.178 µs | 4.13 pF | 0.215 nA | 3.30 V |
| `cm_down` | 0.350 µs | 0.178 µs | 4.13 pF | 0.226 nA | 3.30 V |
| mos_ff, 80 °C, 3.63 V (DR9) | 0.352 µs | 0.170 µs | 4.21 pF | 20.1 nA | 3.63 V |

The slowest wake is 0.370 µs at `hot_18u`, 1.63 µs inside the 2 µs limit and within the budget of 0.5 µs in arclad architecture, Section 1.4. The sleep current is 3.53 nA at most over the sign-off corners, at `hot` and `hot_18u`. The worst case is mos_ff, 80 °C and 3.63 V, at 20.1 nA against the stretch row's 1 µA. The gate reads 4.37 pF at most, at `ss_cold_low`, and 4.51 pF at mos_ss, 0 °C, 2.97 V and 22 µA on the first sizing (Section 2), so no wake boost is drawn.

At mos_ss and 0 °C the sleep current is about 1 pA. The bench starts the sleep operating point from `.nodeset` at the sleep levels, because on the present sizing gmin and source stepping found no solution there, and ngspice's transient fallback then printed 10.8 µA that no device carries. tests/test_wake.py fails when the wake bench at `ss_cold_low` takes that fallback.

The sleep current at mos_ff, 80 °C and 3.63 V is listed below by device, from `benches/leakage.sp`.

| Device | Drain current in sleep |
|--------|------------------------|
| MH | 20.06 nA, of which 6.32 nA is channel current and 13.43 nA gate-induced drain leakage at 3.49 V of drain-source voltage |
| MP | 0.033 nA |
| MS, MB | below 0.001 nA, with no voltage across them |
| whole block, from VDD | 20.09 nA |

tests/test_wake.py holds MH's drain current within 1 % of the whole sleep current there, and the leakage deck's supply current within 1 % of the wake bench's. At mos_ss, 0 °C and 2.97 V the leakage deck's operating point fails gmin and source stepping, and ngspice's transient fallback then prints a supply current of about 10 µA that no device carries, so the deck is run at mos_ff, 80 °C and 3.63 V alone.

The two readings below check the wake bench's figures once, at typical, in tests/test_wake.py.

| Figure | Wake bench | Second reading | Method of the second reading |
|--------|------------|----------------|------------------------------|
| wake_us | 0.350 µs | 0.399 µs | peak-to-peak amplitude and mean of each tone cycle between the input's rising zero crossings, held within one period |
| gate_us | 0.178 µs | 0.177 µs | the raw samples of IBIAS, held within 5 ns |
| gate_us | 0.178 µs | 0.184 µs | the gate's 4.13 pF moved from 3.3 V to its level of 2.407 V by 20 µA, held within 30 % |

## 10 Transient check of f−3dB

`make xcheck-f3db` runs the ac bench at typical and `benches/tone.sp` with a sine of 10 mV differential peak at 1 MHz, at the .ac f−3dB and at 1.5 times it. Each tone's gain is read over the whole periods from 1 µs to the end of a 3 µs run, with the wake bench's reading of the fundamental. A sine of 50 mV compressed the gain at 1.5 times f−3dB by 0.2 dB against the .ac gain, so the check uses 10 mV. Its output at typical is listed below.

| Frequency | .ac gain | Transient gain | Error |
|-----------|----------|----------------|-------|
| 1.000 MHz | −2.077 dB | −2.076 dB | +0.001 dB |
| 20.154 MHz | −5.086 dB | −5.090 dB | −0.004 dB |
| 30.231 MHz | −19.803 dB | −19.828 dB | −0.025 dB |

The transient's −3 dB point, 3 dB below its gain at 1 MHz on the line through the two upper tones, is 20.146 MHz against the .ac 20.154 MHz, 0.04 % below. The check allows 0.2 dB at each tone and 2 % on the −3 dB point. tests/test_tone.py holds cases just inside and just past each tolerance, a pair of tones with their frequencies swapped, and missing and garbled runs.

## 11 Faults

The two faults below are patches of `arclad/block/lpf5.py`, listed in `signoff/lpf5.toml`. Each is judged on the schematic's item of its row, since the block has no layout. The ranges were read on the first schematic, with MH 0.7 µm long and the gain target at −2.0 dB, and were not run again since. The sign-off catches both faults on every run.

| Fault | Patch | Caught by |
|-------|-------|-----------|
| m1_wide | M1 of both halves at twice the width of M2 | peaking/schematic, 2.1 to 4.0 dB over the fourteen corners |
| cy_half | CY1 and CY2 at half their sized value | f3db/schematic, 25.2 to 33.2 MHz over the fourteen corners |

## 12 Common-mode sense

### 12.1 Circuit

The sense holds the gates of M3 and M7 of both halves at VB plus the input common mode's offset from VCM, and the gates of M11 at VCM plus half that offset, so that the header current splits between the followers and the gyrators as it does at VCM (arclad architecture, Section 1.2, DR25 and DR26). It is drawn from `sg13_hv_pmos`, `sg13_hv_nmos` and `rhigh` bars, and `arclad.size.sense` holds its sizes, which both the schematic and the layout take. Its nets to the core are listed below.

| Net | Driven by | Loads |
|-----|-----------|-------|
| VB | RB1 from VINT and RB2 to VSS, 0.0285 of VINT | MR3, the follower SFB |
| VG3 | the follower SO, loaded by RA | M3 and M7 of both halves, the follower SFA |
| VG11 | RN1 from INP, RN2 from INN, RN3 and RN4 from VCM | M11 of both halves |
| CMI | RC1 from INP and RC2 from INN | the pair device SC1 |

A differential difference amplifier sets VG3. The pair SC1, SC2 compares CMI with VCM, and the pair SC3, SC4 compares VG3 with VB, each shifted up by a matched follower, SFA or SFB, so that both pairs sit at the same level. The mirror SN1, SN2 turns the pairs' currents into the voltage at CX2, which drives VG3 through SO. The loop settles where VG3 less VB equals CMI less VCM, with the accuracy of the two pairs' match, and SCC at CX2 sets its bandwidth. VG11 is a plain average of four equal resistors, whose share from INP and INN is one half. INP and INN each see two bars of 239 kΩ to nodes that sit at the common mode, about 120 kΩ to a differential signal.

The sense's devices are listed below, in µm.

| Device | Drain, gate, source, bulk | W / L, fingers | Role |
|--------|---------------------------|----------------|------|
| SB1 | NB, IBIAS, VDD, VDD | 4 / 0.6, 1 | bias from the IBIAS line, 8 µA |
| SB2, SB3 | NB and SB, NB, VSS, VSS | 4 / 2, 1 | bias mirror |
| SB4 | SB, SB, VDD, VDD | 8 / 5, 1 | the bias line SB |
| ST1, ST2 | CT1 and CT2, SB, VDD, VDD | 8 / 5, 1 | tails of the pairs, 8 µA each |
| STA, STB | CG3 and CVB, SB, VDD, VDD | 8 / 5, 1 | sources of the followers, 8 µA each |
| SC1, SC2 | CX1 and CX2, CMI and VCM, CT1, CT1 | 40 / 4, 4 | pair of the input common mode |
| SC3, SC4 | CX2 and CX1, CG3 and CVB, CT2, CT2 | 40 / 4, 4 | pair of VG3 against VB |
| SFA, SFB | VSS, VG3 and VB, CG3 and CVB, own source | 80 / 5, 8 | followers |
| SN1, SN2 | CX1 and CX2, CX1, VSS, VSS | 12 / 30, 1 | mirror |
| SO | VDD, CX2, VG3, VSS | 10 / 10, 1 | output follower |
| SCC | VDD, CX2, VDD, VDD | 8 / 4, 1 | compensation at CX2 |
| SSL | CX2, SLEEP, VSS, VSS | 1 / 0.45, 1 | holds CX2 at VSS in sleep |

The resistors are `rhigh` bars in series, listed below at typical.

| Resistor | Between | Bars of W / L in µm | Resistance |
|----------|---------|---------------------|------------|
| RC1, RC2 | INP or INN and CMI | 3 of 0.5 / 24.5 | 239.0 kΩ |
| RN1, RN2, RN3, RN4 | INP, INN or VCM and VG11 | 3 of 0.5 / 24.5 | 239.0 kΩ |
| RB1 | VINT and VB | 12 of 0.5 / 30 | 1169.6 kΩ |
| RB2 | VB and VSS | 1 of 0.5 / 10.5 | 34.3 kΩ |
| RA | VG3 and VSS | 1 of 1 / 10 | 14.9 kΩ |

SB4 and the four sources run at about 0.6 V of overdrive, so that their mismatch moves the followers' currents least. Each follower's error is its current's mismatch times its I/gm, and the followers' sources were the largest part of the mismatch on a first design that took them from the IBIAS line at its own overdrive. Taking the bias from a line of its own also keeps the capacitance on MH's gate at that of SB1 alone.

### 12.2 Sizing with the sense

VB lifts VINT one for one, and with the sense VINT follows the input common mode, so `arclad size` now holds VINT within 2.77 V at mos_ss, 0 °C, 22 µA and +50 mV, with VB as 0.0285 of VINT (DR26). It widens every core device at fixed gm ratios, by searching the unit in steps of two fingers, and re-fits Cy and C1 to C5. The sense draws about 55 µA at 20 µA, and the supply budget of 3.6 mA at 22 µA must hold with it, so the core now takes 3.12 mA and MH is 156 fingers. The sizing with the sense against the one before it is listed below, at typical unless named.

| Figure | Before the sense | With the sense |
|--------|------------------|----------------|
| unit | 18 fingers of 10 µm, 258 µA | 28 fingers of 10 µm, 252 µA |
| alpha | 0.904 | 0.880 |
| core current at 20 µA, MH | 3.2 mA, 160 fingers | 3.12 mA, 156 fingers |
| MIM total | 60.82 pF | 70.10 pF |
| VINT at mos_ss, 0 °C, by the report | 2.752 V at 20 µA | 2.754 V at 22 µA and +50 mV |
| noise at 1 MHz and 80 °C, by the report | 20.0 nV/√Hz | 17.8 nV/√Hz |

### 12.3 Figures

The figures below come from the benches run by `arclad.bench.run` on the netlist of the working tree of the change that adds the sense, on top of commit 816fd3a, and from `make study-sense` on the same netlist (the common-mode sense study).

| Figure | Corner | Value |
|--------|--------|-------|
| VB | typical | 68.4 mV |
| VINT | mos_ss, 0 °C, 3.3 V, 22 µA, +50 mV | 2.748 V |
| VINT, header headroom | mos_ss, 0 °C, 2.97 V, 22 µA, +50 mV | 2.730 V, 0.240 V |
| supply current less IBIAS | mos_ss, 0 °C, 2.97 V, 22 µA, +50 mV | 3.267 mA against 156 times 22 µA plus the sense |
| supply current, worst | mos_ff, 80 °C, 3.63 V, 22 µA | 3.575 mA |
| sleep current, worst | mos_ff, 80 °C, 3.63 V | 23.0 nA, of which the sense's devices on VDD 0.9 nA |
| wake, header gate | typical, mos_ss at 0 °C and 2.97 V, mos_ff at 80 °C and 3.63 V | 0.758 to 0.762 µs, 4.03 to 4.15 pF |
| path gains, error budget | typical, every sign-off corner | the common-mode sense study, Sections 4 and 5 |

The wake time rose from 0.27 to 0.30 µs before the sense to 0.76 µs, inside the 2 µs of the specification and above the 0.5 µs that arclad architecture, Section 1.4, plans. The sense wakes after its bias line, and its loop then settles VG3, which VINT's rise first kicks up through the gates of M3 and M7. The wake bench now drives a tone of 10 MHz instead of 5 MHz, so that its last four periods, which set the settled values, leave room for a wake of up to about 1.1 µs within its run of 1.5 µs past the edge.
