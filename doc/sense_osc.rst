=============================
Sensing oscillator datasheet
=============================

1 Design
========

sense_osc is the sensing oscillator of a time-domain temperature sensor. A retriggerable ring of one NAND stage and four inverter stages runs on a regulated rail, VREG, so that its period follows temperature and not the 1.8 V supply that it shares with switching logic. START high runs the ring and START low stops it with the NAND's output high. The delay that the sensor measures is tD, the time from START to the n-th rising edge of CLK.

The rail comes from a self-biased reference and a regulator whose pass device is a native nfet_03v3_nvt source follower. VREF, and with it VREG, falls with temperature by about 1.3 mV/K, which straightens the ring's period against temperature. While START is low a DC sink on VREG stands in for the ring's current, so the follower's current barely steps when START rises. The ring's output is squared on VREG and shifted to VDD levels as CLK.

The block is the schematic xschem/sense_osc.sch. Its sizes come from sizing/sizes.tcl, which ``make size`` writes (sensing oscillator sizing datasheet). It has no layout yet, so every figure below is from the schematic, with drain areas but without wiring.

2 Ports
=======

The ports are given in the table below, in the order of the symbol's pins.

=====  =========  ======================  ==============================================
Port   Direction  Level                   Function
=====  =========  ======================  ==============================================
VDD    supply     1.8 V (1.62 to 1.98 V)  shared with digital logic
VSS    supply     0 V                     shared ground
EN     input      VDD                     enables the bias, reference and regulator
START  input      VDD                     high runs the ring, low stops it
CLK    output     VDD                     ring clock after the level shifter
VREG   analog     about 1.15 V at 27 °C   the regulated rail, for benches and test access
=====  =========  ======================  ==============================================

3 Parts
=======

Each part is a subcircuit schematic in xschem/sense_osc, as listed below.

==========  ============  ======  ===========================================================
Part        Schematic     Supply  Function
==========  ============  ======  ===========================================================
reference   reference     VDD     cascoded K = 8 PTAT core with start-up kick, VREF as a scaled VGS plus a PTAT drop, NBIAS and NCASC for the other parts
regulator   regulator     VDD     OTA, nvt follower with an nvt cascode, compensation, COUT of 7 by 15 MOS-capacitor units, VREF filter and the two-phase start-up mode
idle load   idle_sink     VREG    DC sink of five ring nfets in series, on while START is low, and a standing bleed
ring        ring          VREG    START buffer of two inverters, then one NAND and four inverter stages at L 4 um
clock       clock         both    three squaring inverters on VREG, a cross-coupled shifter with an EN-switched foot and a CLK buffer on VDD; CLK is held low while EN is low
==========  ============  ======  ===========================================================

EN low pulls the follower gate to VSS and opens the OTA's tail, and VREG is left to fall. The native follower still conducts a little with its gate at VSS, so VREG floats at about 0.34 to 0.45 V. The shifter's pull-downs share a foot switched by EN, because at that VREG the squaring inverters leave both pull-downs part on. Without the foot the block drew 4.35 uA at ff, 125 °C with EN low, in a run of the disabled bench before the foot was added. With the foot alone the latch could settle with both of its nodes near VDD, which left the CLK buffer half on, and the disabled bench read 0.47 or 0.84 uA at ff, 125 °C depending on which state the operating point found. A pfet now holds the shifter's output node at VDD while EN is low, so CLK is low, and the buffer's pfet is L 0.5 um, because at L 0.15 um its own leakage was 0.11 uA there.

No divide-by-two is placed before the shifter. The ring runs at 80 to 182 ns, and the shifter and buffer draw at most 0.56 uA from VDD with 10 fF on CLK, against the 2.5 uA that the architecture's budget allows them.

4 Operation
===========

