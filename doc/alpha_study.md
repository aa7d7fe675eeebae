# Alpha study

## 1 Scope

This report gives the in-band IIP3 of the filter schematic `lpf5`, its check by a power sweep, the filter's gain, bandwidth, noise and IIP3 against alpha, the width ratio of M1 to M2, and the choice of the sizing that `make size` writes. It follows arclad architecture, Sections 3.2 and 3.4, the design review cases DR10 and DR13, and A Fifth-Order 20-MHz Transistorized-LC-Ladder LPF, Section III and Fig. 7.

The runs behind the figures are listed below. No figure here is from an extracted netlist.

| Run | Figures |
|-----|---------|
| `make study-alpha JOBS=4` at commit e382f9a, 1 min 18 s of wall time and 3.6 core-minutes | Sections 4 and 5, from `build/study/alpha.csv` and `build/study/freedoms.csv` |
| `make xcheck-iip3` at commit 606b3cf | Section 3 |
| `signoff sim signoff/lpf5.toml ac --schematic --corner cm_up,cm_down,tt --samples 20` on the netlist of commit 27e7c8a | the gain's mismatch in Section 4 |
| `make corners` at commit 606b3cf | Section 6 |
| the ac bench at mos_ff, 80 °C, 3.63 V and 22 µA, run by `arclad.bench.run` on the netlist of commit 606b3cf | the supply current of Section 5 |
| the iip3 bench at typical with its tone level or its transient line changed, run once on copies of the bench on the netlist of commit 056367a | the level and step of Section 2 |

## 2 IIP3 bench

`benches/iip3.sp` drives `lpf5` with two tones at 7 and 8 MHz about VCM, each of 25 mV differential peak, through the ac bench's driver, loads and IBIAS sink. The transient starts from the operating point and settles for 1 µs, and then saves two whole periods of 1 MHz, the tones' spacing, on a uniform step of 0.25 ns. The figures of this report come from that form. The bench has since taken the short form of the filter layout's datasheet (Section 7), the same 1 µs of settling and a step of 1 ns from steps of at most 2 ns, which `make study-alpha` now runs. This report's tables were not run again in that form, apart from the fixed sizing at alpha 1.4, which gives +3.52 dBm in it on the study's netlist of commit 4568efc.

The post script `python3 -m arclad.bench.iip3` reads the last whole periods of the record and takes the amplitude of each tone and product from the FFT of the differential input and output. The power of one tone is its differential peak amplitude referred to 50 Ω, P = Vpk²/(2·50 Ω). The intercept of each product is (Pin,7 + Pin,8 + Pout,fundamental − Pout,product)/2, which is Pin + (Pfund − PIM3)/2 for equal tones and holds for unequal tones as well. The fundamental at 7 MHz goes with the product at 6 MHz and the one at 8 MHz with the product at 9 MHz. `iip3_dbm` is the lesser of the two intercepts. The floor is the largest bin up to 32 MHz that holds no product of the two tones, the bins between the whole multiples of 1 MHz. Each product must stand 30 dB above it, so a record with no third-order product gives no figure rather than a huge one.

The tone level was chosen on the first sizing. The rise of the products between levels 6 dB apart is listed below.

| Tones | Rise of the products |
|-------|----------------------|
| 12.5 to 25 mV | 3.02 dB per dB |
| 25 to 50 mV | 3.10 dB per dB |
| 50 to 100 mV | 3.61 dB per dB |

The bench uses 25 mV, −22.0 dBm a tone, where the products still rise 3 dB per dB. At that level a step of 0.1 ns or 0.5 ns moved the figure by less than 0.001 dB, and so did a settle of 0.5 µs or 2 µs in place of 1 µs.

tests/test_iip3.py holds the reading to within 0.1 dB of the closed form of y = x − a·x³, whose intercept amplitude satisfies Vpk² = 4/(3a), for equal tones and for tones of 30 and 20 mV in both orders. It also holds cases where one product alone is raised, in both orders, a record of 2.37 µs read on its last two periods, a product 29.95 dB and 30.05 dB above the floor, records just short of two periods, a step that does not reach 32 MHz, and missing, garbled, short and empty files.

## 3 Power-sweep check

`make xcheck-iip3`, which `make test` runs, runs the iip3 bench at typical with its tones at seven levels, from 18 dB below the bench's level to the bench's level in steps of 3 dB. The run at the bench's level sets no parameter, so it is the bench as signed off and gives the bench's figure. The check reads each run's output by an FFT of its own and takes each tone's input power from its set amplitude, so it shares no reading with the post script. Over the sweep it fits the line of slope 1 through the fundamentals and the line of slope 3 through each product, and intersects them. It fails when the free-fit slopes leave 1 ± 0.05 and 3 ± 0.2, when the products rise by other than 3 ± 0.2 dB per dB between the bench's level and the level 6 dB below it, or when the bench's figure lies more than 1 dB from the sweep's. The output of the run is listed below.

