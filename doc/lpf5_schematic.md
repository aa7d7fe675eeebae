# Filter schematic

## 1 Scope

This datasheet gives the schematic of `lpf5`, the fifth-order filter of arclad architecture (Sections 1.1 to 1.4), at the sizing of commit c72f39d. That sizing aimed at fc = 19.76 MHz, 1.2 % below 20 MHz, so that the extracted f−3dB of every sign-off corner stood about 1 % inside the row's window before the wiring was folded back into the sizing (DR18 and DR25). Its gain target was −2.1 dB (the alpha study, Section 4). `make size` now folds the wiring file back (README, Section 5.9), which lowers the schematic's gain by about 0.7 dB, and the filter layout's datasheet, Section 12.3, gives the schematic's figures of that sizing at the sign-off corners beside the extract's. The schematic declares the dummy fingers of the layout, and the filter layout's datasheet gives the extracted block. It follows arclad architecture, Sections 3.1 to 3.3 and 3.5, and the design review cases DR1, DR3, DR5, DR7, DR8, DR9, DR11, DR14, DR15, DR25 and DR26.

Sections 3 and 5 to 10 give the design at commit c72f39d, and say so where they quote a run of an earlier sizing. Sections 5 to 7 and the table of Section 9 at the corners come from `make corners` on that commit. That target runs `signoff sim benches/corners.toml BENCH --schematic --corner NAME --samples 0` for the ac, noise, wake and iip3 benches at each corner of `benches/corners.toml` and of `signoff/lpf5.toml`, which it includes, and writes each run's output to `build/corners/`. Section 3 is the output of `arclad build lpf5` on the sizing report of that commit, and Section 8 compares that report with the runs of `make corners` at tt. Section 10 is the output of `make xcheck-f3db` at that commit. MH's operating point at `ss_cold_low` in Section 6, and the sleep current by device and the second readings of the wake bench in Section 9, come from `benches/operating.sp`, `benches/leakage.sp` and the wake bench run by `arclad.bench.run` on the netlist of that commit. The figures of Section 2 come from the ac and wake benches run the same way on copies of the netlist of the first sizing, whose gain target was −2.0 dB, with the length of MH and MB changed, and were not run again on the present sizing. The fault ranges of Section 11 were read on the first schematic and were not run again either. Sections 12 and 13 name their own runs. No figure here is from an extracted netlist.

## 2 Header and mirror

MH feeds VINT from VDD and mirrors IBIAS from its reference MB, a diode from VDD whose drain and gate are the IBIAS pin. MH is 156 fingers of MB's finger of 10 µm by 0.6 µm, so that the core draws 3.12 mA, the sizing report's current, at 20 µA. The IBIAS pin also drives the gate of the sense's bias device SB1 (Section 12.1). MB sits near 0.89 V of source-drain voltage at typical, while MH sees 0.31 V at mos_ss, 0 °C and 2.97 V and 1.57 V at mos_ff, 80 °C and 3.63 V in the runs of Section 6, so its output conductance moves the core current (DR14).

MH's length was set on the first sizing, whose MH was 160 fingers for a core current of 3.2 mA at 20 µA. The supply current at the corners that set it is listed below, with MH and MB at 1600 µm and 10 µm and four lengths.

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

MH is 0.6 µm long. On the first sizing that length held the supply budget of arclad architecture (Section 1.4), 3.6 mA at 22 µA, at every corner, with 7 µA to spare at mos_ff, 80 °C and 3.63 V. It also held the gate at 4.51 pF or less against the 5 pF of DR9, which left about 0.5 pF for the wiring that the layout adds to the gate. At 0.5 µm the supply exceeded the budget. At 0.7 µm, the length of the first schematic, the gate reached 4.96 pF at mos_ss, 0 °C and 2.97 V and 5.16 pF there at 22 µA, where MH sits nearest triode. These runs were not repeated on the present sizing, whose supply current is given in Sections 5 and 6 and whose gate is given in Section 9.

The sleep switch MS, the inverter MP and MN, and MH's fingers are those of `arclad prim header`. Every PMOS has its bulk on its own source, and MN's bulk is VSS.

