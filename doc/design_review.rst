=============================
apuring design review results
=============================

1 Review
========

Before design work, concrete failing cases were worked through the sensing oscillator's architecture ("apuring architecture", sections 2 to 4), starting from the requirements and the architecture alone: headroom, range, stability and start-up at the worst corner, with real loads and parasitics. Ten findings (R1 to R10) remained after merging, and the architecture was then changed without easing any limit. A second round raised four more cases (S1 to S4), each checked here by the shortest simulation that would show it. A third round, on the architecture changed after the second, raised five findings (T1 to T5), entered in section 4. A fourth round assembled the sized parts and raised seven (U1 to U7), entered in section 5. A fifth round, on the plan changed for the rail's start-up mode, raised eleven (V1 to V11), entered in section 6.

The figures quoted for R1 to R10 come from the short ngspice runs of that first round, which are not part of the project and were not repeated here. Each finding below names the test or run that covers it. The sizing report is the output of ``make size``; the figures quoted from it here come from its run of 2026-12-24, and a rerun prints the same tables. Where that test does not exist yet, the row of signoff/pending that stands for it is named instead, and the finding stays open until the test lands.

2 Findings of the first review
==============================

The table lists each finding with its severity (breaks: a binding row or CI fails as planned; risks: it may fail at a corner).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A minimum cross-coupled shifter with buffer draws 7 to 8 uA at ff_m40 and 278 MHz, and a ring of about 5 ns draws 8 to 14 uA, so the block totals 16.8 to 20.4 uA against 15 uA.
     - breaks iq
     - A slow ring of about 20 ns at tt from few stages with long channels, an optional divide-by-two before the shifter, and every part budgeted as C·VDD·f from a simulated cell at ff_m40 and ff_125.
     - The sizing report, tables "Ring candidates", "Chosen ring" and "Targets": five stages at L 4.0 um, 104.7 ns at tt on 1.15 V, draw 3.08 uA at ff_m40 on the reference's 1.215 V against the ring's 4 uA share, and the bias and reference draw 0.759 and 1.081 uA at ff_m40 and ff_125 against 1.7 uA. Table "Current at VDD 1.8 V, running" adds the OTA tail, the cascode-gate bias and the bleed: 7.212 uA at ff_m40 and 6.387 uA at ff_125, counting the architecture's 2.5 uA for the divider, shifter and buffer. Open: plan:sizing:budget, sense_osc:spec:iq.
   * - R2
     - With START low the follower has no load, its phase margin drops to 14 to 19 degrees, and after START the first 64 periods are 6.5 to 10.6 % long.
     - breaks tD
     - An idle load on VREG while START is low and a standing bleed. Timed benches start from the idle operating point. Own rows retrigger (0.1 %) and phase_margin (45 degrees).
     - The sizing report, table "Loop broken at the OTA's VREG input": the least phase margin is 55.1 degrees (ff_125, 0.3 uA load) over tt, ss and ff at -40 and 125 °C, with the bleed alone and with twice the ring's current. The idle load is a DC sink with a standing bleed (table "Idle load against the running ring", 0.255 to 0.398 uA of bleed), chosen because it meets the retrigger target (T4). Open: sense_osc:spec:retrigger, sense_osc:spec:phase_margin.
   * - R3
     - The native follower conducts 0.14 to 0.48 mA with gate and source at VSS, so pulling VREG low in power-down shorts the supply.
     - breaks disabled mode
     - EN low pulls the follower gate to VSS and lets VREG fall. Own row disabled (1 uA).
     - The regulator schematic pulls the follower gate to VSS and opens the OTA tail when EN is low. The disabled current is not part of make size. Open: sense_osc:spec:disabled.
   * - R4
     - The follower's own rejection, 20.6 to 25 dB, sets the PSRR above the loop bandwidth, and a quarter COUT changes the minimum by less than 0.1 dB.
     - risks psrr, breaks the COUT fault
     - An nvt cascode (or a dominant pole at VREG) to reach 26 dB at every corner on the schematic. The fault stays as an entry and is listed as a miss if it does not fail.
     - The sizing report, table "PSRR floor": (gm + gmb + gds)/gds is 14.34 to 16.10 dB for the follower alone and at least 33.70 dB with the nvt cascode (ff_125, VDD 1.62 V), against 26 dB. tests/regulator.test compares the floor from the operating point with an .ac of the follower and cascode at 10 MHz (37.73 dB both, tt, in the run of tests/regulator.test with the committed sizes). COUT is 105 MOS-capacitor units (7 rows of 15, 13.12 pF), the fewest rows that keep the assembled PSRR targets (section 5, U1). Open: sense_osc:spec:psrr. The fault cout_quarter is caught on the schematic (section 7).
   * - R5
     - The stack divided to 1.2 V at tt gives 1.417 V at ss_m40, which leaves the OTA pair 0.08 V and moves the period +1.3 % at VDD 1.62 V.
     - breaks period_vdd
     - VREG about 1.15 V at tt and at most 1.30 V at ss_m40, with the headroom table held by the sizing script at ss_m40 and 1.62 V.
     - The stage bench fixes the rail at 1.15 V (signoff/apuring.toml). The sizing report, table "Targets": VREF is 1.150 V at tt, 27 °C, and 1.2858 V at its highest corner, fs_m40 (not ss_m40, see T1). The sizing report, table "Headroom" at VDD 1.62 V at fs_m40 (VREF's highest corner) and ff_125: the least margin is 0.0543 V (M11, fs_m40), the cascode and follower share 0.337 V, and the OTA output stays 0.235 V below VDD. Open: sense_osc:spec:period_vdd.
   * - R6
     - A ring on a fixed 1.2 V rail misses the residual row (+1.8 °C at 45 °C), while on the falling stack it gives -0.6 °C.
     - risks residual
     - The rail's temperature coefficient is a design variable, the ring and reference are sized together, and the ring is never signed off against a fixed rail.
     - The sizing report, table "Ring on the reference's rail": the chosen ring and reference simulated together over 0 to 90 °C at tt, ss and ff give +0.531, +0.548 and +0.527 °C, within the sizing's target of 0.75 °C (half the specification's 1.5 °C). On a straight rail falling by 1.25 mV/K the same ring gives at most 0.29 °C (table "Two-point residual"). The rest comes from the reference's bow of 0.92 to 1.50 mV below its chord (same table), at about 0.47 °C a millivolt. With res_xhigh_po's card coefficient on R1 and R2 the residual is at most +0.692 °C. Open: sense_osc:spec:residual. The stage rows on a fixed rail judge the stages alone, not the ring's residual.
   * - R7
     - At ss_m40 a 0.66 uA tail slews a 2 pF gate by 1.5 V in 4.5 us, leaving 0.7 us of the 5 us for bias and reference.
     - risks settle
     - A tail of at least 2 uA at -40 °C, or a start-up switch that precharges the gate, with start-up measured from EN.
     - The start-up mode's first phase precharges the follower gate to an lvt threshold below VREF (M48 to M50 in the regulator schematic), so the tail (0.575 uA at ss_m40 and VDD 1.62 V, 16 fingers, table "OTA tail at -40 C") no longer slews it from VSS. The sizing report, table "OTA tail at -40 C": the regulator with the start-up mode, from EN at ss_m40, VDD 1.62 V, START low and a 0.3 uA load, reaches 1 % of VREG at 1.925 us; table "Start-up from EN rising out of the disabled state": the assembled rail at every corner at VDD 1.62 and 1.98 V takes at most 2.936 us (sensing oscillator sizing datasheet, section 6). A larger tail mirrored from NBIAS stopped the reference from starting (plan:sizing:nbias_load). Open for the block: sense_osc:spec:settle.
   * - R8
     - pfet_01v8_lvt has no model below L 0.35 um, so the L 0.15 um fault stops ngspice and cannot fail the residual row.
     - breaks CI as planned
     - The fault fails drc. The residual half is a listed miss.
     - Fault ring_pfet_short in signoff/apuring.toml (drc of the inverter stage). The residual half: plan:fault:ring_pfet_residual.
   * - R9
     - The benches as planned need about 3.9 hours of simulation on one core.
     - breaks the 60 minute CI
     - Timed benches start from the idle operating point, start-up runs with START low, Monte Carlo uses the five-point bench, and pre-extraction and make mc run outside CI.
     - make check prints each stage's time, and .ci/run prints the total.
   * - R10
     - In ngspice, reset after option temp runs at 27 °C again, so a temperature loop can measure one temperature ten times.
     - risks residual
     - The control loop sets the temperature after every reset, and the tempco post script refuses a log whose temperatures are not the ones asked for.
     - The tempco deck sets the temperature after every reset, and benches/residual.tcl checks the analyses against it (section 7). Open: sense_osc:spec:residual.

