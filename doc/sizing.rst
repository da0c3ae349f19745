===================================
Sensing oscillator sizing datasheet
===================================

1 Ring
======

The ring is one NAND stage and four inverter stages of nfet_01v8_lvt and pfet_01v8_lvt on VREG. The sizing estimates each candidate's stage delay from operating-point charges and drive currents, corrected by one calibration transient, and keeps the fastest candidate whose current at ff_m40 stays within 85 % of the ring's 4 uA share. The least stage count whose period at tt is at least 20 ns is then used. The figures below come from the make size run of 2026-12-24 (sizing report).

The chosen sizes are given in the table below.

=====================  =============  ============================================
Item                   Value          Note
=====================  =============  ============================================
stages                 5              one NAND, four inverters
L                      4.0 um         every device
inverter nfet W        0.42 um
inverter pfet W        0.84 um
NAND nfet and pfet W   0.84 um
NAND input A           next to Y      104.71 ns against 117.25 ns next to VSS
=====================  =============  ============================================

The ring's period and current at two points are given in the table below, with the prediction of the sizing against a transient of the same ring.

=========  ======  ============  ============  ==========
Corner     Rail V  Predicted ns  Transient ns  Current uA
=========  ======  ============  ============  ==========
tt 27 C    1.150   108.10        104.71        1.92
ff -40 C   1.217   72.10         69.60         3.10
=========  ======  ============  ============  ==========

The period's sensitivity to the rail at tt is -1.80 /V, so 1 % of period is 5.5 mV of VREG. On a straight rail the ring's two-point residual over 0 to 90 °C is least near a slope of -1.30 mV/K, which the reference is sized for. The ring's period at ff and 125 °C has no temperature coefficient on a rail of 0.822 V.

2 Reference
===========

The reference is a cascoded K = 8 PTAT core with pfet_01v8 mirrors, an EN switch set and a start-up kick. VREF is the VGS of M20 (nfet_01v8, W 16 um in four fingers, L 1 um) multiplied by 1 + R4/R5, plus the drop of a PTAT current that M21 and M22 sink from the tap through R4. R4 and R5 are the two knobs that set level and slope. They are chosen for 1.15 V and -1.30 mV/K at tt, 27 °C, giving lengths of 3134.0 um and 2590.5 um of res_high_po_0p35. The core resistor R3 is res_high_po too, so that ngspice applies the temperature coefficient of every resistor that sets VREF. R1 and R2 only bias cascode gates and are res_xhigh_po.

The start-up kick (M15, W 8 um) pulls the core's pfet gate until VREF rises above it. C4, a MIM capacitor of about 125 fF across R4, makes the VGS multiplier's divider a compensated one, so that VREF does not overshoot while M20's gate charges through R4 and R5, and M23 discharges VREF while EN is low, so that a new EN starts the reference as the first one does.

The figures of the chosen reference are given in the table below, from the make size run of 2026-12-24 that chose the start-up timer (sizing report).

===================================================  ================  ================  =======
Figure                                               Value             Target            Verdict
===================================================  ================  ================  =======
dVREF/dT over 0 to 90 C, tt ss ff sf fs              -1.286 to -1.315  below 0 mV/K      met
VREF at its highest corner (fs_m40)                  1.2858 V          at most 1.30 V    met
VREF at ff_125                                       0.9982 V          at least 1.022 V  miss
VREF change over VDD 1.62 to 1.98 V, worst (sf_m40)  0.370 mV          at most 3 mV      met
least VDS margin at VDD 1.62 V (M10, fs_m40)         0.0541 V          above 0 V         met
VREF 1 % time from EN, ss_m40, VDD 1.62 V            1.953 us          within 5 us       met
bias and reference current, worst (ss_125)           1.190 uA          at most 1.7 uA    met
current with EN low, VDD 1.98 V, worst (sf_125)      0.0004 uA         at most 0.1 uA    met
resistor area                                        7286 um2          at most 3000 um2  miss
===================================================  ================  ================  =======

3 Ring on the reference
=======================

The ring was simulated on a rail equal to VREF at each temperature of 0 to 90 °C in 10 °C steps. Its two-point residual is given in the table below with the kit's models, and with R1 and R2 replaced by ideal resistors carrying the res_xhigh_po card's temperature coefficient (-2.47e-3 /K), which ngspice 45 does not apply to the kit's resistor.