## 3 Capacitor arrays

Each capacitor is a differential array of `cap_cmim` units in the checkerboard that `arclad prim caparray --diff` draws, and the netlist declares the units plate by plate as the array places them. The arrays are listed below, at typical, against the sizing report.

| Array | Nodes | Units | Side | Sized | Drawn | Error |
|-------|-------|-------|------|-------|-------|-------|
| C1 | XAP, XAN | 4 | 13.800 µm | 1.1512 pF | 1.1515 pF | 0.026 % |
| CY1 | YAP, YAN | 32 | 23.920 µm | 27.5842 pF | 27.5865 pF | 0.008 % |
| C3 | XBP, XBN | 16 | 21.905 µm | 11.5734 pF | 11.5720 pF | −0.012 % |
| CY2 | YBP, YBN | 32 | 21.860 µm | 23.0490 pF | 23.0492 pF | 0.001 % |
| C5 | OUTP, OUTN | 16 | 17.815 µm | 7.6610 pF | 7.6626 pF | 0.020 % |

The MIM total is 71.02 pF in 47,118 µm² of MIM. `arclad build lpf5` stops when an array lies more than 1 % from its sized value.

## 4 Benches

The benches below instantiate `lpf5`, drive INP and INN from an ideal buffer of VCM plus the signal, load each output with 1 pF, and draw IBIAS through a sink of `{ibias}`, 20 µA unless a corner sets it. The sink's current falls to zero over the last 50 mV above VSS, so that it can never pull the pin below the rail, and the ac bench prints the pin's voltage.

| Bench | Analysis | Figures |
|-------|----------|---------|
| `benches/ac.sp` | op, ac from 10 kHz to 200 MHz | gain_db, f3db_mhz, peaking_db, idd_ma, icore_ma against imirror_ma, vibias_v, vint_v, headroom_v, vcm_v |
| `benches/noise.sp` | noise at 1 MHz | vn_nv, referred to the differential input |
| `benches/wake.sp` | op in sleep, ac at the awake operating point, tran from sleep | isleep_ua, ibias_sleep_v, cgate_pf, wake_us, gate_us |
| `benches/operating.sp` | op, schematic only | cm_offset_mv, header_ma against branches_ma, headroom_v, MH's vds against its vdss |
| `benches/leakage.sp` | op in sleep, schematic only | isleep_ua, the drain current of MH, MP, MS and MB, and the current of the sense's devices on VDD |
| `benches/tone.sp` | tran of one sine | the input and the differential output, for the transient check of f−3dB |
| `benches/iip3.sp` | tran of two tones at 7 and 8 MHz | iip3_dbm, for the stretch row, and the records of the power-sweep check |

The post script `python3 -m arclad.bench.response` reads the ac bench's sweep and prints gain_db at 10 kHz, f3db_mhz as the first fall 3 dB below it, and peaking_db as the largest rise of the gain above its lowest value at any lower frequency, up to 15 MHz (DR6). `imirror_ma` is IBIAS times the mirror ratio of 156. `icore_ma` is the supply current less IBIAS, and so holds the sense's current as well as the core's. The ac, noise and iip3 benches set the operating point's start with `.nodeset` at the typical node levels, the sense's nodes included, because the cross-coupled negative-Gm pairs leave ngspice's gmin and source stepping without a solution, and its transient fallback left the gain up to 0.05 dB away. The operating and tone benches set the core's nodes alone, and the wake bench sets the sleep levels (Section 9). The ac and iip3 benches, the noise bench's op and the wake bench's transient run on ngspice's KLU solver, for the run time of the extracted netlist, with a shunt of 1e15 Ω from every node to ground. The noise analysis runs on ngspice's default solver, because ngspice 45 runs no noise analysis with KLU.

## 5 Corners at IBIAS 18, 20 and 22 µA

The seven corners of the specification at each IBIAS are listed below (DR11). The last column is the supply current less IBIAS against IBIAS times 156. That current holds the sense's, about 55 µA at 20 µA (Section 12.2), besides the core's, so the column is not the mirror's error alone.

