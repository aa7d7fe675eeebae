Design review table
===================

1 Scope
-------

This table keeps the project's review of the lpf5 plan. Section 2 carries each
finding of Design review of the lpf5 plan (Section 2, DR1 to DR10) in short.
Section 3 carries the later findings of that review (Section 3) that the
project's work has reached so far, DR11 to DR26, and DR27 and DR28, which
the project's own runs found. A step named in the last column is a step of
arclad architecture, Section 6, and a finding whose test does not exist yet
names the step that adds it.

2 Findings of the design review
-------------------------------

The findings and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Input common mode fixed at the typical Vsg while Md's Vsg moves by
       190 mV over the corners, giving a 4.3 dB gain spread.
     - high
     - VCM output from the replica bias. Every bench drives the input common
       mode from VCM.
     - ``benches/ac.sp`` drives the input common mode from VCM at every
       corner. The corners ``cm_up`` and ``cm_down`` of
       ``signoff/lpf5.toml`` move it 50 mV above and below VCM at typical,
       where the schematic gives −3.58 dB and −0.59 dB. At the first sizing
       target of −2.5 dB, ``cm_up`` gave −4.07 dB, so the target is now
       −2.0 dB, the centre of the gain window.
   * - DR2
     - Equal terminations with α = 1. GA is 0.76 mS instead of 1.43 mS, and
       the DC gain of −4.33 dB fails the −4 dB limit.
     - high
     - Unequal-termination Butterworth. ``arclad size`` solves GA, GB, GC, the
       elements and α together, with gds, for about −2.5 dB.
     - ``arclad size fdai`` solves alpha for −2.5 dB and fits the
       capacitors with GA, GB and GC. tests/test_size_check.py compares GA,
       GB, GC, the DC gain, f−3dB and noise of the report with ngspice at
       typical, and tests/test_size.py checks the gain and f−3dB of the
       report. tests/test_block.py compares the filter schematic's gain,
       f−3dB, noise, VCM and supply current at typical with the report.
   * - DR3
     - Replica devices in the VINT well. Body effect moves VREF to 1.20 V and
       f−3dB to 28.3 MHz.
     - high
     - Each replica device in its own well, scaled down and budgeted in the
       header current, VCM within 10 mV of the natural common mode.
     - tests/test_size_check.py compares VCM, its offset from the natural
       input common mode and the header current against the branch currents
       with ngspice at typical, and holds the offset within 10 mV.
       tests/test_size.py holds the report's offset within 10 mV at each
       corner of the tables and the replica at the core's current density.
       On the filter schematic, tests/test_block.py holds the offset within
       10 mV and the header current to the branch currents within 0.5 % at
       typical.
   * - DR4
     - The model bench needs a model that only ``make views`` builds, from
       figures that the sign-off writes, so the spec check fails on a clean
       clone.
     - high
     - ``make all`` compiles the model from a committed parameter file written
       by ``make model``. The model row holds at typical only.
     - ``make test`` on a clean clone judges the model row. Step 8 adds the
       model.
   * - DR5
     - Noise at 1 MHz of 28.7 to 30.9 nV/√Hz at 80 °C against a 30 nV/√Hz
       limit, before extraction.
     - high
     - Every device budgeted at 80 °C, unit gm raised within the current
       limit, 24 nV/√Hz or less planned at 80 °C.
     - ``make study-q`` and tests/test_fdai_q.py compare the noise of one
       FDAI at its operating point with equations (5) and (6).
       ``benches/noise.sp`` holds the schematic to 30 nV/√Hz at 80 °C in the
       sign-off, 20.25 nV/√Hz at 20 µA and 20.52 nV/√Hz at 18 µA.
   * - DR6
     - Fault m1_wide not caught, because the gain above DC up to 15 MHz stays
       at 0 dB after a dip.
     - high
     - peaking_db is the largest rise of the gain above its lowest value at
       any lower frequency. Each fault is tried before it is listed.
     - ``benches/ac.sp`` prints peaking_db by this definition. The fault
       m1_wide is a ``[[fault]]`` of ``signoff/lpf5.toml`` and is caught by
       peaking/schematic at every corner, 2.1 to 4.0 dB on the first
       schematic, with MH 0.7 µm long.
   * - DR7
     - MIM against MOS crossings. The spread ratio of 1.46 exceeds the
       window's 1.35, giving 16.3 MHz and 23.7 MHz.
     - high at the crossing
     - f−3dB centred at 20 MHz with the real terminations. The crossing stays
       listed as unmet until the cap_cmim bandwidth trim exists.
     - ``make corners`` runs the crossings with ``cap = "bcs"`` and
       ``"wcs"`` on the schematic, 23.79 MHz and 16.58 MHz. Both are listed
       under ``arclad:crossing:`` in ``signoff/pending``.
   * - DR8
     - Stack headroom at ss, 0 °C, 2.97 V. The header goes into triode and the
       core current falls by 15 %.
     - high at the crossing
     - VINT at most 2.77 V at ss, 0 °C by lower Vov or shorter L on M1, M5 and
       M9. The crossing is kept as a corner once mended.
     - ``arclad size fdai`` keeps the narrowest unit with VINT at 2.77 V or
       less at ss and 0 °C, with M1, M5 and M9 at 0.4 µm.
       tests/test_size_check.py compares VINT with ngspice at ss and 0 °C
       and holds it at 2.77 V or less. On the filter schematic the crossing
       leaves the header 0.242 V, in saturation by 34 mV, and the core
       current falls 6.1 %. It meets every row and is kept as the corner
       ``ss_cold_low``. tests/test_block.py holds the header's headroom
       there at 0.2 V or more.
   * - DR9
     - Sleep with IBIAS still drawing current, and a slow wake because 10 µA
       discharges a large header gate.
     - medium
     - IBIAS is off whenever SLEEP is high. IBIAS is 20 µA and the header
       gate node is 5 pF or less, or a wake boost pulls it down.
     - ``benches/wake.sp`` draws IBIAS through a sink that follows SLEEP,
       and its post script fails a run whose IBIAS pin leaves the rails.
       ``make corners`` ran it at both crossings of the review. At mos_ss,
       0 °C and 2.97 V (``ss_cold_low``) the block woke in 0.350 µs, the
       gate settled in 0.192 µs, the gate read 4.37 pF and the sleep current
       was 1.1 pA with IBIAS at 2.97 V. At mos_ff, 80 °C and 3.63 V it woke
       in 0.352 µs, the gate settled in 0.170 µs, the gate read 4.21 pF and
       the sleep current was 20.1 nA with IBIAS at 3.63 V. Both meet the
       wake and isleep rows. No wake boost is drawn. tests/test_wake.py
       holds the gate at 5 pF or less at mos_ss, 0 °C and 2.97 V at 20 µA
       and 22 µA.
   * - DR10
     - CI on a 2-core machine runs over an hour at the first estimate of 65 to
       115 core-minutes.
     - medium
     - CI held to 80 core-minutes, transients kept short, the IIP3 power
       sweep run on the schematic outside the sign-off.
     - Wall time and core-minutes of ``make test`` given at each landing.
       From step 5 on, ``.ci/run`` on a clean clone is also run pinned to
       2 cores with ``taskset -c 0,1``, and its wall time is given.

