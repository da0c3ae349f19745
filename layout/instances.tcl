# ===========================================================================
# instances.tcl  Sign-off instances of the primitive library
# ===========================================================================

# Each entry: cell name, procedure, arguments.  layout/signoff_cells.tcl
# draws these, xschem/signoff/wrappers.tcl types out their schematics.
# guarded_mos is in layout/fixtures.tcl; the rest are apuring procedures.

set ring_nand     {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8}
set ring_inverter {-wn 0.42 -wp 1.0 -ln 1.8 -lp 1.8}

set apuring_instances [list \
    inv_stage_n0p42x1p8_p1x1p8      inv_stage  $ring_inverter \
    nand_stage_n0p84x1p8_p0p84x1p8  nand_stage $ring_nand \
    ring_k5_nand_stage_n0p84x1p8_p0p84x1p8_inv_stage_n0p42x1p8_p1x1p8 \
        ring [list -stages 5 -nand $ring_nand -inverter $ring_inverter] \
]

# Stage sizes at the procedures' limits, and unequal lengths both ways
lappend apuring_instances \
    inv_stage_n0p42x0p35_p0p42x0p35  inv_stage  {-wn 0.42 -wp 0.42 -ln 0.35 -lp 0.35} \
    inv_stage_n0p42x0p15_p0p42x0p35  inv_stage  {-wn 0.42 -wp 0.42 -ln 0.15 -lp 0.35} \
    inv_stage_n1p5x0p5_p2x0p5        inv_stage  {-wn 1.5 -wp 2.0 -ln 0.5 -lp 0.5} \
    inv_stage_n0p42x1_p0p84x0p5      inv_stage  {-wn 0.42 -wp 0.84 -ln 1.0 -lp 0.5} \
    inv_stage_n0p42x0p5_p0p84x4      inv_stage  {-wn 0.42 -wp 0.84 -ln 0.5 -lp 4.0} \
    nand_stage_n0p42x0p35_p0p42x0p35 nand_stage {-wn 0.42 -wp 0.42 -ln 0.35 -lp 0.35} \
    nand_stage_n0p42x0p15_p0p42x0p35 nand_stage {-wn 0.42 -wp 0.42 -ln 0.15 -lp 0.35} \
    nand_stage_n1p5x0p5_p2x0p5       nand_stage {-wn 1.5 -wp 2.0 -ln 0.5 -lp 0.5} \
    nand_stage_n0p84x4_p0p84x0p5     nand_stage {-wn 0.84 -wp 0.84 -ln 4.0 -lp 0.5} \
    nand_stage_n0p84x0p5_p0p84x4     nand_stage {-wn 0.84 -wp 0.84 -ln 0.5 -lp 4.0}

# Tap rings around the device whose body they tie, at the narrowest,
# the default and a wide ring
lappend apuring_instances \
    tap_ring_p0p41_nfet_1x0p5    guarded_mos {-type n -w 1.0 -l 0.5 -width 0.41 -port VSS} \
    tap_ring_p0p25_nfet_0p42x0p15 guarded_mos {-type n -w 0.42 -l 0.15 -width 0.25 -port VSS} \
    tap_ring_n0p41_pfet_1x0p5    guarded_mos {-type p -w 1.0 -l 0.5 -width 0.41 -port VREG} \
    tap_ring_n0p25_pfet_0p42x0p35 guarded_mos {-type p -w 0.42 -l 0.35 -width 0.25 -port VREG} \
    tap_ring_n1_pfet_2x1         guarded_mos {-type p -w 2.0 -l 1.0 -width 1.0 -port VREG}

# MOS capacitor unit array of about 2 pF, in model bins W 5 to 7 um and
# L 2 to 4 um
lappend apuring_instances \
    moscap_array_4x4_n6x2p5  moscap_array  {-rows 4 -columns 4 -w 6 -l 2.5}