3 Cases of the second review
============================

Each case was run as the shortest simulation that shows it, with ngspice 45 and the kit's combined models. The decks are in benches/review and run with ``make review``, outside CI, one folder a deck. Parts that are not designed yet were idealised, as the table says. None of these parts is built yet, so each case stands in signoff/pending with the rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case and run
     - Verdict
     - Rule for the design
     - Covered by
   * - S1
     - The startup bench as planned compares VREG with its own mean over 5 to 6 us. On synthetic rails (case1/settle_measure.sp, no device models) a rail that never starts reads 0 us, and so does one stuck at 0.6 V. A 5 % tail with a 5 us time constant reads 3.17 us, while it leaves the 1 % band for the last time at 8.05 us. An RC step of 1 us reads 4.25 us instead of 4.61 us.
     - holds
     - settle_us is the last time within 6 us that VREG is more than 1 % from the enabled, START-low operating point, and the run fails when VREG is outside the band at 6 us. That operating point must lie inside the VREG window that the sizing expects, because the self-biased bias has a zero-current solution that an operating point can return. The post script's cross-checks are a 1 us RC step (4.61 us) and a flat rail, which must fail.
     - sense_osc:spec:settle; the startup bench and its post script (section 7)
   * - S2
     - A divide-by-two that is not reset while START is low starts each run in the state the last run left. With an ideal 20 ns ring and the kit's dfrbp_1 as divider on a 1.15 V rail at tt (case2/divider_state.sp), tD to the 32nd CLK rise is 1250.66 ns after a first run of 40 ring edges and 1270.66 ns after 41, one ring period or 1.60 % apart. Held in reset while START is low, it is 1250.66 ns after both.
     - holds
     - The divider is held in reset while START is low. Its release before the first ring edge is checked at ff_m40, which was not simulated here. The retrigger bench raises START twice in one transient, after stops at an odd and at an even ring count, and compares tD from START.
     - The block places no divide-by-two, because the shifter and buffer draw at most 0.466 uA from VDD at the ring's own rate (section 7), so no divider state carries from one run to the next. The retrigger bench's two starts still check it: sense_osc:spec:retrigger.
   * - S3
     - The undivided lvt stack on an ideal 0.5 uA is 1.593 V at ss_m40, 1.348 V at tt and 1.046 V at ff_125 (case3/stack_*.sp). A nine-stage lvt ring on a fixed rail at ff_125 has its zero temperature coefficient at 0.735 V (case3/ring_ff_fine.sp). VREG of at most 1.30 V at ss_m40 needs a ratio of at most 0.816, and 0.2 V above that point at ff_125 needs at least 0.894, so no ratio serves both. A pfet mirror feeding the stack at ss_m40 and VDD 1.62 V has 0.098 V across it and loses 31 % of its current, and the stack moves 69 mV over the supply range (case3/headroom_ss.sp).
     - holds
     - The reference's spread from ss_m40 to ff_125 stays within 1.30 V over (the ring's zero-coefficient supply at ff_125 plus 0.2 V), 1.39 for this ring, and its source stays saturated at ss_m40 and VDD 1.62 V. A diode with a res_xhigh_po drop met both limits in ngspice (case3/alt_*.sp), but res_xhigh_po showed no temperature coefficient there (case3/res_tc.sp) although its model card gives -2.47e-3 /K. With the card's coefficient on an ideal resistor the drop reaches 1.312 V at ss_m40, so a reference using res_xhigh_po is also checked with that coefficient, or uses res_high_po, whose coefficient ngspice applies.
     - The reference is no longer a divided stack (T1). The sizing report, table "Targets": the highest VREF is 1.2858 V at fs_m40 (met), VREF at ff_125 is 0.9982 V against the ring's zero-coefficient rail of 0.822 V plus 0.2 V (missed by 24 mV), and the least VDS margin at VDD 1.62 V is 0.0541 V at fs_m40 and 0.0781 V at ff_125 (M10 at both). R3, R4 and R5, which set the core current and the PTAT drop, are res_high_po, whose coefficient ngspice applies. R1 and R2 stay res_xhigh_po and only set cascode gates, and the card check runs them as ideal resistors with tc1 = -2.47e-3 /K (the card's -1.47e-3 less 5e-7 times the 2000 ohm sheet) and tc2 = 2.7e-6, which moves the slopes by at most 0.02 mV/K. Open: plan:sizing:vref_window, plan:sizing:resistor_area, plan:sense_osc:reference.
   * - S4
     - The locked corners are all at VDD 1.8 V. With an ideal amplifier holding VREG at 1.15 V and an ideal cascode gate (case4/follower_ss.sp), the nvt cascode and follower both stay saturated at ss_m40 and 1.62 V (0.231 V and 0.239 V at a 1.45 V cascode gate), and the cascoded rejection falls from 41.7 dB to 37.8 dB. At ff_125 and 1.62 V (case4/follower_ff.sp) a follower without a cascode gives 19.5 dB, under the 20 dB limit, and the only cascode gate that serves both corners (1.30 V) leaves the ff_125 cascode 0.086 V.
     - partly holds
     - The cascode gate tracks the nvt VGS rather than a fixed tap of the reference. The sizing script prints both VDS and the rejection at ss_m40 and ff_125 with VDD 1.62 V. psrr, startup, loop and retrigger run at ss_m40 and ff_125 with VDD 1.62 V as rows of the project's own configuration.
     - The cascode gate rides on an nvt diode and a 516 kOhm shift above the follower gate. The sizing report, tables "Headroom" and "PSRR floor": the cascode keeps 0.2155 V at fs_m40 and 0.4418 V at ff_125, both at VDD 1.62 V, and the floor is 35.00 and 33.70 dB at ss_m40 and ff_125 with VDD 1.62 V. Open: plan:sense_osc:supply_low.