| Figure | Lower product, 6 MHz | Upper product, 9 MHz |
|--------|----------------------|----------------------|
| free-fit slope of the product | 3.008 dB per dB | 3.008 dB per dB |
| rise from −28.04 to −22.04 dBm | 3.022 dB per dB | 3.022 dB per dB |
| intercept of the sweep | +7.588 dBm | +6.586 dBm |

The sweep gives +6.586 dBm and the bench +6.530 dBm, 0.056 dB apart. tests/test_sweep.py holds cases 0.99 dB and 1.01 dB from the sweep in both directions, a lesser product on each side, slopes just inside and just past their tolerances, a compression at the bench's level alone, fewer than five levels, and missing, garbled and short records.

## 4 Alpha against gain and IIP3

The study keeps the unit of the sizing, 18 fingers of 10 µm by 0.5 µm, and sweeps alpha from 0.6 to 1.4. In the fixed run the five capacitors of the sizing report are kept, as the source paper does. In the re-sized run the capacitors are fitted anew at each alpha, so that the ladder keeps its Butterworth response at 20 MHz. Each point is drawn as a filter schematic with cap_cmim arrays and run at typical, apart from VINT, which is read at mos_ss and 0 °C, and the gain with the input common mode 50 mV above (`cm_up`) and below (`cm_down`) VCM. Noise is the input-referred density at 1 MHz.

The fixed run is listed below.

| Alpha | Gain | f−3dB | Peaking | Noise | IIP3 | VINT at ss, 0 °C | Gain at `cm_up` | Gain at `cm_down` |
|-------|------|-------|---------|-------|------|------------------|-----------------|-------------------|
| 0.600 | −6.27 dB | 15.76 MHz | 0.00 dB | 21.19 nV/√Hz | +10.27 dBm | 2.811 V | −7.86 dB | −4.90 dB |
| 0.700 | −4.97 dB | 17.66 MHz | 0.00 dB | 19.93 nV/√Hz | +8.96 dBm | 2.785 V | −6.55 dB | −3.58 dB |
| 0.800 | −3.53 dB | 19.18 MHz | 0.02 dB | 18.83 nV/√Hz | +7.70 dBm | 2.765 V | −5.13 dB | −2.14 dB |
| 0.900 | −2.13 dB | 20.12 MHz | 0.01 dB | 18.10 nV/√Hz | +6.57 dBm | 2.748 V | −3.73 dB | −0.74 dB |
| 1.000 | −0.56 dB | 20.75 MHz | 0.57 dB | 17.42 nV/√Hz | +5.61 dBm | 2.733 V | −2.14 dB | +0.83 dB |
| 1.100 | +1.37 dB | 21.10 MHz | 1.45 dB | 16.88 nV/√Hz | +4.82 dBm | 2.720 V | −0.18 dB | +2.74 dB |
| 1.200 | +3.81 dB | 21.06 MHz | 2.56 dB | 16.46 nV/√Hz | +4.30 dBm | 2.709 V | +2.32 dB | +5.16 dB |
| 1.300 | +6.09 dB | 5.92 MHz | 3.57 dB | 16.27 nV/√Hz | +3.78 dBm | 2.699 V | +4.58 dB | +7.69 dB |
| 1.400 | +9.66 dB | 3.24 MHz | 4.89 dB | 16.13 nV/√Hz | +3.53 dBm | 2.690 V | +8.24 dB | +11.38 dB |

The re-sized run is listed below.

| Alpha | Gain | f−3dB | Peaking | Noise | IIP3 | VINT at ss, 0 °C | Gain at `cm_up` | Gain at `cm_down` |
|-------|------|-------|---------|-------|------|------------------|-----------------|-------------------|
| 0.600 | −6.27 dB | 20.10 MHz | 0.03 dB | 21.13 nV/√Hz | +9.54 dBm | 2.811 V | −7.86 dB | −4.90 dB |
| 0.700 | −4.97 dB | 20.11 MHz | 0.02 dB | 19.89 nV/√Hz | +8.85 dBm | 2.785 V | −6.55 dB | −3.58 dB |
| 0.800 | −3.53 dB | 20.20 MHz | 0.04 dB | 18.82 nV/√Hz | +7.84 dBm | 2.765 V | −5.13 dB | −2.14 dB |
| 0.900 | −2.13 dB | 20.16 MHz | 0.02 dB | 18.10 nV/√Hz | +6.58 dBm | 2.748 V | −3.73 dB | −0.74 dB |
| 1.000 | −0.56 dB | 20.15 MHz | 0.01 dB | 17.44 nV/√Hz | +5.12 dBm | 2.733 V | −2.14 dB | +0.83 dB |
| 1.100 | +1.37 dB | 20.23 MHz | 0.02 dB | 16.90 nV/√Hz | +3.36 dBm | 2.720 V | −0.18 dB | +2.74 dB |
| 1.200 | +3.81 dB | 20.42 MHz | 0.08 dB | 16.50 nV/√Hz | +1.25 dBm | 2.709 V | +2.32 dB | +5.16 dB |
| 1.300 | +6.09 dB | 20.19 MHz | 0.00 dB | 16.32 nV/√Hz | −1.42 dBm | 2.699 V | +4.58 dB | +7.69 dB |
| 1.400 | not drawn | | | | | | | |

