# Filter schematic

## 1 Scope

This datasheet gives the schematic of `lpf5`, the fifth-order filter of arclad architecture (Sections 1.1 to 1.4), at the sizing of `make size`, before its layout exists. It follows arclad architecture, Sections 3.1, 3.2 and 3.5, and the design review cases DR1, DR3, DR5, DR8, DR11 and DR14.

The figures of Sections 5 to 7 come from `make corners` in the working tree of the commit that adds this datasheet. That target runs `signoff sim benches/corners.toml BENCH --schematic --corner NAME --samples 0` for the ac and noise benches at each corner, and writes each run's output to `build/corners/`. The figures of Section 2 come from the operating-point bench run by `arclad.bench.run` on copies of the netlist with MH's length changed. No figure here is from an extracted netlist.

## 2 Header and mirror

MH feeds VINT from VDD and mirrors IBIAS from its reference MB, a diode from VDD whose drain and gate are the IBIAS pin. MH is 160 fingers of MB's finger of 10 µm, so that the core draws 3.2 mA, the sizing report's current, at 20 µA. MB sits near 0.93 V of source-drain voltage at typical, while MH sees 0.24 V at mos_ss, 0 °C and 2.97 V and 1.42 V at mos_ff, 80 °C and 3.63 V, so its output conductance moves the core current (DR14).

The supply current at the corners that set MH's length is listed below, with MH and MB at 1600 µm and 10 µm and three lengths.

| Corner | IBIAS | 0.5 µm | 0.7 µm | 1.0 µm |
|--------|-------|--------|--------|--------|
| tt, 27 °C, 3.3 V | 20 µA | 3.214 mA | 3.212 mA | 3.212 mA |
| tt, 27 °C, 3.63 V | 22 µA | 3.573 mA | 3.552 mA | 3.545 mA |
| mos_ff, 80 °C, 3.63 V | 22 µA | 3.625 mA | 3.577 mA | 3.559 mA |
| mos_ff, 0 °C, 3.63 V | 22 µA | 3.599 mA | 3.565 mA | 3.552 mA |
| mos_ss, 0 °C, 2.97 V | 20 µA | 2.994 mA | 3.038 mA | 3.037 mA |

MH is 0.7 µm long, the shortest of the three that holds the supply budget of arclad architecture (Section 1.4), 3.6 mA at 22 µA, at every corner. A length of 1 µm gains 18 µA at the worst corner and doubles MH's gate area, which the wake from sleep has to charge.

The sleep switch MS, the inverter MP and MN, and MH's fingers are those of `arclad prim header`. Every PMOS has its bulk on its own source, and MN's bulk is VSS.

## 3 Capacitor arrays

Each capacitor is a differential array of `cap_cmim` units in the checkerboard that `arclad prim caparray --diff` draws, and the netlist declares the units plate by plate as the array places them. The arrays are listed below, at typical, against the sizing report.

| Array | Nodes | Units | Side | Sized | Drawn | Error |
|-------|-------|-------|------|-------|-------|-------|
| C1 | XAP, XAN | 4 | 13.400 µm | 1.0861 pF | 1.0859 pF | −0.019 % |
| CY1 | YAP, YAN | 32 | 22.245 µm | 23.8616 pF | 23.8662 pF | 0.019 % |
| C3 | XBP, XBN | 16 | 20.115 µm | 9.7620 pF | 9.7622 pF | 0.002 % |
| CY2 | YBP, YBN | 24 | 23.505 µm | 19.9785 pF | 19.9797 pF | 0.006 % |
| C5 | OUTP, OUTN | 8 | 23.085 µm | 6.4254 pF | 6.4246 pF | −0.013 % |

The MIM total is 61.12 pF in 40,550 µm² of MIM. `arclad build lpf5` stops when an array lies more than 1 % from its sized value.

## 4 Benches

The benches below instantiate `lpf5`, drive INP and INN from an ideal buffer of VCM plus the signal, load each output with 1 pF, and draw IBIAS through a sink of `{ibias}`, 20 µA unless a corner sets it. The sink's current falls to zero over the last 50 mV above VSS, so that it can never pull the pin below the rail, and the ac bench prints the pin's voltage.

| Bench | Analysis | Figures |
|-------|----------|---------|
| `benches/ac.sp` | op, ac from 10 kHz to 200 MHz | gain_db, f3db_mhz, peaking_db, idd_ma, icore_ma against imirror_ma, vibias_v, vint_v, headroom_v, vcm_v |
| `benches/noise.sp` | noise at 1 MHz | vn_nv, referred to the differential input |
| `benches/operating.sp` | op, schematic only | cm_offset_mv, header_ma against branches_ma, headroom_v, MH's vds against its vdss |