=======  ==============  ========  ===============  =========
Process  Kit residual C  Kit bow   Card residual C  Card bow
=======  ==============  ========  ===============  =========
tt       +0.531          -1.22 mV  +0.676           -1.41 mV
ss       +0.548          -0.92 mV  +0.691           -1.11 mV
ff       +0.526          -1.50 mV  +0.683           -1.70 mV
=======  ==============  ========  ===============  =========

The sizing's target is 0.75 °C, half the specification's 1.5 °C, and it is met both ways. VREF at ff_125 misses its bound by 24 mV, and the resistors take more than the area budget (apuring architecture, section 2.5) for them. Both stand as open items of the sizing.

4 Regulator
===========

An nfet_01v8 pair (W 4 um a side, placed as the matched pair twin in two interdigitated fingers of 2 um a side with a dummy at each end) with a pfet_01v8_lvt mirror load (W 8 um, L 4 um a side, placed as the mirror twin in four fingers of 2 um a side with end dummies) drives the gate of an nfet_03v3_nvt follower (W 4 um, L 0.5 um) under an nvt cascode (W 10 um, L 0.5 um). The cascode gate sits on an nvt diode and a 516 kOhm res_xhigh_po shift above the follower gate, so that it tracks the nvt VGS. The tail copies 16 fingers of the reference core's unit device with a cascode on NCASC. The follower gate carries 1.5 pF of MOS capacitors (the MOS capacitor array twin, 3 rows by 4 gates) with a 405 kOhm zero, and VREG carries COUT, an array of nfet_01v8 gates (W 6 um, L 2.5 um) in rows of 15. VREF reaches the pair through a low-pass filter, R3 in res_xhigh_po and a MOS capacitor array to VSS (section 5), and a start-up mode of two timed phases brings the rail up from EN (section 6). EN low opens the tail and pulls the follower gate to VSS.

make size chooses, in this order, the tail among 16, 24, 32 and 40 fingers as the one that settles first within the OTA's 3 uA budget (the regulator with the start-up mode in place and the OTA on VREF directly), the pair's length among 1, 2, 3 and 4 um as the shortest whose assembled line (section 5) stays within 0.9 % at the -40 °C corners, COUT as the fewest rows that keep the assembled PSRR targets, the filter's corner, and last the start-up timer (section 6). It chose 16 fingers, L 3 um and 7 rows (13.12 pF). With the follower gate precharged the tail no longer sets the start-up: 16 to 32 fingers settle within 2.078 to 2.322 us at ss_m40 and VDD 1.62 V, and 16 settles first. The compensation, the cascode-gate shift and the start-up mode's switches, precharge, boost and R2 bypass are fixed values from exploratory runs (plan:sizing:regulator_fixed).

The regulator's figures are given in the table below, from the make size run of 2026-12-24 that chose the start-up timer (sizing report).

===================================================  ============  ===================  =======
Figure                                               Value         Target               Verdict
===================================================  ============  ===================  =======
least VDS margin at VDD 1.62 V (M11, fs_m40)         0.0543 V      above 0 V            met
cascode plus follower VDS at VDD 1.62 V (fs_m40)     0.337 V       at least 0.3 V       met
OTA output below VDD at VDD 1.62 V (fs_m40)          0.235 V       at least 0.15 V      met
PSRR floor with cascode (ff_125, VDD 1.62 V)         33.70 dB      at least 26 dB       met
VREG change over VDD 1.62 to 1.98 V (ss_m40)         3.764 mV      at most 6.4 mV       met
phase margin (ff_125, 0.3 uA load)                   55.1 degrees  at least 45 degrees  met
VREG 1 % time from EN, OTA on VREF (ss_m40, 1.62 V)  1.925 us      at most 5 us         met
OTA tail current (ff_125)                            0.701 uA      at most 3 uA         met
compensation and filter capacitors                   463.0 um2     at most 700 um2      met
resistors R1 to R3                                   293.6 um2     at most 500 um2      met
===================================================  ============  ===================  =======

The start-up parts (section 6) take 943.2 um2 more, in a line of the sizing's area table that the architecture's area table does not have; it comes out of the tile's 2500 um2 margin.