At alpha 1.4 the fit misses the Butterworth response by 1.24 dB, because the port conductance at XA has fallen so far that the devices' own capacitance there exceeds the C1 that the ladder needs. At 1.3 the fitted C1 is 34 fF.

Both runs reproduce the trend of the source paper's Fig. 7, and `make study-alpha` fails when either run breaks it over its drawn points. The gain rises with alpha, from −6.27 dB at 0.6 to +9.66 dB at 1.4, and IIP3 falls, from +10.27 dBm to +3.53 dBm in the fixed run and from +9.54 dBm to −1.42 dBm in the re-sized run. The gain and VINT do not depend on the capacitors, so the two runs share them. In the fixed run the response also moves, with f−3dB from 15.76 to 21.10 MHz and peaking above the 1 dB row from alpha 1.1 on. In the re-sized run IIP3 falls faster above alpha 1, where the fit takes ever larger Cy and smaller C1, Cy1 from 23.4 pF at alpha 0.9 to 61.5 pF at 1.3. The study does not separate the cause. The source paper chose alpha 1 for −2.1 dB of gain and +16 dBm. Here alpha 1 gives −0.56 dB, and −2.1 dB comes at alpha 0.904.

The gain row and the robustness cases set the lowest alpha. From alpha 0.6 to 1.0 the input common mode 50 mV above VCM costs 1.58 to 1.60 dB of gain, and 50 mV below adds 1.37 to 1.39 dB. Twenty mismatch samples at `cm_up` on the sizing below gave a gain sigma of 0.096 dB, from −3.796 dB to −3.507 dB. The sizing targets −2.1 dB at typical, which puts `cm_up` at −3.674 dB, 3.4 sigma above the −4 dB limit, and `cm_down` at −0.683 dB. A target of −2.2 dB gave −3.769 dB at `cm_up`, only 2.4 sigma above the limit, and −2.4 dB gave −3.972 dB.

## 5 Other freedoms and the stretch row

The study also runs the sizing's other freedoms, one change to the sizing's target at a time, each with alpha solved anew for the gain target and the ladder re-sized. They are listed below, the sizing itself first.

| Change | Alpha | Gain | Noise | IIP3 | VINT at ss, 0 °C | Gain at `cm_up` | Supply at typical |
|--------|-------|------|-------|------|------------------|-----------------|-------------------|
| none, the sizing | 0.904 | −2.08 dB | 18.08 nV/√Hz | +6.53 dBm | 2.747 V | −3.67 dB | 3.212 mA |
| gain −2.0 dB, the first sizing | 0.910 | −1.98 dB | 18.03 nV/√Hz | +6.44 dBm | 2.746 V | −3.58 dB | 3.212 mA |
| gain −2.4 dB | 0.885 | −2.37 dB | 18.16 nV/√Hz | +6.80 dBm | 2.750 V | −3.97 dB | 3.212 mA |
| unit of 14 fingers | 0.914 | −2.11 dB | 19.52 nV/√Hz | +7.53 dBm | 2.843 V | −3.51 dB | 3.202 mA |
| unit of 16 fingers | 0.908 | −2.05 dB | 18.71 nV/√Hz | +7.00 dBm | 2.791 V | −3.60 dB | 3.207 mA |
| unit of 20 fingers | 0.899 | −2.16 dB | 17.51 nV/√Hz | +6.14 dBm | 2.710 V | −3.79 dB | 3.216 mA |
| unit of 24 fingers | 0.885 | −2.15 dB | 16.71 nV/√Hz | +5.49 dBm | 2.650 V | −3.99 dB | 3.221 mA |
| unit length 0.6 µm | 0.749 | −2.09 dB | 18.86 nV/√Hz | +7.36 dBm | 2.835 V | −3.52 dB | 3.202 mA |
| unit length 0.45 µm | 1.021 | −1.93 dB | 17.58 nV/√Hz | +5.93 dBm | 2.696 V | −3.61 dB | 3.218 mA |
| M1, M5, M9 0.5 µm long | 1.161 | −2.01 dB | 17.50 nV/√Hz | +6.53 dBm | 2.759 V | −3.62 dB | 3.210 mA |
| header current 3.4 mA | 0.906 | −2.06 dB | 17.94 nV/√Hz | +6.78 dBm | 2.769 V | −3.63 dB | 3.409 mA |