| Corner | IBIAS | Gain | f−3dB | Peaking | Noise | Supply | Current error |
|--------|-------|------|-------|---------|-------|--------|---------------|
| tt | 18 µA | −1.940 dB | 18.71 MHz | 0.034 dB | 16.36 nV/√Hz | 2.882 mA | 2.00 % |
| ss | 18 µA | −1.964 dB | 18.23 MHz | 0.023 dB | 16.69 nV/√Hz | 2.860 mA | 1.23 % |
| ff | 18 µA | −1.946 dB | 19.24 MHz | 0.039 dB | 16.03 nV/√Hz | 2.902 mA | 2.71 % |
| vlow | 18 µA | −1.929 dB | 18.59 MHz | 0.036 dB | 16.39 nV/√Hz | 2.851 mA | 0.89 % |
| vhigh | 18 µA | −1.947 dB | 18.80 MHz | 0.033 dB | 16.34 nV/√Hz | 2.906 mA | 2.84 % |
| cold | 18 µA | −2.215 dB | 19.47 MHz | 0.000 dB | 15.36 nV/√Hz | 2.876 mA | 1.77 % |
| hot | 18 µA | −1.469 dB | 17.26 MHz | 0.162 dB | 18.37 nV/√Hz | 2.896 mA | 2.49 % |
| tt | 20 µA | −2.039 dB | 19.92 MHz | 0.016 dB | 16.10 nV/√Hz | 3.198 mA | 1.85 % |
| ss | 20 µA | −2.065 dB | 19.39 MHz | 0.008 dB | 16.44 nV/√Hz | 3.172 mA | 1.04 % |
| ff | 20 µA | −2.029 dB | 20.47 MHz | 0.024 dB | 15.78 nV/√Hz | 3.220 mA | 2.56 % |
| vlow | 20 µA | −2.028 dB | 19.78 MHz | 0.019 dB | 16.13 nV/√Hz | 3.161 mA | 0.67 % |
| vhigh | 20 µA | −2.046 dB | 20.02 MHz | 0.016 dB | 16.08 nV/√Hz | 3.224 mA | 2.68 % |
| cold | 20 µA | −2.303 dB | 20.71 MHz | 0.000 dB | 15.12 nV/√Hz | 3.190 mA | 1.61 % |
| hot | 20 µA | −1.576 dB | 18.39 MHz | 0.130 dB | 18.07 nV/√Hz | 3.213 mA | 2.33 % |
| tt | 22 µA | −2.124 dB | 21.07 MHz | 0.005 dB | 15.89 nV/√Hz | 3.512 mA | 1.70 % |
| ss | 22 µA | −2.153 dB | 20.51 MHz | 0.000 dB | 16.22 nV/√Hz | 3.483 mA | 0.86 % |
| ff | 22 µA | −2.104 dB | 21.63 MHz | 0.012 dB | 15.56 nV/√Hz | 3.537 mA | 2.42 % |
| vlow | 22 µA | −2.113 dB | 20.92 MHz | 0.007 dB | 15.91 nV/√Hz | 3.469 mA | 0.43 % |
| vhigh | 22 µA | −2.131 dB | 21.17 MHz | 0.004 dB | 15.87 nV/√Hz | 3.541 mA | 2.54 % |
| cold | 22 µA | −2.379 dB | 21.91 MHz | 0.000 dB | 14.92 nV/√Hz | 3.504 mA | 1.47 % |
| hot | 22 µA | −1.673 dB | 19.46 MHz | 0.101 dB | 17.82 nV/√Hz | 3.529 mA | 2.18 % |

Every binding row holds at every one of these runs. The worst are hot at 18 µA (lowest f−3dB, highest gain, peaking and noise), cold at 22 µA (highest f−3dB, lowest gain) and vhigh at 22 µA (highest supply current). `signoff/lpf5.toml` keeps these three as the corners `hot_18u`, `cold_22u` and `vhigh_22u`.

## 6 Design review cases and crossings

The runs below are the design review's cases on the schematic at IBIAS 20 µA unless named.