The DC line's own period column in the sizing report converts the rail's change at the ring's tt sensitivity (-1.80 /V). The ring is more sensitive at the cold corners (-0.862 % for 3.583 mV at sf_m40 in the line table of section 5, about -2.41 /V), so that line, which times the ring itself on the assembled rail, is the figure that counts. With the pair at L 1 um it was -1.129 % at sf_m40 (table "OTA input pair length candidates"), beyond the specification's 1 %. The OTA's offset moves with VDD because the drain of the VREF input device and the source of the load's output device both follow VDD while their twins sit at the follower gate; a longer pair lowers the input device's output conductance, and L 3 um brought the worst change to -0.861 % in the candidates' runs. The smaller tail of 16 fingers moved it from -0.813 % (24 fingers, the run before the start-up mode) to -0.862 %.

The pair and the load keep their total widths and lengths as twins, but each finger is 2 um wide where the bare devices were one finger of 4 um (pair) and 8 um (load), the fingers carry the twins' drain areas, and each side has end dummies whose gate, drain and source are on the common source. In the make size run with the twins placed (before the VREF filter, the START buffer and the choice of the pair's length), against the run just before them, the DC line's worst (ss_m40) went from 4.423 to 4.752 mV, the VREF input device's drain at fs_m40 and VDD 1.62 V from 1.105 to 1.130 V, the least phase margin from 58.5 to 59.0 degrees, the low-frequency loop gain down by up to 1.0 dB (ff_125, bleed only) and the 1 % time from EN from 3.649 to 3.663 us; the PSRR floor moved by 0.01 dB. The DC line's move of 7 % is more than numerical noise. It was not isolated by a separate run; the dummies carry no current, so the narrower fingers, which the model evaluates at a different width, are the likely cause.

5 Assembled rail
================

The reference, the regulator with its filter, the idle sink and the ring with its START buffer are netlisted from their schematics and wired as the block wires them. Every operating point of these runs is checked to be the enabled state: VREF between 0.8 and 1.5 V, VREG within 50 mV of it, the filter node within 5 mV of it, and the reference core, the OTA tail and the follower each above 0.05, 0.1 and 0.1 uA, because the self-biased core has a zero-current state.

The PSRR is the .ac from VDD to VREG with START low, read from 1 Hz, which stands for DC, to 10 MHz at 20 points a decade, at tt at 27 °C and every process at -40 and 125 °C, at VDD 1.62, 1.8 and 1.98 V, with EN tied to VDD and from a quiet source. The same runs are repeated with every res_xhigh_po of the reference and the regulator an ideal resistor carrying the card's coefficients (1.178 times the 27 °C value at -40 °C, 0.784 times at 125 °C), because ngspice applies none to that card. COUT and the filter are chosen on runs at 1.62 and 1.98 V with EN tied, kit and card together: COUT as the fewest rows of 15 that keep at least 26 dB and 30 dB at 1 kHz with the filter at its lowest candidate corner, and then the filter as the highest corner that keeps them, each candidate corner drawn with the least area (R3 against the array's units). The candidates are given in the table below.

===========================================  ======================================  =======
Candidate                                    Figure                                  Verdict
===========================================  ======================================  =======
pair L 1 um                                  worst line -1.129 % (sf_m40)            MISS
pair L 2 um                                  worst line -0.995 % (sf_m40)            MISS
pair L 3 um                                  worst line -0.861 % (sf_m40)            met
pair L 4 um                                  worst line -0.797 % (sf_m40)            met
COUT 6 x 15, 11.25 pF, 2083 um2              least 24.92 dB (card_ff_m40_1.62_tied)  MISS
COUT 7 x 15, 13.12 pF, 2431 um2              least 26.38 dB (card_ff_m40_1.62_tied)  met
COUT 8 x 15, 15.00 pF, 2778 um2              least 27.67 dB (card_ff_m40_1.62_tied)  met
filter 400 kHz: R3 108.0 um, 2 x 2, 214 um2  least 23.17 dB (kit_fs_m40_1.62_tied)   MISS
filter 250 kHz: R3 115.0 um, 2 x 3, 267 um2  least 24.89 dB (kit_fs_m40_1.62_tied)   MISS
filter 160 kHz: R3 135.0 um, 2 x 4, 337 um2  least 26.42 dB (kit_fs_m40_1.62_tied)   met
filter 100 kHz: R3 192.0 um, 3 x 3, 422 um2  least 26.47 dB (card_ff_m40_1.62_tied)  met
filter 63 kHz: R3 228.5 um, 3 x 4, 532 um2   least 26.41 dB (card_ff_m40_1.62_tied)  met
filter 40 kHz: R3 287.5 um, 3 x 5, 669 um2   least 26.38 dB (card_ff_m40_1.62_tied)  met
===========================================  ======================================  =======

