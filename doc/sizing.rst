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

The figures of the chosen reference are given in the table below.

===================================================  ================  ================  =======
Figure                                               Value             Target            Verdict
===================================================  ================  ================  =======
dVREF/dT over 0 to 90 C, tt ss ff sf fs              -1.286 to -1.315  below 0 mV/K      met
VREF at its highest corner (fs_m40)                  1.2858 V          at most 1.30 V    met
VREF at ff_125                                       0.9983 V          at least 1.022 V  miss
VREF change over VDD 1.62 to 1.98 V, worst (sf_m40)  0.367 mV          at most 3 mV      met
least VDS margin at VDD 1.62 V (M10, fs_m40)         0.0541 V          above 0 V         met
VREF 1 % time from EN, ss_m40, VDD 1.62 V            2.092 us          within 5 us       met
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
ss       +0.548          -0.92 mV  +0.692           -1.11 mV
ff       +0.527          -1.50 mV  +0.683           -1.70 mV
=======  ==============  ========  ===============  =========

The sizing's target is 0.75 °C, half the specification's 1.5 °C, and it is met both ways. VREF at ff_125 misses its bound by 24 mV, and the resistors take more than the area budget (apuring architecture, section 2.5) for them. Both stand as open items of the sizing.

4 Regulator
===========

An nfet_01v8 pair (W 4 um a side, placed as the matched pair twin in two interdigitated fingers of 2 um a side with a dummy at each end) with a pfet_01v8_lvt mirror load (W 8 um, L 4 um a side, placed as the mirror twin in four fingers of 2 um a side with end dummies) drives the gate of an nfet_03v3_nvt follower (W 4 um, L 0.5 um) under an nvt cascode (W 10 um, L 0.5 um). The cascode gate sits on an nvt diode and a 516 kOhm res_xhigh_po shift above the follower gate, so that it tracks the nvt VGS. The tail copies 24 fingers of the reference core's unit device with a cascode on NCASC. The follower gate carries 1.5 pF of MOS capacitors (the MOS capacitor array twin, 3 rows by 4 gates) with a 405 kOhm zero, and VREG carries COUT, an array of nfet_01v8 gates (W 6 um, L 2.5 um) in rows of 15. VREF reaches the pair through a low-pass filter, R3 in res_xhigh_po and a MOS capacitor array to VSS (section 5). EN low opens the tail and pulls the follower gate to VSS.

make size chooses, in this order, the tail among 16, 24, 32 and 40 fingers as the one that settles first within the OTA's 3 uA budget (with the OTA on VREF directly), the pair's length among 1, 2, 3 and 4 um as the shortest whose assembled line (section 5) stays within 0.9 % at the -40 °C corners, COUT as the fewest rows that keep the assembled PSRR targets, and the filter's corner. It chose 24 fingers, L 3 um and 7 rows (13.12 pF). The compensation and the cascode-gate shift are fixed values from exploratory runs (plan:sizing:regulator_fixed).

The regulator's figures are given in the table below, from the make size run of 2026-12-24 that chose the pair's length, COUT and the filter (sizing report).

===================================================  ============  ===================  =======
Figure                                               Value         Target               Verdict
===================================================  ============  ===================  =======
least VDS margin at VDD 1.62 V (M11, fs_m40)         0.0543 V      above 0 V            met
cascode plus follower VDS at VDD 1.62 V (fs_m40)     0.337 V       at least 0.3 V       met
OTA output below VDD at VDD 1.62 V (fs_m40)          0.235 V       at least 0.15 V      met
PSRR floor with cascode (ff_125, VDD 1.62 V)         33.71 dB      at least 26 dB       met
VREG change over VDD 1.62 to 1.98 V (fs_m40)         3.645 mV      at most 6.4 mV       met
phase margin (ff_125, 0.3 uA load)                   58.4 degrees  at least 45 degrees  met
VREG 1 % time from EN, OTA on VREF (ss_m40, 1.62 V)  3.733 us      at most 5 us         met
OTA tail current (ff_125)                            1.049 uA      at most 3 uA         met
compensation and filter capacitors                   463.0 um2     at most 700 um2      met
resistors R1 to R3                                   293.6 um2     at most 500 um2      met
===================================================  ============  ===================  =======

The DC line's own period column in the sizing report converts the rail's change at the ring's tt sensitivity (-1.80 /V). The ring is more sensitive at the cold corners (-0.813 % for 3.381 mV at sf_m40 in the line table of section 5, about -2.40 /V), so that line, which times the ring itself on the assembled rail, is the figure that counts. With the pair at L 1 um it was -1.099 % at sf_m40 (table "OTA input pair length candidates"), beyond the specification's 1 %. The OTA's offset moves with VDD because the drain of the VREF input device and the source of the load's output device both follow VDD while their twins sit at the follower gate; a longer pair lowers the input device's output conductance, and L 3 um brought the worst change to -0.813 %.