4 Findings of the third review
==============================

In the third review the changed architecture ("apuring architecture") and the requirements ("Sensing oscillator brief") went to one fresh review that had no part in the architecture, and each case was worked in ngspice with kit devices and an ideal regulator where stated. The figures in the second column come from that review's decks, which are not part of the project and were not repeated here; the last column names what in the project covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A diode plus a resistor drop carrying the self-biased (PTAT) current rises with temperature: VREF rises by 0.98 mV/K at tt and the ring's residual is meaningless.
     - breaks residual
     - VREF is a scaled CTAT voltage plus a scaled PTAT voltage, two knobs for level and slope, with the headroom corner wherever VREF is highest.
     - The reference schematic: the VGS of M20 (nfet_01v8) through the R4/R5 multiplier with a PTAT current sunk from the tap; the sizing chooses R4 and R5 for 1.15 V and -1.30 mV/K at tt. The sizing report, table "Targets": dVREF/dT is -1.286 to -1.315 mV/K at tt, ss, ff, sf and fs, all below zero, and the highest corner found is fs_m40.
   * - T2
     - The uncascoded bias current moves 0.329 to 0.351 uA over VDD 1.62 to 1.98 V, and VREF with it by 21.5 mV (period +3.40 % and -2.94 %).
     - breaks period_vdd
     - Cascoded bias and reference sources; VREF's own change over 1.62 to 1.98 V at most 3 mV at every corner, the regulator taking the rest of the budget.
     - The sizing report, tables "VREF change over VDD 1.62 to 1.98 V" and "Targets": at most 0.370 mV (sf_m40) over tt, ss, ff, sf and fs at -40 and 125 °C. The ring's sensitivity at tt is -1.80 /V, so the 1 % row allows 5.5 mV of rail in all, not the architecture's 6.4 mV. The sizing report, table "DC line": the loop and VREF together move VREG by at most 3.764 mV (ss_m40) against 6.4 mV; table "Line", which times the ring on the assembled rail, gives at most -0.862 % of period (sf_m40), where the ring's sensitivity is about -2.41 /V. Open for the block: sense_osc:spec:period_vdd.
   * - T3
     - The reference's output resistance of about 1.72 MΩ with 1 pF on VREF reaches 1 % at 9.5 us at ss_m40.
     - risks settle
     - No filter capacitor on the high-impedance node; VREF's 1 % time at ss_m40 bounded with the bias start-up included.
     - The sizing report, table "Start-up": 1 % of VREF from EN rising at ss_m40 with 50 fF on VREF, 1.852 us at VDD 1.8 V and 2.092 us at 1.62 V, within the 5 us start-up budget. The block with the regulator: sense_osc:spec:settle.
   * - T4
     - An idle sink scaled by the PTAT bias gives 4.36 uA at ff_m40 where the ring draws 6.66 uA; the first 32 periods are off by +0.76 % at ff_m40 and -0.49 % at ss_125.
     - breaks retrigger
     - The idle load is a replica ring with a replica of the divider's load, running on VREG while START is low.
     - The sizing report, table "Retrigger": with the regulator, reference and ring from EN, 6 us of idle settling and START rising, the first 32 periods against periods 200 to 231 are off by at most -0.0449 % with the replica ring and -0.0947 % with the DC sink, at ff_m40, tt, ss_125 and ff_125. The DC sink meets the target at ff_m40, tt and ss_125, so it is the idle load, although its idle current differs from the running ring's by +17.24 % to -16.58 % (plan:sizing:sink_tracking). Open: sense_osc:spec:retrigger.
   * - T5
     - With a replica ring, START 1 ns after the operating point gave -6.3 % at ff_m40 and -4.9 % at tt; after 6 us of idle settling, -0.003 %, +0.018 % and -0.001 %.
     - breaks every timed bench as planned
     - Every timed bench starts from the settled idle state, with the replica's start not resting on numerical noise; the regulator sizing compares a DC drive-replica sink.
     - The DC sink keeps a true DC idle state. The retrigger runs of the sizing report settle for 6 us with an .ic on the replica and refuse a rail that moves more than 1 mV in the last microsecond before START. Open: sense_osc:spec:retrigger.