The chosen pair is L 3 um, COUT 7 rows of 15 (13.12 pF) and the 160 kHz filter (R3 135 um, 0.996 MOhm, and 2 by 4 units, 1.00 pF). The 1 kHz rejection is 34.49 dB at its least for every COUT and filter candidate.

The least PSRR of each corner over the three supplies and both EN modes is given in the table below; every least falls at VDD 1.62 V with EN tied.

======  ============  ======  ============  =============  ======
Corner  Kit least dB  at MHz  Kit 1 kHz dB  Card least dB  at MHz
======  ============  ======  ============  =============  ======
tt_27   27.96         0.224   40.51         -              -
tt_m40  27.41         0.224   38.54         27.25          7.079
tt_125  27.69         0.224   41.32         28.90          0.282
ss_m40  26.82         0.224   36.43         28.11          7.079
ss_125  27.77         0.251   41.05         28.93          0.282
ff_m40  27.58         0.200   39.52         26.52          7.079
ff_125  27.59         0.224   41.40         28.89          0.251
sf_m40  27.02         0.200   38.65         27.38          7.079
sf_125  27.30         0.224   40.87         28.56          0.251
fs_m40  26.42         0.224   34.57         26.79          6.310
fs_125  28.03         0.251   41.55         29.24          0.316
======  ============  ======  ============  =============  ======

The least is 26.42 dB on the kit's resistors (fs_m40) and 26.52 dB with the card's coefficients (ff_m40), against the sizing's 26 dB (the specification's 20 dB with room for extraction), and 34.50 dB at 1 kHz against 30 dB. The least falls near 0.4 to 1 MHz, where VREF's ripple passes the filter inside the loop's bandwidth, or near 8 MHz, where COUT sets it (COUT candidates of 6 rows miss there); the chosen filter is the highest corner that keeps the first above 26 dB.

The operating-point floor of the follower and cascode, the regulator's own figure before the filter, is 33.79 dB at its least and stays as a column of the table. As a second simulation of the .ac, a 10 mV ripple at 1 MHz on VDD (EN tied) in a transient at tt gave 0.2618 mV on VREG, 31.64 dB, against 31.64 dB from the .ac at 1 MHz (run rail/ripple). tests/rail.test repeats that comparison in CI on the committed sizes.

The line runs the rail with EN tied to VDD and START rising to VDD's level from the idle state, as 1.8 V logic drives it, and times the ring's own period after 4 us, at 1.62, 1.8 and 1.98 V. A run whose halves differ in mean period by more than 0.05 % is refused as unsettled. The change against the 1.8 V period is given in the table below.

======  ==============  ===============  ========
Corner  VREG change mV  Period 1.8 V ns  Change %
======  ==============  ===============  ========
tt_m40  +3.447          78.769           -0.666
tt_125  +2.908          143.866          -0.490
ss_m40  +3.708          89.956           -0.735
ss_125  +2.958          161.922          -0.514
ff_m40  +3.310          70.761           -0.626
ff_125  +2.910          130.021          -0.479
sf_m40  +3.583          100.251          -0.862
sf_125  +3.049          163.400          -0.590
fs_m40  +3.772          69.612           -0.649
fs_125  +2.852          135.711          -0.454
======  ==============  ===============  ========

The worst is -0.862 % at sf_m40, where the ring is most sensitive to its rail; it was -1.129 % with the pair at L 1 um (table "OTA input pair length candidates").

The target is 0.9 %: the specification's 1 % less 0.1 % kept for extraction, which adds capacitance but moves no DC figure, so the room covers a change of the ring's own sensitivity by about a tenth.

6 Start-up mode
===============

The VREF filter's time constant is about a microsecond and its capacitor would load VREF's high-impedance node while the reference starts, so the rail has a start-up mode of two phases, timed by two RC stages that EN starts. Each stage holds its capacitor array at VDD through a pfet while EN is low and discharges it through a res_xhigh_po strip when EN rises (R4 with 2 by 5 MOS-capacitor units, then R5 with 2 by 3 units), so the timer draws nothing once its capacitors are empty. An inverter and two buffers on each stage give t1 and t2.

The phases are given in the table below.