A conversion raises EN, waits for the rail to settle, and then raises START once per measurement. START must stay low for at least 4 us between conversions, the gap that the retrigger figures of section 5.2 were measured with. The ring takes about half a period after START falls to return to its idle state, and in runs outside signoff a START-low time of a few tens of nanoseconds shortened the next conversion's periods far beyond the retrigger row's limit. START is driven at VDD levels and passes through two inverters on VREG before the NAND, so the NAND's input swings between VSS and VREG. CLK is high while START is low with EN high, and its first rising edge after START comes one ring period later. With EN low, CLK is low. The ring's period at each corner is given in section 5.

EN must stay low for at least 1 us before it rises again. The sizing ran that time at sf, -40 °C and ff, 125 °C with VDD 1.62 V, in each phase of the start-up timer and after its end, and the rail settled within 2.9 us (sensing oscillator sizing datasheet, section 6, runs rail/again). Shorter EN-low pulses do not reset the timer, and they can fail the settle row (section 6.3).

With EN and START low the block draws at most 0.47 uA at VDD 1.8 V. The reference also has a zero-current solution with EN high. In a transient from EN rising out of the disabled state the start-up kick leaves it at every corner, but a plain operating point at ss, -40 °C and VDD 1.62 V lands there or on an unconverged state between, which the benches avoid as section 6 describes.

5 Figures on the schematic
==========================

The table below gives every row of signoff/sense_osc.toml at every corner, from ``signoff run signoff/sense_osc.toml`` of 2026-12-25 on the schematic. The corners are the specification's seven at VDD 1.8 V, and ss_m40_lv and ff_125_lv at VDD 1.62 V, where the cascode and follower have the least room. Typical resistors and capacitors were used at every corner, and mismatch was simulated only for the residual_mc row (section 5.1).

================  =======  ======  ======  ======  ======  ======  ======  ======  =========  =========
Row               Limit    tt      tt_m40  tt_125  ss_m40  ss_125  ff_m40  ff_125  ss_m40_lv  ff_125_lv
================  =======  ======  ======  ======  ======  ======  ======  ======  =========  =========
iq, uA            ≤ 15     4.474   4.991   4.401   4.780   4.226   5.505   4.972   4.563      4.829
psrr, dB          ≥ 20     28.50   28.30   28.08   28.28   28.21   27.98   27.97   26.82      27.62
psrr_1k, dB       ≥ 30     41.46   40.56   41.90   40.13   41.76   40.83   41.97   36.43      41.48
settle, us        ≤ 5      1.415   1.617   0.990   1.607   0.975   1.684   2.998   2.023      2.885
phase_margin, °   ≥ 45     74.62   77.41   68.64   74.68   68.76   81.05   71.75   76.50      71.84
ripple, %         ≤ 1      0.189   0.266   0.457   0.268   0.372   0.268   0.558   0.261      0.560
disabled, uA      ≤ 1      0.003   0.000   0.112   0.000   0.033   0.000   0.473   0.000      0.389
period_vdd, %     ≤ 1      0.299   0.376   0.253   0.421   0.273   0.333   0.247   0.421      0.247
retrigger, %      ≤ 0.1    0.014   -0.058  0.077   -0.062  0.052   -0.071  0.094   -0.062     0.102
================  =======  ======  ======  ======  ======  ======  ======  ======  =========  =========

The residual row is run at tt, ss_125 and ff_m40 only, because its bench sweeps 0 to 90 °C itself (section 5.1). The area row has no layout. Every row stands in signoff/pending until it is judged after extraction. The retrigger row misses at ff_125_lv, where the first conversion after EN reads 0.102 % (section 5.2). psrr_method is a cross-check of the psrr bench rather than a row of the specification (section 6): at tt the ripple transient with the ring running reads 0.23 dB more rejection at 1 MHz than the .ac.


The same run gives the ring's period and the rail in the idle state, which the next table lists. The period is measured on CLK over the first 32 periods after START.

=========  ======  ======  ======  ======  ======  ======  ======  =========  =========
Figure     tt      tt_m40  tt_125  ss_m40  ss_125  ff_m40  ff_125  ss_m40_lv  ff_125_lv
=========  ======  ======  ======  ======  ======  ======  ======  =========  =========
period ns  119.2   88.52   161.6   101.1   181.9   79.53   146.0   101.5      146.4
VREG V     1.1515  1.2428  1.0308  1.2712  1.0572  1.2154  1.0057  1.2690     1.0042
=========  ======  ======  ======  ======  ======  ======  ======  =========  =========