| Case | Corner | Gain | f−3dB | Peaking | Noise | Supply | Outcome |
|------|--------|------|-------|---------|-------|--------|---------|
| DR1, input common mode 50 mV above VCM | `cm_up`, tt | −2.649 dB | 19.86 MHz | 0.068 dB | 17.47 nV/√Hz | 3.196 mA | met, kept as a corner |
| DR1, input common mode 50 mV below VCM | `cm_down`, tt | −1.458 dB | 19.98 MHz | 0.023 dB | 14.92 nV/√Hz | 3.199 mA | met, kept as a corner |
| DR8, slow cold low | `ss_cold_low`, mos_ss, 0 °C, 2.97 V | −2.307 dB | 19.81 MHz | 0.000 dB | 15.51 nV/√Hz | 3.077 mA | met, kept as a corner |
| DR14, fast cold high at 22 µA | `ff_cold_high_22u`, mos_ff, 0 °C, 3.63 V | −2.350 dB | 22.60 MHz | 0.000 dB | 14.59 nV/√Hz | 3.558 mA | met, kept as a corner |
| DR25, 50 mV above VCM, hot at 18 µA | `hot_18u_cm_up`, tt, 80 °C | −2.059 dB | 17.21 MHz | 0.249 dB | 19.92 nV/√Hz | 2.896 mA | met, kept as a corner |
| DR25, 50 mV below VCM, hot at 18 µA | `hot_18u_cm_down`, tt, 80 °C | −0.859 dB | 17.28 MHz | 0.104 dB | 17.00 nV/√Hz | 2.896 mA | met, kept as a corner |
| DR25, 50 mV above VCM, fast cold high at 22 µA | `ff_cold_high_22u_cm_up`, mos_ff, 0 °C, 3.63 V | −2.966 dB | 22.54 MHz | 0.013 dB | 15.84 nV/√Hz | 3.557 mA | met, kept as a corner |
| DR25, 50 mV below VCM, fast cold high at 22 µA | `ff_cold_high_22u_cm_down`, mos_ff, 0 °C, 3.63 V | −1.766 dB | 22.66 MHz | 0.048 dB | 13.53 nV/√Hz | 3.558 mA | met, kept as a corner |
| DR26, 50 mV above VCM, slow cold low at 22 µA | `ss_cold_low_22u_cm_up`, mos_ss, 0 °C, 2.97 V | −2.966 dB | 20.55 MHz | 0.002 dB | 16.65 nV/√Hz | 3.289 mA | met |
| fast hot low | `ff_hot_low`, mos_ff, 80 °C, 2.97 V | −1.538 dB | 18.73 MHz | 0.145 dB | 17.74 nV/√Hz | 3.208 mA | met |
| fast hot high | `ff_hot_high`, mos_ff, 80 °C, 3.63 V | −1.553 dB | 18.89 MHz | 0.140 dB | 17.70 nV/√Hz | 3.255 mA | met |
| DR7, fast cold, small C | `ff_cold_bcs`, mos_ff, 0 °C, 3.3 V, cap_bcs | −2.273 dB | 23.51 MHz | 0.009 dB | 14.81 nV/√Hz | 3.214 mA | f−3dB above 23 MHz, listed |
| DR7, slow hot, large C | `ss_hot_wcs`, mos_ss, 80 °C, 3.3 V, cap_wcs | −1.583 dB | 16.39 MHz | 0.100 dB | 18.43 nV/√Hz | 3.191 mA | f−3dB below 17 MHz, listed |

At the first sizing target of −2.5 dB, `cm_up` gave −4.07 dB, below the −4 dB limit, and `cm_down` −1.05 dB. The target then moved to −2.0 dB, the centre of the gain window, and later to −2.1 dB for IIP3 (the alpha study, Section 4). With the common-mode sense, an input 50 mV above VCM moves the gain by −0.59 to −0.62 dB and one 50 mV below by +0.58 to +0.61 dB at typical, `hot_18u` and `ff_cold_high_22u`, and f−3dB moves by 0.33 % at most.