=========================  ============================================================================
Phase                      Switches
=========================  ============================================================================
first (t1 low)             the filter's array (node cf) is precharged from VREG and the OTA reads VREF through R3 alone; M50 precharges the follower gate to an lvt threshold below VREF; M51 and M52 add tail current gated by VREF; R6 (100 kOhm) bypasses R2, so that the compensation array charges with the gate
second (t1 high, t2 low)   cf leaves VREG and joins the filter node, and M46 and M47 short R3, so that VREF removes the OTA's offset from cf; the R2 bypass opens, and the tail boost fades over about a microsecond
end (t2 high)              the short across R3 opens; only its charge injection remains
=========================  ============================================================================

make size chooses R4 and R5 as the first of the pairs 280 and 200 um, 310 and 220 um, 250 and 180 um, and 280 and 170 um whose start-up set meets every target, or else the pair with the fewest misses. The set is every corner at VDD 1.62 and 1.98 V, on the kit's resistors and again with every res_xhigh_po of the reference and the regulator, R4 and R5 included, an ideal resistor carrying the card's coefficients, and the offset runs below. The first pair, 280 and 200 um (2.065 and 1.475 MOhm), met them all. Every run starts from the operating point with EN low and is judged against the settled rail of the same corner, supply and resistors with EN high, whose operating point is checked to be the enabled one (section 5) with the timer in its end state (t1 and t2 at least 0.9 VDD).

The OTA's offset is sampled at the corners where it is largest, with the kit's mismatch models, as given in the table below (runs rail/tables_offset, 30 samples, seeds 1 to 30, VDD 1.62 V).

======  ========  ========
Corner  Mean mV   Sigma mV
======  ========  ========
ff_125  +6.321    3.789
fs_m40  -2.905    3.287
======  ========  ========

The offset runs place a source of +11.367 and -11.367 mV (3 sigma at ff_125) in series with the OTA's VREF input at ff_125 and fs_m40, VDD 1.62 V.

The start-up figures over the set are given in the table below for each corner, from the make size run of 2026-12-24 that chose the timer (runs rail/startup, sizing report table "Start-up from EN rising out of the disabled state"). The phase ends are from EN over both supplies and both kinds of resistor, the step is VREG's largest at a phase change, the 1 % time is the last time VREG leaves its 1 % band, and the error is VREG's at 5 us after EN, when the first conversion starts.

=======  ===========  ===========  =======  ========  ==========  =========
Corner   t1 us        t2 us        Step mV  1 % us    Error mV    Verdict
=======  ===========  ===========  =======  ========  ==========  =========
tt_27    2.24 - 2.29  3.20 - 3.27  7.24     1.558     -0.1495     met
tt_m40   2.35 - 2.85  3.36 - 4.10  6.53     1.935     -0.2558     met
tt_125   1.62 - 2.11  2.33 - 3.01  10.16    1.702     -0.1619     met
ss_m40   2.32 - 2.83  3.32 - 4.06  7.93     2.074     -0.3278     met
ss_125   1.60 - 2.06  2.29 - 2.97  9.10     1.109     -0.1979     met
ff_m40   2.37 - 2.88  3.39 - 4.12  9.57     1.958     +0.4681     met
ff_125   1.64 - 2.14  2.35 - 3.07  10.31    2.616     -0.1803     met
sf_m40   2.51 - 3.07  3.59 - 4.40  6.63     2.379     -0.5477     met
sf_125   1.74 - 2.28  2.49 - 3.26  8.30     1.530     -0.2916     met
fs_m40   2.20 - 2.64  3.14 - 3.79  9.79     2.351     +0.2633     met
fs_125   1.50 - 1.94  2.15 - 2.79  10.72    1.578     -0.1402     met
=======  ===========  ===========  =======  ========  ==========  =========

The targets are 4.0 us for the 1 % time, the specification's 5 us less 1 us kept for extraction, and 0.556 mV for the error, 0.1 % of the period at the ring's sensitivity. The offset runs are given in the table below (same run).

================  =========  =========  =======  ==========  =========
Run               Step 1 mV  Step 2 mV  1 % us   Error mV    Verdict
================  =========  =========  =======  ==========  =========
ff_125, +3 sigma  +9.117     -6.255     2.936    -0.0687     met
ff_125, -3 sigma  -5.715     -5.394     1.612    -0.1916     met
fs_m40, +3 sigma  +12.026    -0.459     1.970    -0.1434     met
fs_m40, -3 sigma  -13.887    +0.393     2.471    -0.3950     met
================  =========  =========  =======  ==========  =========