The supply bench also splits the running current into the architecture's budget lines, which are printed as stretch rows. The ring line is the follower's current less the bleed, so it holds the ring, its START buffer and the three squaring inverters. The rail line is the VDD current in the idle state less the follower's, plus the bleed. The shifter line is what is left of the running VDD current. At tt these shares were compared once with ammeters on each part's supply pins, in a deck of the parts wired separately (benches/review/block/part_currents.sp, run by ``make review`` with the kit's own ngspice settings). In that comparison, run before the clock part's last change, the ring line read 2.081 uA against 2.077 uA on the ammeters, and the shifter line 0.361 uA against 0.382 uA, because the OTA's current is taken to be the same idle and running.

=============================  ======  =====  ======  ======  =========
Line                           Budget  tt     ff_m40  ff_125  Most
=============================  ======  =====  ======  ======  =========
ring and squaring, uA          4       2.082  3.312   1.925   3.312
shifter and buffer, uA         2.5     0.368  0.559   0.388   0.559
bias, reference, OTA, bleed    5       2.024  1.634   2.660   2.660
=============================  ======  =====  ======  ======  =========

5.1 Period against temperature
------------------------------

The period is tD/32, from START's midpoint to the 32nd rising edge of CLK, in the idle state at each temperature. It is given in the table below at the three process corners of the residual row, from the same run. VREF falls by 1.30 mV/K at tt over 0 to 90 °C (1.1862 to 1.0692 V), and the period rises by 36.8 %.

=====  =======  =======  =======
T °C   tt ns    ss ns    ff ns
=====  =======  =======  =======
0      107.353  121.913  96.701
10     111.861  126.906  100.823
20     116.332  131.840  104.903
30     120.764  136.738  108.945
40     125.166  141.593  112.957
45     127.348  144.007  114.952
50     129.527  146.417  116.937
60     133.874  151.207  120.897
70     138.196  155.988  124.835
80     142.511  160.758  128.767
90     146.814  165.522  132.680
=====  =======  =======  =======

The ss and ff columns are the corners ss_125 and ff_m40 of the configuration, whose own temperatures only set where the start-up seed is taken. A line through the 0 and 90 °C points gives the two-point residual, the largest distance from it in °C. The residual is +0.627 °C at tt, +0.616 °C at ss and +0.664 °C at ff, each at 40 °C, against 1.5 °C. Every curve bows above its line, so an uncalibrated midrange reads hot. doc/sense_osc_period.svg plots the table. It was written by benches/period_plot.tcl from the run's values.

With mismatch, 40 samples at tt (the stretch row residual_mc, at 0, 20, 45, 70 and 90 °C) give a mean residual of 0.565 °C, a sigma of 0.146 °C and a 3-sigma figure of 1.003 °C against 2 °C, and the worst sample (sample 33) reads 0.939 °C. That bench measures tD over 8 periods rather than 32 to keep CI's time. Its resolution is one 0.5 ns time step over 8 periods, 0.0625 ns of period, which is 0.14 °C at tt's 0.4385 ns/°C and under a tenth of the row's limit. One sample at 8 and at 32 periods gave 0.8011 and 0.8030 °C, and another 0.5930 and 0.6340 °C, in runs made while every capacitor unit was still its own device in the twin. ``make mc`` of 2026-12-25 ran the same bench with 300 samples: the residual's 3-sigma figure is 1.113 °C, and the worst sample (sample 234) reads 1.126 °C. VREF spreads with a sigma of 27 mV over the samples at 0 °C, and the period at 0 °C with a sigma of 5.3 ns.

The period was compared once with stage delays (tests/residual.test): a chain of the ring's own stages on a fixed rail at the idle VREG of tt, 27 °C (1.1515 V) gives tp_nand 11.130 ns and tp_inv 10.487 ns with a fanout of one stage, so 2 (tp_nand + 4 tp_inv) = 106.155 ns, 11.1 % under the block's 119.444 ns. That misses the 10 % that the check allows and stands in signoff/pending. The ring's Y also drives the clock part's first inverter, and with that load on Y the estimate is 114.826 ns, 3.9 % under.

5.2 Retrigger
-------------

The retrigger bench raises START three times in one transient, with START low for 4 us between starts, and once more 5 us after EN in a second transient from the disabled state. The first START comes from the idle operating point, the second after a stop at 34 rising CLK edges and the third after a stop at 35. A short transient in the same deck first measures the corner's latency and period, and each stop is then placed in CLK's low phase, half a period from the edges. The third run is long enough for periods 200 to 231, which are the steady reference of every start, and the error of a start is the mean of its first 32 periods against that reference. The table gives each start's error in %.

=========  ========  ========  ========  ================  =========
Corner     START 1   START 2   START 3   first conversion  steady ns
=========  ========  ========  ========  ================  =========
tt         0.01397   0.00728   0.01074   0.01067           119.19
tt_m40     -0.05372  -0.05424  -0.05338  -0.05807          88.57
tt_125     0.07487   0.07682   0.07656   0.07280           161.45
ss_m40     -0.06134  -0.06210  -0.06211  -0.05532          101.13
ss_125     0.05159   0.05138   0.05062   0.04974           181.80
ff_m40     -0.06227  -0.06492  -0.05902  -0.07057          79.58
ff_125     0.08823   0.08727   0.09102   0.09443           145.86
ss_m40_lv  -0.05999  -0.05835  -0.06176  -0.03836          101.54
ff_125_lv  0.09871   0.09465   0.09805   0.10215           146.21
=========  ========  ========  ========  ================  =========

The sign follows the DC sink's mismatch to the running ring, which is +17 % at ff_m40 and -17 % at ff_125 (sensing oscillator sizing datasheet). The first conversion at ff_125_lv misses the row by 0.0022 %. The figures at ff_125 and ff_125_lv lie within 0.013 % of the limit, and they moved by up to 0.003 % between runs with small changes to the clock part and the capacitor arrays' netlist. CLK's edge takes about one 0.5 ns time step, so each crossing is placed within about 0.2 ns and the figures carry about 0.01 % of measurement noise. A second run at ff_125_lv with a 0.1 ns step, before those changes, moved the mean of the first 32 periods by 0.003 %. On Y, the ring's own node, the worst figure at ff_125_lv is 0.103 %.

6 Benches
=========

The benches are ngspice decks in benches/sense_osc, each run by signoff at every corner with the kit's models for that corner. CLK carries 10 fF in each. The table below gives each one's method.

.. list-table::
   :header-rows: 1
   :widths: 12 64 24

   * - Bench
     - Method
     - Figures
   * - supply
     - EN rises at t = 0 with START low and START rises at 6 us. The VDD current is averaged, and VREG's peak-to-peak taken as a share of its mean, over CLK edges 1 to 33 after START.
     - iq_ua, ripple_pct
   * - psrr
     - .ac from 1 Hz to 10 MHz from VDD to VREG in the idle state, once with EN tied to VDD and once with EN from a quiet source. The lower of the two is taken (benches/pick.tcl).
     - psrr_min_db, psrr_1k_db
   * - psrr_check
     - At tt only, the .ac at 1 MHz against a 10 mV, 1 MHz sine on VDD with the ring running, read from VREG's 1 MHz component over 2 to 8 us.
     - difference_db
   * - loop
     - Tian's method with the loop broken at the follower gate and at the OTA's VREG input, at five loads (section 6.2).
     - margin_deg
   * - startup
     - EN rises at t = 0 from the disabled state. The figure is the last time within 6 us that VREG is more than 1 % from the idle operating point (benches/startup.tcl).
     - settle_us
   * - line
     - tD/32 with VDD at 1.62, 1.80 and 1.98 V whatever the corner's own VDD, EN tied to VDD and START rising to VDD's level. The figure is the largest change from the 1.80 V value (benches/pick.tcl).
     - period_change_pct
   * - tempco
     - tD/32 from the idle state at 0 to 90 °C in 10 °C steps and at 45 °C, set by option temp after every reset, and the two-point residual (benches/residual.tcl, which also checks that each analysis ran at the temperature asked).
     - residual_c
   * - tempco_mc
     - As tempco at 0, 20, 45, 70 and 90 °C over 8 periods, with mismatch.
     - residual_c
   * - retrigger
     - Three STARTs in one transient and a first conversion 5 us after EN (section 5.2, benches/retrigger.tcl).
     - error_pct
   * - disabled
     - Operating point with EN and START low.
     - idd_ua

6.1 Operating point
-------------------

Every bench but supply and disabled needs the enabled operating point. They run through benches/seeded.tcl (benches/loop.tcl and benches/residual.tcl use its procedures), which first runs the block in a transient from EN rising, START low, for 8 us and gives every node's voltage at its end to the bench as a nodeset. A plain operating point at ss_m40_lv landed in the reference's zero-current state in the startup bench, and on a state with VREG 0.18 V below VREF in the psrr bench, which only ngspice's transient fallback had produced. Every bench that reads an idle state also checks it (benches/state.tcl, and the same check in benches/startup.tcl): VREF must lie within 0.8 to 1.5 V and VREG within 0.05 V of it. The supply bench starts from the disabled state itself, so it needs no seed.

6.2 Loop
--------

The loop bench copies the block's netlist and, in the copy only, breaks it twice: at the follower's gate, and at the pin of the OTA's input pair that takes VREG. Each break gets a series voltage source and a shunt current source, and the two .ac runs of Tian's method give the loop gain from 1 Hz to 1 GHz. A bench current source on VREG sets five loads: the bleed alone (it returns the idle sink's current), the idle state, and 1.5, 2 and 2.5 times the idle follower current. The DC sink matches the running ring within about 20 %, so 2.5 times covers twice the ring's average current.

The follower gate also sets the cascode's gate through an nvt diode, so a break there leaves that path closed. It reads a DC loop gain of about 13 dB and margins 10 to 20 ° higher than the break at the OTA input, where the DC loop gain is about 37 to 40 dB. The row takes the least over both breaks and every load, which is the OTA-input break at the bleed load at tt_125 (68.64 °). The follower-gate break alone gives at least 79.17 ° (ss_125, bleed). tests/loop.test compares the method with the analytic loop gain of a two-pole loop with ideal elements: 58.635 ° at 853.3 kHz both ways.

6.3 Start-up
------------

The settled rail is VREG at the enabled operating point with START low. tests/settle.test checks the post script: a 1 us RC step gives 4.605 us (ln 100 time constants), a flat rail, a rail in the zero-current state and a 5 % tail with a 5 us time constant fail, and steps that settle at 5.01 and 4.99 us read as such. The startup bench runs EN rising from the disabled state only. Power-up with EN tied to VDD and short EN-low pulses after the rail has settled fail the settle row, in runs outside signoff (design review, findings V1 and V5). Both cases stand in signoff/pending (plan:sizing:startup_power_up, plan:sizing:startup_en_glitch).

7 Faults
========

The fault below is planted in a copy of the project by signoff run, and it must fail the row named.

.. list-table::
   :header-rows: 1
   :widths: 16 36 12 36

   * - Fault
     - Patch
     - Must fail
     - Result on the schematic
   * - cout_quarter
     - COUT cut from 7 rows of 15 units to 2 rows of 13 (tests/faults/cout_quarter.patch)
     - psrr
     - Caught: 17.26 dB at ff_m40, 17.71 dB at tt_m40 and 17.96 dB at ss_m40_lv, against 20 dB.

With the full array the least rejection lies near 8 MHz, where COUT already sets it, so a quarter of it fails at the cold corners. At the hot corners the quarter array still gives 25.9 to 28.0 dB.