The pair and the load keep their total widths and lengths as twins, but each finger is 2 um wide where the bare devices were one finger of 4 um (pair) and 8 um (load), the fingers carry the twins' drain areas, and each side has end dummies whose gate, drain and source are on the common source. In the make size run with the twins placed (before the VREF filter, the START buffer and the choice of the pair's length), against the run just before them, the DC line's worst (ss_m40) went from 4.423 to 4.752 mV, the VREF input device's drain at fs_m40 and VDD 1.62 V from 1.105 to 1.130 V, the least phase margin from 58.5 to 59.0 degrees, the low-frequency loop gain down by up to 1.0 dB (ff_125, bleed only) and the 1 % time from EN from 3.649 to 3.663 us; the PSRR floor moved by 0.01 dB. The DC line's move of 7 % is more than numerical noise. It was not isolated by a separate run; the dummies carry no current, so the narrower fingers, which the model evaluates at a different width, are the likely cause.

5 Assembled rail
================

The reference, the regulator with its filter, the idle sink and the ring with its START buffer are netlisted from their schematics and wired as the block wires them. Every operating point of these runs is checked to be the enabled state: VREF between 0.8 and 1.5 V, VREG within 50 mV of it, the filter node within 5 mV of it, and the reference core, the OTA tail and the follower each above 0.05, 0.1 and 0.1 uA, because the self-biased core has a zero-current state.

The PSRR is the .ac from VDD to VREG with START low, read from 1 Hz, which stands for DC, to 10 MHz at 20 points a decade, at tt at 27 °C and every process at -40 and 125 °C, at VDD 1.62, 1.8 and 1.98 V, with EN tied to VDD and from a quiet source. The same runs are repeated with every res_xhigh_po of the reference and the regulator an ideal resistor carrying the card's coefficients (1.178 times the 27 °C value at -40 °C, 0.784 times at 125 °C), because ngspice applies none to that card. COUT and the filter are chosen on runs at 1.62 and 1.98 V with EN tied, kit and card together: COUT as the fewest rows of 15 that keep at least 26 dB and 30 dB at 1 kHz with the filter at its lowest candidate corner, and then the filter as the highest corner that keeps them, each candidate corner drawn with the least area (R3 against the array's units). The candidates are given in the table below.

===========================================  ======================================  =======
Candidate                                    Figure                                  Verdict
===========================================  ======================================  =======
pair L 1 um                                  worst line -1.099 % (sf_m40)            MISS
pair L 2 um                                  worst line -0.946 % (sf_m40)            MISS
pair L 3 um                                  worst line -0.813 % (sf_m40)            met
pair L 4 um                                  worst line -0.753 % (sf_m40)            met
COUT 6 x 15, 11.25 pF, 2083 um2              least 25.41 dB (card_ff_m40_1.62_tied)  MISS
COUT 7 x 15, 13.12 pF, 2431 um2              least 26.90 dB (card_ff_m40_1.62_tied)  met
COUT 8 x 15, 15.00 pF, 2778 um2              least 28.23 dB (card_ff_m40_1.62_tied)  met
filter 400 kHz: R3 108.0 um, 2 x 2, 214 um2  least 21.30 dB (kit_fs_m40_1.62_tied)   MISS
filter 250 kHz: R3 115.0 um, 2 x 3, 267 um2  least 23.96 dB (kit_fs_m40_1.62_tied)   MISS
filter 160 kHz: R3 135.0 um, 2 x 4, 337 um2  least 26.05 dB (kit_fs_m40_1.62_tied)   met
filter 100 kHz: R3 192.0 um, 3 x 3, 422 um2  least 26.93 dB (card_ff_m40_1.62_tied)  met
filter 63 kHz: R3 228.5 um, 3 x 4, 532 um2   least 26.91 dB (card_ff_m40_1.62_tied)  met
filter 40 kHz: R3 287.5 um, 3 x 5, 669 um2   least 26.90 dB (card_ff_m40_1.62_tied)  met
===========================================  ======================================  =======

The chosen pair is L 3 um, COUT 7 rows of 15 (13.12 pF) and the 160 kHz filter (R3 135 um, 0.996 MOhm, and 2 by 4 units, 1.00 pF). The 1 kHz rejection is 34.25 dB at its least for every COUT and filter candidate.

The least PSRR of each corner over the three supplies and both EN modes is given in the table below; every least falls at VDD 1.62 V with EN tied.

======  ============  ======  ============  =============  ======
Corner  Kit least dB  at MHz  Kit 1 kHz dB  Card least dB  at MHz
======  ============  ======  ============  =============  ======
tt_27   28.13         0.562   40.98         -              -
tt_m40  27.59         0.562   38.79         27.79          7.943
tt_125  27.83         0.447   41.91         29.38          0.501
ss_m40  26.86         0.794   36.45         28.79          7.943
ss_125  28.00         0.501   41.61         29.51          0.562
ff_m40  27.79         0.447   39.91         26.96          7.943
ff_125  27.64         0.447   41.97         29.25          0.501
sf_m40  27.38         0.355   39.04         28.02          7.943
sf_125  27.57         0.398   41.45         29.17          0.447
fs_m40  26.05         0.891   34.27         27.34          7.079
fs_125  27.98         0.562   42.10         29.50          0.562
======  ============  ======  ============  =============  ======

