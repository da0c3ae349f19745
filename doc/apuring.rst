===========================
apuring primitive datasheet
===========================

1 Description
=============

apuring draws SKY130 (sky130A) layout cells from Tcl procedures in Magic. Each procedure draws one cell into the current edit cell, takes its sizes as options, and checks every option before it paints anything, so a bad call stops with a Tcl error and leaves the cell empty. Coordinates are in microns on the 5 nm grid, and every port is labelled on metal1 in the cell's top level. Each cell has an xschem schematic and symbol of the same name in xschem/apuring.

The library is loaded in Magic with ``package require apuring`` once lib/ is on auto_path.

2 Ring stages
=============

2.1 Template
------------

The inverter and NAND stages share one template, so that stages of any size abut in a row with their rails, taps and pins in line. Gates run vertically, the nfet row sits above the VSS rail and the pfet row below the VREG rail. The p-tap and n-tap strips under the rails are part of every stage, so the stages need no ring for their bodies. The n-well reaches both side edges and merges between abutted stages.

The template's rows are given in the table below (all in um, from the cell's lower edge).

=====================  ============  =========================================
Item                   Value         Note
=====================  ============  =========================================
cell height            5.900         every stage
VSS rail, metal1       0 to 0.48     p-tap under it
VREG rail, metal1      5.42 to 5.90  n-tap under it
nfet row               0.73          up to wn 1.5
pin row, centre        2.53          A, START and Y
pfet row               3.17          up to wp 2.0
side margin            0.18          n-well enclosure of the pfet diffusion
=====================  ============  =========================================

A is a metal1 pin on the left edge and Y one on the right edge, both on the pin row, so that the Y of one stage lands on the A of the next when they abut. Where the nfet and pfet lengths differ, the drain contacts follow the longer gate and the shorter device has a longer drain diffusion.

2.2 inv_stage
-------------

``apuring::inv_stage -wn W -wp W -ln L -lp L`` draws one nfet_01v8_lvt and one pfet_01v8_lvt and returns the cell's width. ``apuring::inv_stage_name`` gives the cell name for the same options.

The ports are listed in this table, in the cell's port order.

=======  =========  ===========================
Port     Direction  Function
=======  =========  ===========================
A        input      ring input, left edge
Y        output     ring output, right edge
VREG     supply     regulated rail, pfet bodies
VSS      supply     ground, nfet bodies
=======  =========  ===========================

2.3 nand_stage
--------------

``apuring::nand_stage -wn W -wp W -ln L -lp L`` draws a NAND2 whose nfet stack has A next to VSS and START next to Y, with both pfets in parallel. START is a metal1 pin inside the cell, on the pin row. It is driven from 1.8 V logic, which the thin-oxide gates tolerate. The ports are A, START, Y, VREG and VSS, in that order.

2.4 Option limits
-----------------

Each option must be on the 5 nm grid and within the limits in this table. Values outside stop the procedure with an error that names the option.

=======  =======  =======  ==============================================
Option   Least    Most     Reason
=======  =======  =======  ==============================================
wn       0.42     1.5      kit model minimum, template nfet row
wp       0.42     2.0      kit model minimum, template pfet row
ln       0.15     20       nfet_01v8_lvt model range
lp       0.35     20       pfet_01v8_lvt model range (no model below 0.35)
=======  =======  =======  ==============================================

3 Tap ring
==========

``apuring::tap_ring -type p|n -box {x1 y1 x2 y2} -port NAME ?-width W?`` draws a closed p-tap or n-tap ring around the box, with licon, local interconnect, mcon and metal1 all round, labels the port on the metal1 ring's lower left corner, and returns the ring's outer box. The box is kept clear: the tap of a p-tap ring, or the n-well of an n-tap ring, starts on its edge. The n-tap ring sits in an n-well band of at least 0.84 um.

The options are limited as in this table.

=======  =================================  ============================================
Option   Limit                              Reason
=======  =================================  ============================================
type     p or n
box      at least 1.0 um each way (p),      n-well spacing across the box
         1.27 um (n), on the 5 nm grid
width    0.25 to 5.0 um, on a 0.01 um grid  contact enclosure; centred contacts
port     a plain net name                   the label
=======  =================================  ============================================

4 Sign-off instances
====================