5 Findings of the fourth review
===============================

In the fourth review the sized rail (the make size run before the VREF filter was added) was assembled from its part schematics outside the project, with kit devices, as the block will wire it: the reference, the regulator, the idle sink and the ring, EN high and START low. Its decks are not part of the project and were not repeated here, and the figures in the second column are that review's. The sizing report named in the last column is the make size run of 2026-12-24 that chose the start-up timer; a rerun prints the same tables.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The reference, regulator and idle sink, .ac from VDD to VREG: the least PSRR from DC to 10 MHz is 1.4 to 8.5 dB near 2.2 to 2.5 MHz at every corner, against 20 dB. VREF itself rejects VDD by only 11 to 13 dB at 1 MHz, and the loop copies it onto VREG up to its crossover. The sizing's floor table held the follower and cascode gates at their operating point and left VREF out.
     - breaks psrr
     - A low-pass filter between VREF and the OTA: R3 in res_xhigh_po and a MOS-capacitor array twin to VSS, inside the regulator schematic. make size chooses COUT as the fewest rows of 15 that keep 26 dB and 30 dB at 1 kHz, and then the filter's corner as the highest that keeps them, each with the least area for its corner; the PSRR figure is the assembled .ac's least from 1 Hz to 10 MHz.
     - The sizing report, tables "COUT candidates" and "VREF filter candidates": 7 rows (13.12 pF) and a 160 kHz corner (R3 135 um, 0.996 MOhm, and 2 by 4 units, 1.00 pF). Table "PSRR, .ac from VDD to VREG" (runs rail/psrr), tt at 27 °C and every process at -40 and 125 °C, VDD 1.62, 1.8 and 1.98 V, EN tied and quiet: least 26.42 dB (fs_m40, VDD 1.62 V, EN tied, 0.22 MHz), least at 1 kHz 34.57 dB. Table "PSRR cross-check" (run rail/ripple): a 10 mV ripple at 1 MHz on VDD gives 31.64 dB at tt against 31.64 dB from the .ac. tests/rail.test, psrr-transient, repeats that comparison on the committed sizes in CI. Open for the block: sense_osc:spec:psrr.
   * - U2
     - The sized ring on a fixed rail with START at 1.62 and 1.98 V against 1.80 V: +0.205 % and -0.138 % of period at ss_m40, with the sign of the VREG term.
     - degrades period_vdd
     - START passes two inverters on VREG (inv_stage twins, W 0.42 and 0.84 um, L 1 um) in the ring schematic, so the NAND's START input swings between VSS and VREG. At L 0.35 um the buffer leaked 0.56 uA at ff, 125 °C with START low (an operating point on a 1.0 V rail), and 0.02 uA at L 1 um.
     - The sizing report, table "Line" (runs rail/running_*): the assembled rail, EN tied to VDD and START rising to VDD's level from the idle state, mean period after 4 us at VDD 1.62, 1.8 and 1.98 V. With the input pair at L 1 um the worst change was -1.129 % (sf_m40, candidates' runs), beyond the specification's 1 %, because the OTA's offset follows VDD through the drains of the VREF input device and the load's output device; make size now chooses the pair's length (table "OTA input pair length candidates"), 3 um, and the worst change is -0.862 % (sf_m40) against the sizing's 0.9 % (plan:sizing:tail_choice). Open for the block: sense_osc:spec:period_vdd.
   * - U3
     - Reference, regulator, idle sink and ring from EN at ss_m40 and VDD 1.62 V, START low: VREG last leaves its 1 % band at 4.47 us, half a microsecond from the limit.
     - degrades settle
     - A start-up mode that precharges the follower gate at EN; the sizing holds the assembled start-up to 4 us.
     - The sizing report, table "Start-up from EN rising out of the disabled state" (runs rail/startup), every part connected, START low, every corner at VDD 1.62 and 1.98 V, kit and card resistors: at most 2.616 us (ff_125, card, VDD 1.98 V) and 2.074 us at ss_m40, and 2.936 us with the offset source (ff_125), against the sizing's 4.0 us. Before the start-up mode the same rail took 8.115 us at ss_m40 with VDD 1.62 V. Open for the block: sense_osc:spec:settle.
   * - U4
     - Precharging the filter from VREG hands the OTA's offset (3 sigma 14.7 mV at ff_125, VDD 1.62 V) to the rail, decaying with the filter's time constant.
     - breaks settle
     - Two phases of a start-up timer: C_f precharged from VREG while the OTA reads VREF, then joined to VREF through a switch across R_f while the OTA reads the filter node.
     - The sizing report, table "OTA offset" (runs rail/tables_offset, 30 mismatch samples at ff_125 and fs_m40, VDD 1.62 V): +6.321 mV mean and 3.789 mV sigma at ff_125, -2.905 and 3.287 mV at fs_m40. The start-up table's plus and minus rows put 11.367 mV (3 sigma at ff_125) in series with the OTA's VREF input at both corners: the step at the first phase change reaches -13.887 mV (fs_m40), and VREG is within 1 % at 2.936 us at worst and within 0.395 mV of its rail at 5 us.
   * - U5
     - The first conversion 5 us after EN runs on the handover's tail: about 0.6 % of period with the systematic offset at ff_125.
     - breaks retrigger
     - The two phases of U4, and VREG's error at 5 us held to 0.556 mV.
     - The sizing report, table "Start-up from EN rising out of the disabled state": VREG's error at 5 us after EN against its settled rail is at most 0.5477 mV (sf_m40, VDD 1.62 V, kit resistors) over every corner, both supplies, both kinds of resistor and the offset rows, against 0.556 mV; table "EN again": at most 0.4894 mV. The margin is 8 uV (plan:sizing:tail_choice). Open for the block: sense_osc:spec:retrigger.
   * - U6
     - ngspice gives a res_xhigh_po strip the same value at -40, 27 and 125 °C, while the card's coefficients give 1.178 and 0.784 times; the filter's corner is 1.28 times higher at 125 °C.
     - degrades psrr and settle
     - The filter's figures are also run with every res_xhigh_po an ideal resistor carrying the card's coefficients.
     - The sizing report, tables "COUT candidates" and "VREF filter candidates", which choose on the kit's and the card's runs together, and table "PSRR with every res_xhigh_po an ideal resistor carrying the card's coefficients" (runs rail/card): least 26.52 dB (ff_m40, VDD 1.62 V, EN tied, 7.1 MHz), 34.50 dB at 1 kHz. The timer's R4 and R5 are res_xhigh_po and run with the card's coefficients in the card rows of table "Start-up from EN rising out of the disabled state": the second phase ends between 2.148 us (fs_125) and 4.402 us (sf_m40) from EN, against 2.782 to 3.773 us on the kit's resistors, and every target is met. The resistors' process corners are not run (plan:sizing:resistor_corners).
   * - U7
     - A 20 kHz corner with 2.4 MOhm needs 3.33 pF (617 um2), which left nothing of the capacitor line of the area table for the compensation capacitor.
     - degrades area
     - The filter's resistor and capacitor are sized lines of their own, with the corner chosen as the highest that keeps the PSRR target.
     - The sizing report, table "Area": the compensation and filter capacitors take 463.0 um2 against the area budget's 700 um2 (apuring architecture, section 2.5), and R1 to R3 take 293.6 um2 against 500 um2. Open for the block: sense_osc:spec:area.