At `ss_cold_low`, `benches/operating.sp` gives MH a vds 105 mV above its vdss, so MH stays in saturation while the header current falls 3.8 % below IBIAS times 156. The least margin of any binding row at a kept corner is that of f−3dB at `hot_18u_cm_up` (Section 7). The two MIM crossings of DR7 stay listed in `signoff/pending` until the cap_cmim bandwidth trim exists.

## 7 Worst figures at the sign-off corners

The worst figure of each row over the eighteen corners of `signoff/lpf5.toml` is listed below.

| Row | Worst | Corner | Limit | Margin |
|-----|-------|--------|-------|--------|
| f3db, low end | 17.214 MHz | `hot_18u_cm_up` | 17 MHz | 0.214 MHz |
| f3db, high end | 22.655 MHz | `ff_cold_high_22u_cm_down` | 23 MHz | 0.345 MHz |
| dc_gain, low end | −2.966 dB | `ff_cold_high_22u_cm_up` | −4 dB | 1.03 dB |
| dc_gain, high end | −0.859 dB | `hot_18u_cm_down` | 0 dB | 0.86 dB |
| peaking | 0.249 dB | `hot_18u_cm_up` | 1 dB | 0.75 dB |
| noise | 19.92 nV/√Hz | `hot_18u_cm_up` | 30 nV/√Hz | 10.1 nV/√Hz |
| idd | 3.558 mA | `ff_cold_high_22u_cm_down` | 4 mA | 0.442 mA |
| wake | 0.816 µs | `hot_18u` | 2 µs | 1.184 µs |
| isleep, stretch | 5.26 nA | `ff_cold_high_22u_cm_down` | 1 µA | 0.995 µA |
| iip3, stretch | +2.86 dBm | `hot_18u_cm_down` | +10 dBm | unmet by 7.14 dB |

IIP3 is +4.87 dBm at tt and +6.52 dBm at most, at `ff_cold_high_22u_cm_up`. The alpha study report, Section 5, gives the analysis that puts the stretch row out of reach, and its Section 6 gives IIP3 at the fourteen corners of the sizing before the sense, which was not run again.

## 8 Against the sizing report

tests/test_block.py runs the ac, noise and operating-point benches on the schematic at typical and compares them with the sizing report. The report's supply current is the core's, so IBIAS is added to it. The test sizes the core for itself, with the arguments of `make size`. The tolerances are listed below, with the sizing report of `make size` against the runs of `make corners` at tt.

| Figure | Sizing report | Schematic | Difference | Tolerance |
|--------|---------------|-----------|------------|-----------|
| f−3dB | 19.733 MHz | 19.922 MHz | +0.96 % | 3 % |
| DC gain | −2.099 dB | −2.039 dB | +0.060 dB | 0.2 dB |
| noise at 1 MHz | 15.82 nV/√Hz | 16.10 nV/√Hz | +1.77 % | 5 % |
| VCM | 0.8314 V | 0.8308 V | −0.6 mV | 5 mV |
| supply current | 3.140 mA | 3.198 mA | +1.83 % | 2 % |

The report's supply current leaves out the sense's, about 55 µA at 20 µA (Section 12.2), which takes most of the supply's tolerance.

The same file holds VCM within 10 mV of the natural input common mode and the header current within 0.5 % of the branch currents (DR3), the header's headroom at `ss_cold_low` at 0.2 V or more (DR8), and the supply within 3.6 mA at 22 µA at the seven corners and at mos_ff, 3.63 V, at 0 °C and 80 °C (DR14).

## 9 Sleep and wake

The wake bench holds SLEEP high with the IBIAS sink off and reads the block's operating point. It then reads the capacitance on MH's gate awake, with VINT free, from the admittance of an ac current into IBIAS at 1 MHz (DR15). Last, it runs a transient from sleep with a 10 MHz tone of 0.1 V differential peak on the input, and releases SLEEP at 0.2 µs with a fall of 1 ns, within which the sink turns on. The transient runs 2 µs past the edge, the wake row's limit, saved on a step of 1 ns from steps of at most 4 ns, the short form of the filter layout's datasheet (Section 7). The sleep op and the ac run stay on ngspice's default solver and the transient alone runs on KLU. The ac run comes before the transient, because a run that went back to the default solver after the transient on KLU, with `rshunt` unset, stopped ngspice 45 with a segmentation fault.