The worst 1 % time is 2.936 us (ff_125 with +3 sigma of offset). The largest error is -0.5477 mV at sf_m40 and VDD 1.62 V on the kit's resistors, within the 0.556 mV target by 8 uV, so extraction must not slow the second phase's settling. It comes from VREG still rising toward the rail at 5 us, not from the step at the second phase change (-0.056 mV there). The step at the second phase change is largest (-9.57 mV) at ff_m40 and VDD 1.98 V, where the short's pfet injects most charge; with M47 at W 1 um and the R2 bypass opened at t2, that corner's card run left +0.941 mV at 5 us in the make size run before the change, and M47 is therefore W 0.42 um.

EN low for 1 us and high again is given in the table below (runs rail/again, VDD 1.62 V), in the first phase, in the second and after the timer's end, each from EN's second rise.

================  ========  ========  =======  ==========  =========
Run               t1 us     t2 us     1 % us   Error mV    Verdict
================  ========  ========  =======  ==========  =========
sf_m40, first     2.631     3.775     2.281    -0.4729     met
sf_m40, second    2.628     3.774     2.294    -0.4894     met
sf_m40, end       2.628     3.774     2.293    -0.4841     met
ff_125, first     2.135     3.066     2.896    -0.1220     met
ff_125, second    2.123     3.041     2.871    -0.1252     met
ff_125, end       2.123     3.041     2.871    -0.1234     met
================  ========  ========  =======  ==========  =========

The regulator alone, with the OTA on VREF directly and the gate precharged, reaches 1 % of VREG at 1.925 us at ss_m40 and VDD 1.62 V with a 0.3 uA load (section 4), against 3.733 us with the tail alone slewing the gate before the mode existed. The PSRR, loop, line, current and retrigger tables of sections 4, 5 and 7 were run with the start-up parts in place and the timer in its end state.

The resistors' process corners (hh and ll) are not run, so the timer's phases are known over temperature and the card's coefficients but not over the sheet resistance's spread (plan:sizing:resistor_corners). Power-up with EN tied to VDD, and EN low for less than the timer's reset, were run only outside make size (design review, V1 and V5).

7 Idle load
===========

While START is low a DC sink holds the regulator's load near the running ring's. It is two stacks of five nfet_01v8_lvt at the ring's nfet size (W 0.42 um, L 4 um) with their gates on VREG, switched off when START rises, beside a standing bleed copied from the reference core. A replica ring was also sized and simulated, and make size keeps the replica unless the DC sink meets the retrigger target at ff_m40, tt and ss_125, which it does. One inverter at the ring's sizes stands in for the divider's input on the ring's output, which lengthens the period at tt from 104.71 ns to 119.81 ns (table "Idle load against the running ring"; the START buffer drives the NAND's START nfet from VREG, not from 1.8 V, which adds about 1.6 ns of that).

The retrigger error is given in the table below, the first 32 periods after START against periods 200 to 231.

=======  ===========  ==========
Corner   Replica %    DC sink %
=======  ===========  ==========
ff_m40   -0.0411      -0.0947
tt       -0.0405      -0.0164
ss_125   -0.0162      +0.0347
ff_125   -0.0449      +0.0661
=======  ===========  ==========

The target is 0.1 %. The DC sink's idle current differs from the running ring's by +17.24 % at ff_m40 and -16.58 % at ff_125, and VREG's mean over the first 32 periods stays within 0.50 mV of its steady mean (shift column of the retrigger table in the sizing report). The errors grew with the tail of 16 fingers (section 4), whose loop is slower: at ff_m40 the DC sink's was -0.0667 % with 24 fingers, so it now meets the target by 0.005 %.

8 Current
=========

The block's current while running is given in the table below. The divider, shifter and buffer are not designed, so the architecture's budget stands in for them.

===========================  ======  ======
Part                         ff_m40  ff_125
===========================  ======  ======
ring                         3.078   1.552
bias and reference           0.759   1.081
OTA tail                     0.484   0.701
cascode gate bias            0.136   0.191
bleed                        0.255   0.362
divider, shifter and buffer  2.500   2.500
total                        7.212   6.387
===========================  ======  ======

The specification allows 15 uA, of which 3.5 uA is kept as margin.