Apart from the gain target of Section 4, every change that raises IIP3 also raises VINT at mos_ss and 0 °C. IIP3 rises by about 10 dB for each volt of VINT, +1.00 dB for 96 mV with a unit of 14 fingers and +0.83 dB for 88 mV with units 0.6 µm long. The VINT budget of arclad architecture, Section 1.4, is 2.77 V, which leaves the header 0.2 V at 2.97 V, and the sizing sits at 2.747 V. The units of 14 and 16 fingers and of 0.6 µm length break it. A longer M1, M5 and M9 changes nothing, because alpha rises with it to keep the gain. A header current of 3.4 mA gains 0.25 dB but brings VINT to 2.769 V and the core current at 22 µA of IBIAS to 3.74 mA, beyond the budget of 3.6 mA in arclad architecture, Section 1.4.

The stretch row of +10 dBm is out of reach with every binding row and budget held. The attempts are recorded below.

| Attempt | Best IIP3 with the rows held | What stops it |
|---------|------------------------------|---------------|
| alpha, through the gain target (Section 4) | +6.53 dBm at −2.1 dB | +10 dBm needs alpha near 0.6 and a gain of −6.3 dB, against the −4 dB row at `cm_up` |
| unit width and length | +6.53 dBm at 18 fingers of 0.5 µm | each +1 dB costs about 0.1 V of VINT at mos_ss and 0 °C, and +3.5 dB would need about 3.1 V against 2.77 V |
| header current | +6.53 dBm at 3.2 mA | the supply budget of 3.6 mA at 22 µA, which the sizing meets with 7 µA to spare at mos_ff, 80 °C and 3.63 V |

The best figure is +6.53 dBm at typical. `signoff/pending` lists the row with that figure.

## 6 Sizing and IIP3 at the corners

`make size` wrote the sizing of the first row of Section 5, with the gain target at −2.1 dB, until the fold-back of the wiring file. The fold-back now aims the extract's gain at −2.0 dB midway between the common-mode cases, which puts the schematic's typical gain at −2.78 dB (the filter layout's datasheet, Section 12.2). The figures of the chosen sizing against the first sizing are listed below, all at typical unless named.

| Figure | First sizing | Sizing |
|--------|--------------|--------|
| gain target | −2.0 dB | −2.1 dB |
| alpha, M1 | 0.9105, 18 fingers of 9.105 µm | 0.904, 18 fingers of 9.04 µm |
| unit | 18 fingers of 10 µm by 0.5 µm | 18 fingers of 10 µm by 0.5 µm |
| IIP3 | +6.44 dBm | +6.53 dBm |
| gain | −1.98 dB | −2.08 dB |
| gain at `cm_up` | −3.58 dB | −3.67 dB |
| noise at 1 MHz | 18.03 nV/√Hz | 18.08 nV/√Hz |
| VINT at mos_ss, 0 °C | 2.746 V | 2.747 V |

IIP3 at the fourteen sign-off corners is listed below, with the intercept of each product.

| Corner | IIP3 | Lower product, 6 MHz | Upper product, 9 MHz |
|--------|------|----------------------|----------------------|
| `tt` | +6.53 dBm | +7.53 dBm | +6.53 dBm |
| `ss` | +6.59 dBm | +7.62 dBm | +6.59 dBm |
| `ff` | +6.46 dBm | +7.44 dBm | +6.46 dBm |
| `vlow` | +6.44 dBm | +7.45 dBm | +6.44 dBm |
| `vhigh` | +6.59 dBm | +7.59 dBm | +6.59 dBm |
| `cold` | +6.57 dBm | +7.57 dBm | +6.57 dBm |
| `hot` | +6.47 dBm | +7.52 dBm | +6.47 dBm |
| `hot_18u` | +5.57 dBm | +6.69 dBm | +5.57 dBm |
| `cold_22u` | +7.27 dBm | +8.22 dBm | +7.27 dBm |
| `vhigh_22u` | +7.31 dBm | +8.26 dBm | +7.31 dBm |
| `ss_cold_low` | +6.50 dBm | +7.52 dBm | +6.50 dBm |
| `ff_cold_high_22u` | +7.23 dBm | +8.14 dBm | +7.23 dBm |
| `cm_up` | +8.72 dBm | +9.52 dBm | +8.72 dBm |
| `cm_down` | +4.42 dBm | +5.58 dBm | +4.42 dBm |

IIP3 follows the unit current and the input common mode. At 18 µA of IBIAS it falls by about 0.9 dB and at 22 µA it rises by about 0.7 dB. With the input 50 mV below VCM the gain rises by 1.39 dB and IIP3 falls to its least, at `cm_down`. The filter schematic's datasheet gives the other rows on this sizing.