3 Later findings
----------------

The later findings that the project's work has reached are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR11
     - IBIAS had no stated tolerance, although it sets both the bandwidth
       and the supply current. A generator 20 % high takes the 3.6 mA budget
       to 4.3 mA, and one 20 % low takes the hot corner below 17 MHz.
     - high
     - IBIAS is 20 µA ±10 % over process, supply and temperature, stated in
       the port table of the README. At +10 % the 3.6 mA budget becomes
       3.96 mA, and at −10 % gm falls by about 5 %.
     - ``make corners`` runs the ac and noise benches at IBIAS 18 µA and
       22 µA at the seven corners. Every row holds. The worst runs,
       ``hot_18u``, ``cold_22u`` and ``vhigh_22u``, are corners of
       ``signoff/lpf5.toml``.
   * - DR12
     - Wiring capacitance after layout. The hot corner at IBIAS 18 µA has
       about 3 % of f−3dB margin on ideal capacitors, and some 100 fF of
       routing at C1 takes it below 17 MHz.
     - high
     - The layout flow extracts the capacitance that wiring adds at XA, XB,
       XC, YA and YB and takes it off C1, C3, C5 and Cy before the arrays
       are drawn.
     - ``make wiring`` writes the wiring file from the extract, and
       ``arclad size`` takes each node's wiring and wells off its array. On
       the block of the fold-back the wiring adds 249.6 fF at XA, 410.3 fF
       at XB, 351.5 fF at XC, 618.9 fF at YA and 571.8 fF at YB,
       differentially, and C1 is drawn at 0.96 pF against 1.30 pF fitted
       (the filter layout's datasheet, Sections 12.1 and 12.2). The
       sign-off holds f−3dB at 17.19 MHz or more at every corner on the
       extract (Section 12.3), and ``make check-wiring`` holds the file to
       a fresh extraction on every run of ``make test``.
   * - DR13
     - In-band IIP3 of the sized core, about +6.5 dBm against the stretch
       row's +10 dBm, with the unit width held by VINT at mos_ss and 0 °C.
     - medium
     - The alpha study sweeps alpha and the sizing's other freedoms against
       gain, noise, VINT and IIP3. The gain target moves from −2.0 dB to
       −2.1 dB, the lowest that keeps the case 50 mV above VCM three sigma
       of mismatch above −4 dB. The stretch row stays listed with its best
       figure, +6.53 dBm at typical.
     - The iip3 bench at every sign-off corner, ``make xcheck-iip3`` in
       ``make test`` (+6.586 dBm by the sweep against +6.530 dBm at commit
       606b3cf), and
       ``make study-alpha`` at commit e382f9a, whose rows are in the alpha
       study report, Sections 4 and 5.
   * - DR14
     - Mirror error at MH's real drain voltage. With MH 0.5 µm long the
       supply reaches 3.63 mA at mos_ff, 80 °C, 3.63 V and 22 µA, and f−3dB
       comes near 23 MHz at mos_ff, 0 °C, 3.63 V and 22 µA.
     - medium
     - MH is 0.6 µm long, which holds the supply within 3.6 mA at 22 µA
       at every corner and its gate within the 5 pF of DR9. The ac bench
       prints the core current against IBIAS times the mirror ratio.
     - tests/test_block.py holds the supply within 3.6 mA at 22 µA at the
       seven corners and at mos_ff, 3.63 V, 0 °C and 80 °C, 3.593 mA at
       most. The crossing at mos_ff, 0 °C, 3.63 V and 22 µA meets every row,
       f−3dB 22.83 MHz, and is kept as the corner ``ff_cold_high_22u``.
   * - DR15
     - Wake measurement and header gate. The differential output settles
       near zero, so a 1 % band of it has no width, and a gate capacitance
       read in sleep is about half of the awake one.
     - medium
     - The wake bench judges the DC level on each output's own level. It
       reads the gate capacitance awake with VINT free, as an ac admittance
       at 1 MHz, and prints the gate's settling time after the SLEEP edge.
     - tests/test_wake.py holds the reading on synthetic waveforms,
       among them one whose differential level settles at zero, and reads
       the typical run a second time cycle by cycle. The gate reads 3.97 to
       4.37 pF awake over every run of ``make corners``.
   * - DR17
     - MIM budget. The sized capacitors add up to 59.6 pF differential,
       about 39,800 µm² of MIM against 25,000 µm² first budgeted.
     - low
     - The budget and the floorplan take the sized total.
     - The FDAI's area figure from the sign-off, for FDAI 1 with its Cy1/2
       array (arclad, Section 4.2). The filter schematic draws 60.82 pF in
       40,352 µm² of MIM units. The block's area figure from the sign-off is
       165,935 µm² at commit 1e6aed2.
   * - DR16
     - Schematic against extraction after the fold-back. The arrays shrink
       by the extracted wiring, so the schematic runs faster than the
       extracted block by the share ε that the wiring adds.
     - medium
     - The fold-back aims the extracted typical at 19.7 MHz or more and the
       schematic's at 20.8 MHz or less, and the rows are judged on the
       extracted netlist with the schematic's figures beside them.
     - The rows are judged on the extracted netlist. After the fold-back
       the schematic runs at 19.96 MHz at typical and the extract at
       20.00 MHz, 19.89 MHz with the wells, because the scale of 1.046
       that centres the extract also covers what the sizing's model leaves
       out. The filter layout's datasheet, Section 12.3, gives both at all
       eighteen sign-off corners.
   * - DR18
     - Centring after extraction. The schematic's sign-off corners span 0.870
       to 1.130 of its typical f−3dB, so the extracted typical must sit at
       19.9 MHz within 0.15 MHz to leave 2 % at both ends.
     - medium
     - The fold-back takes the extracted wiring off the five arrays and then
       one common scale on all five, so that the extracted typical with
       the wells lands on 19.9 MHz. The scale is 1.046.
     - Before any fold-back the extracted typical is 19.979 MHz at commit
       1e6aed2, with 17.398 MHz at ``hot_18u`` and 22.648 MHz at
       ``ff_cold_high_22u`` (the filter layout's datasheet, Section 8). With
       the sense and the aim of 19.76 MHz it is 19.94 MHz at commit
       c72f39d, with 17.17 MHz at ``hot_18u_cm_up`` and 22.76 MHz at
       ``ff_cold_high_22u_cm_down`` (the same datasheet, Section 11.2).
       After the fold-back the extract with the wells runs at 19.89 MHz at
       typical, and the sign-off's extract without them spans 17.19 MHz at
       ``hot_18u_cm_up`` to 22.82 MHz at ``ff_cold_high_22u_cm_down``, 1.1 %
       and 0.8 % inside the window (the same datasheet, Sections 12.2 and
       12.3). ``make check-wiring`` holds the typical with the wells within
       19.75 to 20.05 MHz.
   * - DR19
     - CI time on the extracted netlist. Every finger is a device of its
       own, so a transient timepoint costs some 25 to 200 times one of the
       schematic, and the wake and iip3 benches at fourteen corners pass the
       80 core-minutes of DR10.
     - high
     - The wake and iip3 benches take their windows and steps from the
       measured cost on the first extract, each short form checked once at
       typical against a long run. No row and no corner is dropped.
     - The filter layout's datasheet, Section 7. On one thread at typical,
       on the extract of an earlier drawing of this work that was not
       committed, the long wake run took 188.6 s and the long iip3 run
       357.4 s, and the short forms 57.4 s and 63.6 s, with wake 0.306 µs in
       both forms and IIP3 +6.288 dBm against +6.294 dBm. The iip3 bench
       then took back the long form's 1 µs of settling, which a sizing of
       the alpha study needs, and the runs on the layout of commit 1e6aed2
       are in that section. ``.ci/run`` on a clean clone of commit d8dfd9d,
       pinned to 2 cores, took 26 min 30 s and 46.5 core-minutes. The
       wider core of the sense's sizing made each extracted run about twice
       as dear, and the ac, iip3 and wake benches moved to ngspice's KLU
       solver, which halves the run at equal figures. ``.ci/run`` on a
       clean clone of commit c72f39d took 42 min 18 s and 74.6 core-minutes
       at 18 corners, and of commit c72ad63, with a shorter wake step and
       iip3 settling, 34 min 36 s and 60.2 core-minutes (the filter layout's
       datasheet, Section 11.3).
   * - DR20
     - The slow twin of ``ff_cold_high_22u``. No corner takes mos_ss at
       80 °C with 18 µA, where the schematic gives 17.09 MHz at 3.3 V and
       16.96 MHz at 2.97 V.
     - medium
     - Both are crossings, listed as unmet until the bandwidth trim removes
       the process share.
     - ``make corners`` runs both on the schematic, ``ss_hot_18u`` and
       ``ss_hot_low_18u`` of ``benches/corners.toml``, and they were run
       once on the extract of the fold-back. f−3dB is 16.84 and 16.71 MHz
       on the extract and 16.86 and 16.73 MHz on the schematic, and both
       stand in ``signoff/pending`` with those figures (the filter layout's
       datasheet, Section 12.6).
   * - DR21
     - Hand check of the wiring file. Against an ac run that removes only
       the MOS, a parser that doubles the wiring moves the array's total by
       0.4 % and passes a 1 % tolerance.
     - low
     - The wiring alone is compared within 1 % or 2 fF at every node.
     - tests/test_extracted.py runs the extract at 1 MHz with the MOS
       removed, less a run of the drawn arrays alone, at each of the five
       nodes, and holds the wiring figure to it within 1 % or 2 fF. On the
       block of the fold-back the runs give 249.56, 409.90, 351.51, 618.80
       and 570.90 fF at XA, XB, XC, YA and YB against 249.56, 410.15,
       351.51, 618.93 and 571.82 fF read. The reading that counts each
       coupling twice gives 378.06 fF at XA and 1065.20 fF at YA and fails
       at all five (the filter layout's datasheet, Section 12.1).
   * - DR22
     - Supply drops and the mirror. Three drops of 10 mV can pass MH's
       22 mV above saturation at ``ss_cold_low``, and a drop on VDD between
       MB and MH is a gate-source error of the mirror.
     - medium
     - MB's source is tapped at MH's source, the three drops add up to
       under 20 mV, and the ac bench prints the core current against IBIAS
       times 160 on the extracted netlist.
     - At commit 1e6aed2, at ``vhigh_22u``, the drops are 0.596 mV on VDD,
       2.951 mV on VINT and 3.716 mV on VSS, 7.263 mV in all, and a hand
       calculation of the VINT drop gives 2.461 mV. The mirror error is
       −0.24 % at tt and −6.70 % at ``ss_cold_low`` against the schematic's
       −6.10 % to +1.45 % (the filter layout's datasheet, Section 5).
       tests/test_extracted.py holds all three.
   * - DR23
     - Well junctions after extraction. The kit's Magic extraction gives no
       capacitance from an n-well to the substrate, and every signal node
       has wells of its own, so the silicon runs below the figures that
       sign-off prints.
     - low
     - The wiring file carries each node's wells, read from the layout,
       at the node's level by the kit's ``ddnwpsub`` junction, and the
       fold-back takes wiring and wells off the arrays together. The
       project's own run with one kit junction for each drawn well holds
       the binding rows.
     - Each node has 14 wells of 81.70 µm² and 37.6 µm a half, 132.7 fF
       differential at the X nodes and 151.8 fF at the Y nodes.
       tests/test_wells.py holds one well's figure against an ngspice ac
       run of the kit junction within 2 % (18.958 fF in both at 1.60 V).
       With the junctions, f−3dB falls from 20.00 to 19.89 MHz at typical,
       17.27 to 17.17 MHz at ``hot_18u`` and 22.72 to 22.60 MHz at
       ``ff_cold_high_22u``, and ``make study-extract`` holds every binding
       row of the ac, noise and wake benches there and at ``cm_up`` and
       ``cm_down`` (the filter layout's datasheet, Section 12.4). The
       README's sign-off section says what the extraction leaves out.
   * - DR24
     - Gain after extraction. The wiring resistance degenerates the
       port conductances, which are small differences of large gm, and the
       extracted gain sat 0.73 dB above the schematic's at commit ad7e37a.
     - high
     - The wiring file carries the extracted gain less the schematic's at
       typical, ``cm_up`` and ``cm_down``, and ``arclad size`` shifts its
       gain target by it, so that the extracted gain midway between the
       common-mode cases lands at −2.0 dB within 0.15 dB.
     - The offset is +0.758 dB at typical, +0.753 dB at ``cm_up`` and
       +0.741 dB at ``cm_down``, and the sizing aims the schematic's
       typical at −2.78 dB. The extract gives −2.582 and −1.419 dB at
       ``cm_up`` and ``cm_down``, −2.000 dB midway, and the gain row holds
       from −2.78 dB to −0.94 dB over the sign-off corners. With every
       extracted resistor scaled by 0.8 and by 1.4 the gain moves by about
       −0.14 dB and +0.28 dB at ``hot``, ``cm_up`` and ``cm_down`` (the
       filter layout's datasheet, Section 12.5). ``make check-wiring``
       holds the offset at typical within 0.1 dB of a fresh extraction.
   * - DR25
     - Input common mode at the extreme corners. On the extracted block of
       commit ad7e37a, ``hot_18u`` with −50 mV gave 16.90 MHz and +0.51 dB,
       and ``ff_cold_high_22u`` with +50 mV gave 23.37 MHz, because the
       input followers' current follows the input's level against the fixed
       header current.
     - medium
     - A common-mode sense drives the gates of M3 and M7 with VB plus the
       input's offset from VCM and the gates of M11 with VCM plus half of
       it. The four combinations are corners of the sign-off.
     - The corners ``hot_18u_cm_up``, ``hot_18u_cm_down``,
       ``ff_cold_high_22u_cm_up`` and ``ff_cold_high_22u_cm_down`` of
       ``signoff/lpf5.toml`` run on every landing. On the extracted block
       of commit c72f39d, f−3dB is 17.17 and 17.29 MHz at ``hot_18u`` with
       +50 and −50 mV and 22.58 and 22.76 MHz at ``ff_cold_high_22u``, and
       the gain −1.34, −0.15, −2.08 and −0.89 dB (the filter layout's
       datasheet, Section 11.2). Every row holds there. ``make
       study-sense`` on the schematic of the same commit moves the gain by
       +0.57 to +0.59 dB for −50 mV and −0.60 to −0.67 dB for +50 mV at
       typical, ``hot_18u`` and ``ff_cold_high_22u``, against +1.74 to
       +1.80 dB and −1.98 to −2.05 dB without the sense. f−3dB moves by
       +0.09 to +0.35 % and −0.29 to −0.52 % with the sense, against −3.88
       to −4.71 % and +4.23 to +4.31 % without it (the common-mode sense
       study, Section 3).
   * - DR26
     - Headroom and error of the sense. VB of 60 mV and +50 mV of input
       raise VINT at mos_ss, 0 °C and 22 µA to 2.889 V, and 10 mV of error
       on the sense moves f−3dB by 1.3 %.
     - high
     - gm3 = 2 gm2 is kept. ``arclad size`` holds VINT within 2.77 V at
       mos_ss, 0 °C, 22 µA and +50 mV with VB, by a unit of 28 fingers in
       place of 18, and the core takes 3.12 mA so that the block with the
       sense keeps the supply budget. The sense's whole error is held
       within ±6 mV.
     - tests/test_size.py holds the report's VINT there, 2.754 V, against
       the solver. The ac bench gives 2.748 V at mos_ss, 0 °C, 3.3 V,
       22 µA and +50 mV on the schematic, and 2.730 V with 0.240 V of
       header headroom at 2.97 V. ``make study-sense``, which ``make test``
       runs, holds the error budget, 4.98 mV, within 6 mV and the two
       path gains within 10 % of a hand calculation (the common-mode sense
       study, Sections 4 and 5). tests/test_block.py holds the supply
       current within 3.6 mA at 22 µA at the nine corners.
   * - DR27
     - A large differential input leaves a second state: each X node's
       only pull-up is its port's cross-coupled device.
     - high
     - A clamp of two diode-connected PMOS across each port.
     - Row ``overdrive``; ``make study-overdrive``.
   * - DR28
     - Figures for an ideal buffer, with no stated limit on the driver's
       output impedance. A resistive source lowers f−3dB.
     - low
     - The README asks for a buffer of low output impedance.
     - Step 10, the mixer and filter tile.