The post script `python3 -m arclad.bench.response` reads the ac bench's sweep and prints gain_db at 10 kHz, f3db_mhz as the first fall 3 dB below it, and peaking_db as the largest rise of the gain above its lowest value at any lower frequency, up to 15 MHz (DR6). `imirror_ma` is IBIAS times the mirror ratio, and `icore_ma` is the supply current less IBIAS. Each bench sets the operating point's start with `.nodeset` at the typical node levels, because the cross-coupled negative-Gm pairs leave ngspice's gmin and source stepping without a solution, and its transient fallback left the gain up to 0.05 dB away.

## 5 Corners at IBIAS 18, 20 and 22 µA

The seven corners of the specification at each IBIAS are listed below (DR11). The last column is the core current against IBIAS times 160.

| Corner | IBIAS | Gain | f−3dB | Peaking | Noise | Supply | Mirror error |
|--------|-------|------|-------|---------|-------|--------|--------------|
| tt | 18 µA | −1.945 dB | 19.01 MHz | 0.021 dB | 18.25 nV/√Hz | 2.894 mA | −0.13 % |
| ss | 18 µA | −1.929 dB | 18.47 MHz | 0.017 dB | 18.67 nV/√Hz | 2.876 mA | −0.76 % |
| ff | 18 µA | −1.881 dB | 19.49 MHz | 0.038 dB | 17.88 nV/√Hz | 2.910 mA | 0.41 % |
| vlow | 18 µA | −1.942 dB | 18.91 MHz | 0.022 dB | 18.27 nV/√Hz | 2.866 mA | −1.11 % |
| vhigh | 18 µA | −1.947 dB | 19.08 MHz | 0.021 dB | 18.23 nV/√Hz | 2.913 mA | 0.50 % |
| cold | 18 µA | −2.136 dB | 19.70 MHz | 0.000 dB | 17.17 nV/√Hz | 2.889 mA | −0.30 % |
| hot | 18 µA | −1.482 dB | 17.54 MHz | 0.138 dB | 20.52 nV/√Hz | 2.904 mA | 0.22 % |
| tt | 20 µA | −1.980 dB | 20.15 MHz | 0.015 dB | 18.03 nV/√Hz | 3.212 mA | −0.25 % |
| ss | 20 µA | −2.021 dB | 19.62 MHz | 0.004 dB | 18.45 nV/√Hz | 3.190 mA | −0.93 % |
| ff | 20 µA | −1.952 dB | 20.69 MHz | 0.024 dB | 17.65 nV/√Hz | 3.229 mA | 0.29 % |
| vlow | 20 µA | −1.976 dB | 20.02 MHz | 0.016 dB | 18.05 nV/√Hz | 3.176 mA | −1.39 % |
| vhigh | 20 µA | −1.982 dB | 20.23 MHz | 0.015 dB | 18.02 nV/√Hz | 3.233 mA | 0.40 % |
| cold | 20 µA | −2.207 dB | 20.93 MHz | 0.000 dB | 16.93 nV/√Hz | 3.207 mA | −0.42 % |
| hot | 20 µA | −1.580 dB | 18.64 MHz | 0.109 dB | 20.25 nV/√Hz | 3.223 mA | 0.09 % |
| tt | 22 µA | −2.019 dB | 21.30 MHz | 0.009 dB | 17.84 nV/√Hz | 3.529 mA | −0.38 % |
| ss | 22 µA | −2.095 dB | 20.67 MHz | 0.000 dB | 18.25 nV/√Hz | 3.502 mA | −1.13 % |
| ff | 22 µA | −2.018 dB | 21.85 MHz | 0.014 dB | 17.45 nV/√Hz | 3.549 mA | 0.19 % |
| vlow | 22 µA | −2.013 dB | 21.13 MHz | 0.010 dB | 17.87 nV/√Hz | 3.482 mA | −1.70 % |
| vhigh | 22 µA | −2.022 dB | 21.39 MHz | 0.009 dB | 17.83 nV/√Hz | 3.552 mA | 0.30 % |
| cold | 22 µA | −2.274 dB | 22.09 MHz | 0.000 dB | 16.76 nV/√Hz | 3.523 mA | −0.55 % |
| hot | 22 µA | −1.672 dB | 19.68 MHz | 0.084 dB | 20.04 nV/√Hz | 3.541 mA | −0.03 % |