6 Findings of the fifth review
==============================

The start-up mode changed the plan (apuring architecture, section 2.2), so the requirements and the changed plan, with a short description of the scheme as drawn, went to one fresh review that had no part in either. It worked short ngspice probes with kit devices, some with ideal stand-ins for parts that the plan does not size, and reasoned the rest; its decks are not part of the project and were not repeated here. Findings V1 and V5 were then run on the assembled schematics outside make size (decks not committed), on the netlists of the make size run of 2026-12-24 before M47 was narrowed and the R2 bypass moved to t1, with those two changes applied by hand. The table lists each finding with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - EN tied to VDD, or high before VDD rises: the timer's reset pfet never conducts, so the timer starts in its end state and the rail comes up on the filter's slow path.
     - degrades settle
     - Not fixed. A timer whose capacitor charges from VSS (the state every capacitor has after power-up) would run on power-up too.
     - The assembled rail with EN tied to VDD and VDD ramped from 0 to 1.62 V never entered the first phase. VREG came within 1 % of its settled value 5.4 us after a 1 us ramp at ff_125 and 9.8 us at ss_m40, 10.1 us at sf_m40; after a 10 us ramp 9.2 us at ss_m40 and 10.1 us at sf_m40. With EN tied the supply's ramp is the enable, so the case fails the settle row. Open: plan:sizing:startup_power_up.
   * - V2
     - The offset charge on C_f drains through VREF's output resistance, so a linear model (1.7 MOhm, 0.2 pF on VREF) left 1.1 to 5 mV at 5 us.
     - breaks retrigger
     - None beyond the scheme: the first-conversion error is a figure of make size at every corner.
     - The sizing report, table "Start-up from EN rising out of the disabled state": VREG's error at 5 us after EN against the settled rail, at every corner at VDD 1.62 and 1.98 V, kit and card resistors, and with the offset source: at most 0.5477 mV (U5).
   * - V3
     - The timer's RC ramp crosses a plain inverter's threshold at about 0.5 mV/ns, so 20 to 50 mV of 100 MHz ripple on VDD toggled t1 5 to 15 times in the review's probe (assumed sizes).
     - risks settle
     - Not fixed. A Schmitt trigger or a latch set by the timer and cleared by EN.
     - Not run on the drawn timer. Open: plan:sizing:startup_timer_noise, plan:sense_osc:aggressor.
   * - V4
     - The kit's resistor corners move res_xhigh_po by about 15 % and the MIM capacitors too; hh at -40 °C with the card's coefficient puts the timer's end near 3 us and ll at 125 °C shortens the second phase to about 0.66 us (reasoned).
     - risks settle
     - The timer's phase times are a column of make size's start-up table at every corner, so their spread is known; the resistor corners are not run.
     - Open: plan:sizing:resistor_corners.
   * - V5
     - EN low for less than the timer's reset time: the reset pfet does not bring the timer's capacitor back to VDD, while M23 empties VREF within nanoseconds, so the reference restarts under a shortened first phase, or under none once the timer has ended.
     - degrades settle
     - Not fixed in the circuit. The sensing oscillator datasheet, section 4, asks for EN low for at least 1 us.
     - EN low for 10 ns in the first phase, VDD 1.62 V: VREG came within 1 % of its settled value 8.11 us (ss_m40) and 8.77 us (sf_m40) after EN rose again, against the 4 us of the EN-again table; 1.11 to 2.00 us at ff_125, fs_m40 and tt. With EN low for 50 ns in the first phase every one of those five corners took at most 2.40 us. After a settled rail, with the timer at its end, EN-low pulses of 10 to 50 ns fail the settle row at ss, -40 °C, at VDD 1.62 V and 1.8 V, and narrowly at tt, in runs on the block's schematic outside signoff (decks not committed). The make size table "EN again" holds EN low for 1 us. Open: plan:sizing:startup_en_glitch.
   * - V6
     - ngspice applies no coefficient to res_xhigh_po; if the reference used it, VREF and the core current would be off by -22 to +17 % over temperature.
     - risks residual
     - The reference's R3 to R5 are res_high_po, whose coefficient ngspice applies (section 8 of this document), and every res_xhigh_po of the reference and the regulator, the timer's R4 and R5 too, is run again as an ideal resistor with the card's coefficients.
     - The sizing report, the card rows of tables "Start-up from EN rising out of the disabled state" and "EN again", and table "Ring on the reference" for the residual with the card's coefficient.
   * - V7
     - The 8 um kick pfet leaks up to 0.51 uA at ff, 125 °C and 1.98 V with 1.48 V across it (review's probe of one device), which would bend VREF's temperature curve.
     - risks residual
     - None: the drawn kick has VREF on its gate and pgate on its source, so it does not sit off with 1.48 V across it.
     - The sizing report, table "Targets" of the reference, rerun with the 8 um kick: VREF at ff_125 moved from 0.9983 to 0.9982 V, the worst line from 0.367 to 0.370 mV and the residual by at most 0.001 °C against the run with the 1 um kick.
   * - V8
     - A conversion started before the rail settles, or a reference that starts late, runs across the phase changes; nothing tells the user when the rail is ready.
     - risks retrigger
     - The specification's first conversion starts 5 us after EN; the datasheet will state that START before then is not specified.
     - Open: plan:sense_osc:datasheet, sense_osc:spec:retrigger.
   * - V9
     - As the tail boost's switch turns off, its source node couples through the L 4 um device's gate capacitance onto VREF; the review estimated about 2 mV at the filter node (reasoned).
     - risks settle
     - None beyond the scheme.
     - The error at 5 us in the sizing report's table "Start-up from EN rising out of the disabled state" holds every such step.
   * - V10
     - Charge injection of the switch across R_f: 0.03 to 0.57 mV in the review's probe with ideal capacitors, at worst at sf, 125 °C and 1.98 V.
     - risks retrigger
     - M47, the pfet of that switch, is W 0.42 um, not 1 um. With the R2 bypass moved to t1 it brought the worst first-conversion error of the failing points of the previous make size run from +0.941 to +0.427 mV (card ff_m40, VDD 1.98 V).
     - The sizing report, table "Start-up from EN rising out of the disabled state", step at the second phase change and error at 5 us at every corner.
   * - V11
     - The start-up parts' current with EN low, and rows the targets leave out: a ready output, recovery after a brown-out, break-before-make between S_pre and S_join.
     - risks disabled
     - None yet.
     - An operating point of the assembled rail with EN low at VDD 1.98 V, on the same netlists as V1 and V5, drew 0.520 uA at ff_125, 0.355 uA at fs_125 and 0.003 uA at tt at 27 °C, against the 1 uA of the disabled row; VREG floats at 0.39 to 0.49 V because the native follower conducts with its gate at VSS. Open: sense_osc:spec:disabled. A brown-out with EN high is the power-up case of V1. S_pre and S_join are driven from t1 and t1_b through buffers and were not checked for overlap (plan:sizing:startup_switch_overlap).


7 Runs on the block's schematic
===============================

The parts were wired into the block (xschem/sense_osc.sch) with a clock part of squaring inverters, a level shifter and a buffer, and signoff/sense_osc.toml judges the block on that schematic at the seven locked corners and at ss_m40_lv and ff_125_lv (VDD 1.62 V). The table names the runs that now cover thirteen findings. Each figure comes from ``signoff run signoff/sense_osc.toml`` of 2026-12-25 on the schematic (sensing oscillator datasheet, section 5). No row is judged after extraction yet.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - Run
     - Result
   * - R2
     - The loop bench: Tian's method with the loop broken at the follower gate and at the OTA's VREG input, at the bleed alone, the idle state and 1.5, 2 and 2.5 times the idle follower current. The retrigger bench is not written yet.
     - At least 68.64 degrees (tt_125, bleed, OTA-input break) against 45. The follower-gate break alone reads at least 79.17 degrees, because the cascode's gate follows that node and keeps a second path closed. Open: sense_osc:spec:retrigger.
   * - R3
     - The disabled bench, an operating point with EN and START low.
     - At most 0.473 uA (ff_125) against 1 uA. The first run gave 4.35 uA there, because VREG floats at 0.45 V and left both of the shifter's pull-downs part on; the shifter's foot is now switched by EN. With the foot alone the latch's state was left to the operating point, and one state left the CLK buffer half on (0.84 uA); the shifter's output is now held at VDD while EN is low.
   * - R4
     - The psrr bench, .ac from 1 Hz to 10 MHz with EN tied and from a quiet source; the fault cout_quarter (COUT at 26 of its 105 units) on the same bench; the psrr_check bench, which compares the .ac at 1 MHz with a ripple transient with the ring running at tt.
     - At least 26.82 dB (ss_m40_lv) against 20 dB. With a quarter COUT it falls to 17.26 dB at ff_m40, so the fault is caught at the cold corners. The ripple transient reads 0.23 dB more than the .ac.
   * - R7
     - The startup bench at every corner, EN rising from the disabled state with START low.
     - At most 2.998 us (ff_125) against 5 us; 1.607 us at ss_m40 and 1.617 us at tt_m40.
   * - S1
     - The startup bench's post script, benches/startup.tcl, against the enabled operating point, which must lie in the sizing's window; tests/settle.test.
     - The RC step of 1 us reads 4.605 us, and the flat rail, the zero-current state and the 5 % tail with a 5 us time constant fail. A plain operating point landed in the zero-current state at ss_m40_lv, so the bench takes its operating point from a start-up transient (benches/seeded.tcl).
   * - S4
     - Every bench of the block at ss_m40_lv and ff_125_lv.
     - PSRR 26.82 and 27.62 dB, margin 76.50 and 71.84 degrees, settle 2.023 and 2.885 us, ripple 0.261 and 0.560 %, retrigger -0.062 and +0.102 %. Open: plan:sense_osc:supply_low, sense_osc:spec:retrigger/schematic.
   * - T3
     - The startup bench at ss_m40 and ss_m40_lv, with the reference's own start-up inside it.
     - 1.607 and 2.023 us against 5 us.
   * - R6
     - The tempco bench: the block, reference and ring together, tD/32 at 0 to 90 °C in 10 °C steps and at 45 °C at tt, ss_125 and ff_m40, and the two-point residual.
     - +0.627, +0.616 and +0.664 °C, each at 40 °C, against 1.5 °C. With mismatch, 40 samples at tt give 1.003 °C at 3 sigma against 2 °C.
   * - R10
     - benches/residual.tcl checks that every analysis of the tempco runs ran at the temperature asked, in order; tests/residual.test holds logs whose temperatures repeat or differ.
     - Both logs fail. The tempco deck sets option temp after every reset.
   * - S2
     - The retrigger bench: a first START from the idle operating point, a second after a stop at 34 rising CLK edges and a third after a stop at 35, all against periods 200 to 231 of the third run.
     - No divider is placed, so the stops leave the ring in one state; the three starts agree within 0.01 % at every corner (sensing oscillator datasheet, section 5.2).
   * - T1
     - The tempco bench's idle state at each temperature, printed with the periods.
     - VREF falls from 1.1862 V at 0 °C to 1.0692 V at 90 °C at tt, -1.30 mV/K, and the period rises by 36.8 %.
   * - T2
     - The line bench: tD/32 at VDD 1.62, 1.80 and 1.98 V at every corner.
     - At most +0.421 % (ss_m40, 1.62 V) against 1 %.
   * - T4
     - The retrigger bench at every corner with the DC sink as idle load, and the first conversion 5 us after EN.
     - The retriggered starts read -0.065 to +0.099 %, within 0.1 %, but the first conversion at ff_125_lv reads +0.102 %. Open: sense_osc:spec:retrigger/schematic.

8 Choices the sizing made
=========================

The NAND stage was compared with input A next to VSS (as first drawn) and next to Y. At tt on 1.15 V the five-stage ring at the chosen sizes runs 117.25 ns with A next to VSS and 104.71 ns with A next to Y (sizing report, table "NAND input order"), so the ring schematic uses the A-next-to-Y stage; the sign-off rows nand_threshold_y, ring_period_y and ring_current_y judge that stage.

The reference's resistors were first all res_xhigh_po, 1204 um² in all. ngspice 45 applies no temperature coefficient to that card's behavioural body resistor, so the sizing also ran the reference on ideal resistors with the card's coefficient. The second review quoted the card's coefficient as -2.47e-3 /K. The card gives -1.47e-3 less 5e-7 times the sheet resistance, which is -2.47e-3 at the nominal 2000 ohm per square, and the card check uses that value. With it the core current rose faster than PTAT, the slope fell to -1.02 to -1.05 mV/K and the ring's residual rose to +2.296 °C in the make size run of 2026-12-24 on that design, beyond the specification's 1.5 °C. R3, R4 and R5 are therefore res_high_po, whose coefficient (+0.514e-3 /K) ngspice applies, and the kit's models and the card now agree within 0.15 °C. Their 6197 um of strip take 7286 um² with R1 and R2, against the architecture's 3000 um² (plan:sizing:resistor_area).

The rail's bow, not its slope, set the residual of the first reference, whose VGS device M20 was nfet_01v8_lvt (W 16 um, L 1 um). That reference bowed 2.13 to 2.98 mV below its chord and the ring's residual was +1.046 to +1.358 °C in the make size run of 2026-12-24 before the change. A DC temperature sweep of the reference netlist at tt, run outside make size (its deck is not committed), split the bow at tt into about 1.8 mV from M20's VGS and 0.8 mV from the core current's own bow. In the same sweeps, a wider lvt M20 (64 um) or a longer one lowered the VGS bow but needed more PTAT drop and so kept 2.7 to 3.3 mV in all. Larger core devices (W 16 um, L 2 um) flattened the bow over process but left tt at -40 °C in the zero-current state. An nfet_01v8 of the same size gave the least bow (1.1 to 1.7 mV), a tighter slope spread and a lower highest VREF, so M20 is now nfet_01v8, and the ring's residual came within the sizing's target. The architecture's lvt device for the VGS is thereby replaced.

The reference's choice of R4 and R5 is a damped Newton search. A step that lands in the core's zero-current state (VREF outside 0.8 to 1.5 V) is halved back toward the last good pair, which the standard-threshold M20 needed on the way from the lvt design's lengths. The change to res_high_po was started from lengths found by the same search outside make size, because a damped step covers only 30 % of a length.