The sign-off instances are listed in layout/instances.tcl, drawn by layout/signoff_cells.tcl, and judged by ``signoff run signoff/apuring.toml``. The stage sizes are starting values toward a slow ring of about 20 ns at tt from few stages with long channels. A schematic ring of the NAND stage and four inverter stages at these sizes, without wiring, runs at 23.1 ns and draws 4.9 uA at tt, 27 °C and 1.15 V (benches/review/stage/ring_start.sp, run by ``make review``). As a check, 2k·tp with k = 5 and the stage bench's delay at tt (2211 ps, section 4.1) gives 22.1 ns, within 5 % of the ring, whose NAND stage is slower than an inverter. The sizing scripts will move these sizes.

The instances are listed in this table.

=================================  ==========  ============================  ==========
Cell                               Procedure   Sizes (um)                    Area (um2)
=================================  ==========  ============================  ==========
inv_stage_n0p42x1p8_p1x1p8         inv_stage   wn 0.42, wp 1.0, L 1.8        16.1
nand_stage_n0p84x1p8_p0p84x1p8     nand_stage  wn 0.84, wp 0.84, L 1.8       28.4
tap_ring_p_20x10                   tap_ring    p, box 20 x 10, width 0.41    233.2
tap_ring_n_20x10                   tap_ring    n, box 20 x 10, width 0.41    253.2
=================================  ==========  ============================  ==========

The cells are judged at the seven corners of the library's limits and at five more that the configuration adds: sf and fs at -40 °C and 125 °C, which move the stage thresholds furthest, and ff at 125 °C with VDD at 1.62 V, which holds START at the lowest supply of the specification.

4.1 Stage figures
-----------------

The stage bench (benches/stage.sch) runs on the extracted stages with the rail fixed at 1.15 V and START at VDD. The thresholds come from a DC sweep of each stage's input, and the delay is the mean of the rising and falling delays at half the rail of an inverter that drives one inverter and is driven by one. The figures in this table are those of ``signoff run signoff/apuring.toml`` (signoff 1.6c, 2026-12-24), on netlists extracted with "c" parasitics.

==================  ==================  ========  =========  ==========  ======================================
Row                 Limit               tt        Least      Greatest    Status
==================  ==================  ========  =========  ==========  ======================================
inv_threshold       0.40 to 0.60        0.496     0.402      0.594       met, least sf_m40, greatest fs_125
nand_threshold      0.35 to 0.65        0.464     0.389      0.529       met, least sf_m40, greatest fs_125
stage_delay         stretch, no limit   2211 ps   1664 ps    2946 ps     measured, least ff_m40, greatest ss_125
==================  ==================  ========  =========  ==========  ======================================

The inverter's threshold rises with temperature at every process corner, by about 0.05 of the rail from -40 °C to 125 °C, and the mixed corners move it by about 0.07 either way. Together they use 0.19 of the row's 0.20 window, so the pfet was widened from 0.84 um to 1.0 um to centre it. At 0.84 um the threshold was 0.398 at sf_m40 (schematic, ngspice), just below the row.

The stage delay rises with temperature at the 1.15 V rail, so ss_125 and not ss_m40 is the slowest corner. As a check of the bench's delay, a hand estimate at tt, 27 °C from the devices' mean drive currents (11.4 uA nfet, 6.4 uA pfet) and the load inverter's gate capacitance (16.6 fF with 0.84 um pfets) gave 0.84 ns falling and 1.49 ns rising. The same cells driven by a 10 ps step simulated at 0.80 ns and 1.50 ns. The bench's larger figure (1.88 ns on the schematic at 0.84 um pfets) comes from its shaped input edge, whose 20 to 80 % times are 0.77 ns and 1.54 ns.

4.2 Tap rings
-------------

The tap rings have no device, and signoff's LVS refuses a schematic without one, so their LVS items stand open in signoff/pending with a reason starting 'tool:'. In their place, tests/draw.test extracts each ring in Magic and requires one net on its labelled port: the substrate node VSS for the p-tap ring and the n-well node VREG for the n-tap ring. A ring cut through on two sides extracts as two nets there, which shows that the test can fail. Both rings pass Magic's full rules and the kit's KLayout deck in signoff's drc.

5 Faults
========

The planted faults are listed in this table. Each is a patch under tests/faults, applied by signoff to a copy of the project.

================  ============================================  ==========================================
Fault             Patch                                         Caught by
================  ============================================  ==========================================
ring_pfet_short   the inverter's pfet drawn at L 0.15 um after  drc of the inverter stage, Magic rule
                  the procedure's checks                        poly.1b (LVT PMOS gate length < 0.35 um)
================  ============================================  ==========================================