Every row holds at every one of these runs. The worst are hot at 18 µA (lowest f−3dB, highest gain, peaking and noise), cold at 22 µA (highest f−3dB, lowest gain) and vhigh at 22 µA (highest supply current). `signoff/lpf5.toml` keeps these three as the corners `hot_18u`, `cold_22u` and `vhigh_22u`.

## 6 Design review cases and crossings

The runs below are the design review's cases on the schematic at IBIAS 20 µA unless named.

| Case | Corner | Gain | f−3dB | Peaking | Noise | Supply | Outcome |
|------|--------|------|-------|---------|-------|--------|---------|
| DR1, input common mode 50 mV above VCM | `cm_up`, tt | −3.577 dB | 20.82 MHz | 0.256 dB | 21.90 nV/√Hz | 3.211 mA | met, kept as a corner |
| DR1, input common mode 50 mV below VCM | `cm_down`, tt | −0.588 dB | 19.47 MHz | 0.095 dB | 15.26 nV/√Hz | 3.213 mA | met, kept as a corner |
| DR8, slow cold low | `ss_cold_low`, mos_ss, 0 °C, 2.97 V | −2.212 dB | 19.80 MHz | 0.000 dB | 17.42 nV/√Hz | 3.038 mA | met, kept as a corner |
| DR14, fast cold high at 22 µA | `ff_cold_high_22u`, mos_ff, 0 °C, 3.63 V | −2.232 dB | 22.78 MHz | 0.000 dB | 16.36 nV/√Hz | 3.565 mA | met, kept as a corner |
| fast hot low | mos_ff, 80 °C, 2.97 V | −1.549 dB | 19.02 MHz | 0.124 dB | 19.86 nV/√Hz | 3.218 mA | met |
| fast hot high | mos_ff, 80 °C, 3.63 V | −1.560 dB | 19.15 MHz | 0.121 dB | 19.84 nV/√Hz | 3.255 mA | met |
| DR7, fast cold, small C | mos_ff, 0 °C, 3.3 V, cap_bcs | −2.167 dB | 23.77 MHz | 0.008 dB | 16.56 nV/√Hz | 3.225 mA | f−3dB above 23 MHz, listed |
| DR7, slow hot, large C | mos_ss, 80 °C, 3.3 V, cap_wcs | −1.602 dB | 16.59 MHz | 0.079 dB | 20.68 nV/√Hz | 3.204 mA | f−3dB below 17 MHz, listed |

At the first sizing target of −2.5 dB, `cm_up` gave −4.07 dB, below the −4 dB limit, and `cm_down` −1.05 dB. The sizing now targets −2.0 dB, the centre of the gain window, which leaves 0.42 dB at `cm_up` and 0.59 dB at `cm_down`.

At `ss_cold_low` the header keeps 0.241 V, and MH's vds exceeds its vdss by 22 mV, so it stays in saturation while the core current falls 5.7 % below IBIAS times 160. At `ff_cold_high_22u` f−3dB is 0.22 MHz below the 23 MHz limit, the least margin of any row at a kept corner. The two MIM crossings of DR7 stay listed in `signoff/pending` until the cap_cmim bandwidth trim exists.

## 7 Worst figures at the sign-off corners

The worst figure of each row over the fourteen corners of `signoff/lpf5.toml` is listed below.

| Row | Worst | Corner | Limit | Margin |
|-----|-------|--------|-------|--------|
| f3db, low end | 17.54 MHz | `hot_18u` | 17 MHz | 0.54 MHz |
| f3db, high end | 22.78 MHz | `ff_cold_high_22u` | 23 MHz | 0.22 MHz |
| dc_gain, low end | −3.577 dB | `cm_up` | −4 dB | 0.42 dB |
| dc_gain, high end | −0.588 dB | `cm_down` | 0 dB | 0.59 dB |
| peaking | 0.256 dB | `cm_up` | 1 dB | 0.74 dB |
| noise | 21.90 nV/√Hz | `cm_up` | 30 nV/√Hz | 8.1 nV/√Hz |
| idd | 3.565 mA | `ff_cold_high_22u` | 4 mA | 0.435 mA |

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

## 9 Faults

The two faults below are patches of `arclad/block/lpf5.py`, listed in `signoff/lpf5.toml`. Each is judged on the schematic's item of its row, since the block has no layout.

| Fault | Patch | Caught by |
|-------|-------|-----------|
| m1_wide | M1 of both halves at twice the width of M2 | peaking/schematic, 2.1 to 4.0 dB over the fourteen corners |
| cy_half | CY1 and CY2 at half their sized value | f3db/schematic, 25.2 to 33.2 MHz over the fourteen corners |
