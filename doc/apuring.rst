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

The sign-off instances are listed in layout/instances.tcl, drawn by layout/signoff_cells.tcl, and judged by ``signoff run signoff/apuring.toml`` at the seven corners of the library's limits.