The least is 26.05 dB on the kit's resistors (fs_m40) and 26.96 dB with the card's coefficients (ff_m40), against the sizing's 26 dB (the specification's 20 dB with room for extraction), and 34.25 dB at 1 kHz against 30 dB. The least falls near 0.4 to 1 MHz, where VREF's ripple passes the filter inside the loop's bandwidth, or near 8 MHz, where COUT sets it (COUT candidates of 6 rows miss there); the chosen filter is the highest corner that keeps the first above 26 dB.

The operating-point floor of the follower and cascode, the regulator's own figure before this change, is 33.88 dB at its least and stays as a column of the table. As a second simulation of the .ac, a 10 mV ripple at 1 MHz on VDD (EN tied) in a transient at tt gave 0.3598 mV on VREG, 28.88 dB, against 28.88 dB from the .ac at 1 MHz (run rail/ripple). tests/rail.test repeats that comparison in CI on the committed sizes.

The assembled start-up from EN, with the filter in place and no start-up mode yet, is given in the table below (START low, VDD 1.62 V, against the settled rail of the same circuit).

=======  ===============  =========
Corner   1 % time         Limit
=======  ===============  =========
ss_m40   8.115 us         5 us
fs_m40   6.696 us         5 us
=======  ===============  =========

Both miss: the filter's capacitor sits behind R3 on VREF's high-impedance node while the reference starts (T3), and the OTA follows the filter node with its 1 us time constant. The start-up mode of the apuring architecture (section 2.2, two phases and a timer) is not built yet (plan:sizing:startup_mode).

The line runs the rail with EN tied to VDD and START rising to VDD's level from the idle state, as 1.8 V logic drives it, and times the ring's own period after 4 us, at 1.62, 1.8 and 1.98 V. A run whose halves differ in mean period by more than 0.05 % is refused as unsettled. The change against the 1.8 V period is given in the table below.

======  ==============  ===============  ========
Corner  VREG change mV  Period 1.8 V ns  Change %
======  ==============  ===============  ========
tt_m40  +3.266          78.779           -0.632
tt_125  +2.705          143.983          -0.456
ss_m40  +3.544          89.953           -0.703
ss_125  +2.754          162.023          -0.479
ff_m40  +3.127          70.783           -0.592
ff_125  +2.711          130.179          -0.447
sf_m40  +3.381          100.264          -0.813
sf_125  +2.839          163.541          -0.550
fs_m40  +3.678          69.624           -0.634
fs_125  +2.658          135.931          -0.424
======  ==============  ===============  ========

The worst is -0.813 % at sf_m40, where the ring is most sensitive to its rail; it was -1.099 % with the pair at L 1 um (table "OTA input pair length candidates").

The target is 0.9 %: the specification's 1 % less 0.1 % kept for extraction, which adds capacitance but moves no DC figure, so the room covers a change of the ring's own sensitivity by about a tenth.

6 Idle load
===========

While START is low a DC sink holds the regulator's load near the running ring's. It is two stacks of five nfet_01v8_lvt at the ring's nfet size (W 0.42 um, L 4 um) with their gates on VREG, switched off when START rises, beside a standing bleed copied from the reference core. A replica ring was also sized and simulated, and make size keeps the replica unless the DC sink meets the retrigger target at ff_m40, tt and ss_125, which it does. One inverter at the ring's sizes stands in for the divider's input on the ring's output, which lengthens the period at tt from 104.71 ns to 119.81 ns (table "Idle load against the running ring"; the START buffer drives the NAND's START nfet from VREG, not from 1.8 V, which adds about 1.6 ns of that).

The retrigger error is given in the table below, the first 32 periods after START against periods 200 to 231.

=======  ===========  ==========
Corner   Replica %    DC sink %
=======  ===========  ==========
ff_m40   -0.0343      -0.0667
tt       -0.0329      -0.0123
ss_125   -0.0121      +0.0219
ff_125   -0.0213      +0.0429
=======  ===========  ==========

The target is 0.1 %. The DC sink's idle current differs from the running ring's by +17.24 % at ff_m40 and -16.58 % at ff_125, but VREG's mean over the first 32 periods stays within 0.35 mV of its steady mean (shift column of the retrigger table in the sizing report).

7 Current
=========

The block's current while running is given in the table below. The divider, shifter and buffer are not designed, so the architecture's budget stands in for them.

===========================  ======  ======
Part                         ff_m40  ff_125
===========================  ======  ======
ring                         3.078   1.552
bias and reference           0.759   1.081
OTA tail                     0.725   1.049
cascode gate bias            0.136   0.191
bleed                        0.255   0.362
divider, shifter and buffer  2.500   2.500
total                        7.452   6.735
===========================  ======  ======

The specification allows 15 uA, of which 3.5 uA is kept as margin.