The post script `python3 -m arclad.bench.wake` reads each output's DC level and the differential tone's fundamental over every window of one tone period, and counts each window at its end. The settled values are those of the run's last four periods. wake_us runs from the SLEEP edge to the end of the first window from which every later window lies within 1 % of each output's own level and within 0.5 dB of the settled tone. It is one period, 0.1 µs, at least, and errs late by one period at most. gate_us runs from the edge until IBIAS stays within 1 % of its settled level. A run gives no figure when it has not settled before its last four periods, when it still drifts over them by a tenth of a band, when its IBIAS pin leaves the rails by more than 0.1 V, or when its output carries no tone.

The figures at the eighteen sign-off corners, at the crossing of DR9 at mos_ff, 80 °C and 3.63 V, and at the case of DR26 are listed below. The gate column is the awake capacitance on MH's gate, and the sleep current is the whole current drawn from VDD.

| Corner | wake_us | gate_us | Gate | Sleep current | IBIAS in sleep |
|--------|---------|---------|------|---------------|----------------|
| `tt` | 0.758 µs | 0.176 µs | 4.03 pF | 0.329 nA | 3.30 V |
| `ss` | 0.762 µs | 0.182 µs | 3.91 pF | 0.0182 nA | 3.30 V |
| `ff` | 0.752 µs | 0.169 µs | 4.17 pF | 4.51 nA | 3.30 V |
| `vlow` | 0.762 µs | 0.181 µs | 4.06 pF | 0.154 nA | 2.97 V |
| `vhigh` | 0.755 µs | 0.171 µs | 4.02 pF | 0.685 nA | 3.63 V |
| `cold` | 0.753 µs | 0.174 µs | 4.04 pF | 0.134 nA | 3.30 V |
| `hot` | 0.767 µs | 0.177 µs | 4.02 pF | 3.80 nA | 3.30 V |
| `hot_18u` | 0.816 µs | 0.189 µs | 4.02 pF | 3.80 nA | 3.30 V |
| `cold_22u` | 0.710 µs | 0.164 µs | 4.05 pF | 0.134 nA | 3.30 V |
| `vhigh_22u` | 0.711 µs | 0.160 µs | 4.02 pF | 0.685 nA | 3.63 V |
| `ss_cold_low`, mos_ss, 0 °C, 2.97 V (DR9) | 0.762 µs | 0.188 µs | 4.10 pF | 0.00129 nA | 2.97 V |
| `ff_cold_high_22u` | 0.702 µs | 0.153 µs | 4.17 pF | 5.24 nA | 3.63 V |
| `cm_up` | 0.812 µs | 0.174 µs | 4.03 pF | 0.328 nA | 3.30 V |
| `cm_down` | 0.668 µs | 0.174 µs | 4.05 pF | 0.330 nA | 3.30 V |
| `hot_18u_cm_up` | 0.775 µs | 0.188 µs | 4.01 pF | 3.79 nA | 3.30 V |
| `hot_18u_cm_down` | 0.670 µs | 0.192 µs | 4.03 pF | 3.81 nA | 3.30 V |
| `ff_cold_high_22u_cm_up` | 0.754 µs | 0.154 µs | 4.17 pF | 5.23 nA | 3.63 V |
| `ff_cold_high_22u_cm_down` | 0.529 µs | 0.158 µs | 4.20 pF | 5.26 nA | 3.63 V |
| `ff_hot_high`, mos_ff, 80 °C, 3.63 V (DR9) | 0.758 µs | 0.166 µs | 4.15 pF | 23.0 nA | 3.63 V |
| `ss_cold_low_22u_cm_up`, mos_ss, 0 °C, 2.97 V, 22 µA, +50 mV (DR26) | 0.802 µs | 0.175 µs | 4.33 pF | 0.00129 nA | 2.97 V |

Every run wakes within the 2 µs limit, the slowest at `hot_18u` (Section 7). Every run also wakes later than the 0.5 µs that arclad architecture, Section 1.4, plans, for the reason that Section 12.3 gives. The gate stays below the 5 pF of DR9 at every run of `make corners`, and reads the most at `ss_cold_low_22u_cm_up`, so no wake boost is drawn.

