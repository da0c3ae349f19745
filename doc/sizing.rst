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

The sizing's target is 0.75 °C, half the specification's 1.5 °C, and it is met both ways. VREF at ff_125 misses its bound by 24 mV, and the resistors take more than the plan's area for them. Both stand as open items of the sizing.

4 Regulator
===========

An nfet_01v8 pair (W 4 um, L 1 um a side, placed as the matched pair twin in two interdigitated fingers of 2 um a side with a dummy at each end) with a pfet_01v8_lvt mirror load (W 8 um, L 4 um a side, placed as the mirror twin in four fingers of 2 um a side with end dummies) drives the gate of an nfet_03v3_nvt follower (W 4 um, L 0.5 um) under an nvt cascode (W 10 um, L 0.5 um). The cascode gate sits on an nvt diode and a 516 kOhm res_xhigh_po shift above the follower gate, so that it tracks the nvt VGS. The tail copies 24 fingers of the reference core's unit device with a cascode on NCASC. The follower gate carries 1.5 pF of MOS capacitors (the MOS capacitor array twin, 3 rows by 4 gates) with a 405 kOhm zero, and VREG carries 15 pF (the array twin, 8 rows by 15 gates of nfet_01v8 W 6 um, L 2.5 um). EN low opens the tail and pulls the follower gate to VSS. make size chooses the tail among 16, 24, 32 and 40 fingers as the one that settles first within the OTA's 3 uA budget. The other sizes are fixed.

The regulator's figures are given in the table below, from the same make size run.

=================================================  ===============  ====================  =======
Figure                                             Value            Target                Verdict
=================================================  ===============  ====================  =======
least VDS margin at VDD 1.62 V (M11, fs_m40)       0.0543 V         above 0 V             met
cascode plus follower VDS at VDD 1.62 V (fs_m40)   0.338 V          at least 0.3 V        met
OTA output below VDD at VDD 1.62 V (fs_m40)        0.236 V          at least 0.15 V       met
PSRR floor with cascode (ff_125, VDD 1.62 V)       33.69 dB         at least 26 dB        met
VREG change over VDD 1.62 to 1.98 V (ss_m40)       4.752 mV         at most 6.4 mV        met
phase margin (ff_125, 0.3 uA load)                 59.0 degrees     at least 45 degrees   met
VREG 1 % time from EN (ss_m40, VDD 1.62 V)         3.663 us         at most 5 us          met
OTA tail current (ff_125)                          1.049 uA         at most 3 uA          met
=================================================  ===============  ====================  =======

The pair and the load keep their total widths and lengths as twins, but each finger is 2 um wide where the bare devices were one finger of 4 um (pair) and 8 um (load), the fingers carry the twins' drain areas, and each side has end dummies whose gate, drain and source are on the common source. Against the make size run just before the twins were placed, the DC line's worst (ss_m40) went from 4.423 to 4.752 mV, the VREF input device's drain at fs_m40 and VDD 1.62 V from 1.105 to 1.130 V, the least phase margin from 58.5 to 59.0 degrees, the low-frequency loop gain down by up to 1.0 dB (ff_125, bleed only) and the 1 % time from EN from 3.649 to 3.663 us; the PSRR floor moved by 0.01 dB. The DC line's move of 7 % is more than numerical noise. It was not isolated by a separate run; the dummies carry no current, so the narrower fingers, which the model evaluates at a different width, are the likely cause. Every target is still met.

5 Idle load
===========

While START is low a DC sink holds the regulator's load near the running ring's. It is two stacks of five nfet_01v8_lvt at the ring's nfet size (W 0.42 um, L 4 um) with their gates on VREG, switched off when START rises, beside a standing bleed copied from the reference core. A replica ring was also sized and simulated, and make size keeps the replica unless the DC sink meets the retrigger target at ff_m40, tt and ss_125, which it does. One inverter at the ring's sizes stands in for the divider's input on the ring's output, which lengthens the period at tt from 104.71 ns to 118.22 ns.

The retrigger error is given in the table below, the first 32 periods after START against periods 200 to 231.

=======  ===========  ==========
Corner   Replica %    DC sink %
=======  ===========  ==========
ff_m40   -0.0314      -0.0542
tt       -0.0059      -0.0022
ss_125   -0.0135      +0.0280
ff_125   -0.0044      +0.0518
=======  ===========  ==========

The target is 0.1 %. The DC sink's idle current differs from the running ring's by +16.12 % at ff_m40 and -18.54 % at ff_125, but VREG's mean over the first 32 periods stays within 0.33 mV of its steady mean (shift column of the retrigger table in the sizing report).

6 Current
=========

The block's current while running is given in the table below. The divider, shifter and buffer are not designed, so the plan's budget stands in for them.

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