At mos_ss and 0 °C the sleep current is about 1 pA. The bench starts the sleep operating point from `.nodeset` at the sleep levels, because on an earlier sizing gmin and source stepping found no solution there, and ngspice's transient fallback then printed 10.8 µA that no device carries. That run was not repeated on the present sizing. tests/test_wake.py fails when the wake bench at `ss_cold_low` takes that fallback.

The sleep current is largest at mos_ff, 80 °C and 3.63 V. It is listed below by device, from `benches/leakage.sp`.

| Device | Drain current in sleep |
|--------|------------------------|
| MH | 22.11 nA, of which 6.19 nA is channel current and 15.60 nA gate-induced drain leakage at 3.61 V of drain-source voltage |
| MP | 0.033 nA |
| MS, MB | below 0.001 nA, with no voltage across them |
| the sense's devices on VDD, with their wells' junction current | 0.86 nA |
| whole block, from VDD | 23.03 nA |

tests/test_wake.py holds MH's and the sense's currents together within 1 % of the whole sleep current there, the sense's below a tenth of MH's, MH's channel current and leakage within 3 % of its drain current, and the leakage deck's supply current within 1 % of the wake bench's. At mos_ss, 0 °C and 2.97 V the leakage deck reached its own operating point on this netlist, without the transient fallback, at 1.29 pA from VDD as in the wake bench, of which MH carries 1.14 pA. The tests run the deck at mos_ff, 80 °C and 3.63 V alone.

The two readings below check the wake bench's figures once, at typical, in tests/test_wake.py.

| Figure | Wake bench | Second reading | Method of the second reading |
|--------|------------|----------------|------------------------------|
| wake_us | 0.758 µs | 0.799 µs | peak-to-peak amplitude and mean of each tone cycle between the input's rising zero crossings, held within one period |
| gate_us | 0.176 µs | 0.175 µs | the raw samples of IBIAS, held within 5 ns |
| gate_us | 0.176 µs | 0.180 µs | the gate's 4.03 pF moved from 3.3 V to its level of 2.407 V by 20 µA, held within 30 % |

## 10 Transient check of f−3dB

`make xcheck-f3db` runs the ac bench at typical and `benches/tone.sp` with a sine of 10 mV differential peak at 1 MHz, at the .ac f−3dB and at 1.5 times it. Each tone's gain is read over the whole periods from 1 µs to the end of a 3 µs run, with the wake bench's reading of the fundamental. A sine of 50 mV compressed the gain at 1.5 times f−3dB by 0.2 dB against the .ac gain on an earlier sizing, so the check uses 10 mV. Its output at typical is listed below.

| Frequency | .ac gain | Transient gain | Error |
|-----------|----------|----------------|-------|
| 1.000 MHz | −2.041 dB | −2.039 dB | +0.002 dB |
| 19.922 MHz | −5.049 dB | −5.050 dB | −0.000 dB |
| 29.883 MHz | −19.798 dB | −19.809 dB | −0.011 dB |

The transient's −3 dB point, 3 dB below its gain at 1 MHz on the line through the two upper tones, is 19.916 MHz against the .ac 19.922 MHz, 0.03 % below. The check allows 0.2 dB at each tone and 2 % on the −3 dB point. tests/test_tone.py holds cases just inside and just past each tolerance, a pair of tones with their frequencies swapped, and missing and garbled runs.

## 11 Faults

The two faults below are patches listed in `signoff/lpf5.toml`. Each changes the sizing that both the schematic and the layout take, and the sign-off judges it on the extracted netlist (the filter layout's datasheet, Section 8). The ranges below were read on the first schematic, with MH 0.7 µm long and the gain target at −2.0 dB, over the fourteen corners of that time, and were not run again.

| Fault | Patch | Caught by |
|-------|-------|-----------|
| m1_wide | M1 of both halves at twice the width of M2 | peaking, 2.1 to 4.0 dB on the first schematic |
| cy_half | CY1 and CY2 at half their sized value | f3db, 25.2 to 33.2 MHz on the first schematic |

A third fault, clamp_missing, leaves the clamps of Section 13 out of the schematic alone. The overdrive case of tests/test_overdrive.py catches it on the schematic at `ss_cold_low`, where the tone's gain falls to −26.52 dB (Section 13.2).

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
| MIM total | 60.82 pF | 71.02 pF |
| VINT at mos_ss, 0 °C, by the report | 2.752 V at 20 µA | 2.754 V at 22 µA and +50 mV |
| noise at 1 MHz and 80 °C, by the report | 20.0 nV/√Hz | 17.8 nV/√Hz |

### 12.3 Figures

The figures below come from the ac bench and `benches/leakage.sp` run by `arclad.bench.run` on the netlist of commit c72f39d, from `make corners` on that commit (Section 9) and from `make study-sense` on the same netlist (the common-mode sense study).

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

The wake time rose from 0.27 to 0.30 µs before the sense to 0.76 µs, inside the 2 µs of the specification and above the 0.5 µs that arclad architecture, Section 1.4, plans. The sense wakes after its bias line, and its loop then settles VG3, which VINT's rise first kicks up through the gates of M3 and M7. The wake bench now drives a tone of 10 MHz instead of 5 MHz and runs 2 µs past the edge, the wake row's limit. Its last four periods set the settled values, and a run of 1.5 µs left the slow tail of the sense's settling in them on the extracted block at `hot_18u_cm_down` (the filter layout's datasheet, Section 11.2).

## 13 Overdrive

### 13.1 Clamps

Each port's two X nodes are joined by a clamp, MCA at XA, MCB at XB and MCC at XC, connected and sized as the README, Section 5.1, gives. Each clamp is drawn as a split-well interdigitated pair with one dummy finger at each end of each well. Section 13.2 gives the block's figures with the clamps and on a copy of its netlist without them.

### 13.2 Figures

The figures below come from the benches run by `arclad.bench.run` on the schematic of the commit that adds this section, with the clamps and on a copy of its netlist without them. The overdrive figures are those of the bench as it stands, a pulse of 1.2 V.

| Figure | Corner | Without the clamps | With the clamps |
|--------|--------|--------------------|-----------------|
| overdrive gain_db | typical | −41.15 dB | −2.73 dB |
| overdrive gain_db | `ss_cold_low` | −26.52 dB | −2.98 dB |
| overdrive gain_db | mos_ff, 3.63 V, 80 °C | −2.28 dB | −2.28 dB |
| overdrive offset_mv | typical | 347.41 mV | 0.01 mV |
| overdrive offset_mv | `ss_cold_low` | 339.30 mV | 0.01 mV |
| overdrive offset_mv | mos_ff, 3.63 V, 80 °C | 0.01 mV | 0.01 mV |
| f3db_mhz | typical | 19.967 MHz | 19.959 MHz |
| gain_db | typical | −2.730 dB | −2.730 dB |
| vn_nv | typical | 16.381 nV/√Hz | 16.381 nV/√Hz |
| iip3_dbm | typical | +5.82 dBm | +5.80 dBm |

Without the clamps the block at mos_ff, 3.63 V and 80 °C is back by the tone, but its output still held 118.8 mV in the microsecond before it, 6.3 µs after the pulse. With them, a transient at typical and at `ss_cold_low` that starts from the node levels of the second state, taken from the run without the clamps at typical, comes back to within 1 mV of the balanced output in 1.2 µs and 3.3 µs.

### 13.3 Overdrive study

`make study-overdrive` on the schematic of the commit that adds this section ran 396 runs, the ten cases and a calm run at each of the 36 corners of `benches/corners.toml` and `signoff/lpf5.toml` (README, Section 5.4), eight at once in 18 min 28 s and 142 core-minutes. Every case recovered. The largest departure from the calm run was +0.0001 dB of gain and +0.0001 mV of offset, both for the 10 MHz tone of 1.2 V present at wake at `ss_cold_low`. The calm runs' gains lie from −3.63 dB to −1.60 dB, and every run's offset over the tone from 0.007 mV to 0.016 mV.
