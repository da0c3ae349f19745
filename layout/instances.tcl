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

# NAND stages with A next to Y, at the ring's sizes and at both width
# limits, and the ring row that uses one
set ring_nand_y [concat $ring_nand {-order y}]
lappend apuring_instances \
    nand_stage_n0p84x1p8_p0p84x1p8_y   nand_stage $ring_nand_y \
    nand_stage_n0p42x0p35_p0p42x0p35_y nand_stage {-wn 0.42 -wp 0.42 -ln 0.35 -lp 0.35 -order y} \
    nand_stage_n1p5x0p5_p2x0p5_y       nand_stage {-wn 1.5 -wp 2.0 -ln 0.5 -lp 0.5 -order y} \
    ring_k5_nand_stage_n0p84x1p8_p0p84x1p8_y_inv_stage_n0p42x1p8_p1x1p8 \
        ring [list -stages 5 -nand $ring_nand_y -inverter $ring_inverter]

# Tap rings around the device whose body they tie, at the narrowest,
# the default and a wide ring
lappend apuring_instances \
    tap_ring_p0p41_nfet_1x0p5    guarded_mos {-type n -w 1.0 -l 0.5 -width 0.41 -port VSS} \
    tap_ring_p0p25_nfet_0p42x0p15 guarded_mos {-type n -w 0.42 -l 0.15 -width 0.25 -port VSS} \
    tap_ring_n0p41_pfet_1x0p5    guarded_mos {-type p -w 1.0 -l 0.5 -width 0.41 -port VREG} \
    tap_ring_n0p25_pfet_0p42x0p35 guarded_mos {-type p -w 0.42 -l 0.35 -width 0.25 -port VREG} \
    tap_ring_n1_pfet_2x1         guarded_mos {-type p -w 2.0 -l 1.0 -width 1.0 -port VREG}

# Matched pairs: the OTA input pair, and the least sizes in the other
# pattern and flavour
lappend apuring_instances \
    matched_pair_nfet_01v8_abba_u2_w2_l1     matched_pair \
        {-device nfet_01v8 -w 2.0 -l 1.0 -units 2 -pattern abba} \
    matched_pair_pfet_01v8_abab_u1_w1p08_l0p25 matched_pair \
        {-device pfet_01v8 -w 1.08 -l 0.25 -units 1 -pattern abab}

# Mirrors: the OTA load, a 1:4 bias mirror, and the least sizes with an
# output unit at the centre
lappend apuring_instances \
    mirror_pfet_01v8_1to1_u2_w2_l2           mirror {-device pfet_01v8 -w 2.0 -l 2.0 -ratio 1 -units 2} \
    mirror_nfet_01v8_1to4_u1_w2_l2           mirror {-device nfet_01v8 -w 2.0 -l 2.0 -ratio 4 -units 1} \
    mirror_nfet_01v8_lvt_1to3_u2_w1p08_l0p25 mirror {-device nfet_01v8_lvt -w 1.08 -l 0.25 -ratio 3 -units 2}

# The nine-stage ring row in its deep n-well tub, in a substrate guard
# ring, and a three-stage row in tubs of the narrowest and widest taps
lappend apuring_instances \
    dnw_ring_0p41_ring_k9_nand_stage_n0p84x1p8_p0p84x1p8_inv_stage_n0p42x1p8_p1x1p8 \
        isolated_ring [list -stages 9 -nand $ring_nand -inverter $ring_inverter -width 0.41] \
    dnw_ring_0p25_ring_k3_nand_stage_n0p84x1p8_p0p84x1p8_inv_stage_n0p42x1p8_p1x1p8 \
        isolated_ring [list -stages 3 -nand $ring_nand -inverter $ring_inverter -width 0.25] \
    dnw_ring_5_ring_k3_nand_stage_n0p84x1p8_p0p84x1p8_inv_stage_n0p42x1p8_p1x1p8 \
        isolated_ring [list -stages 3 -nand $ring_nand -inverter $ring_inverter -width 5.0]

# MOS capacitor unit array of about 2 pF, in model bins W 5 to 7 um and
# L 2 to 4 um
lappend apuring_instances \
    moscap_array_4x4_n6x2p5  moscap_array  {-rows 4 -columns 4 -w 6 -l 2.5}

# Lengths at which centred gate contacts would leave NPC gaps of 0.265 um,
# too wide to merge and narrower than the kit's 0.27 um, each with a
# length of 0.36 um beside it
set npc_nand     {-wn 0.42 -wp 0.42 -ln 0.15 -lp 0.355}
set npc_inverter {-wn 0.42 -wp 0.42 -ln 0.15 -lp 0.355}
set wide_nand     {-wn 0.42 -wp 0.42 -ln 0.15 -lp 0.36}
set wide_inverter {-wn 0.42 -wp 0.42 -ln 0.15 -lp 0.36}
lappend apuring_instances \
    nand_stage_n0p42x0p15_p0p42x0p355   nand_stage $npc_nand \
    nand_stage_n0p42x0p15_p0p42x0p36    nand_stage $wide_nand \
    nand_stage_n0p42x0p355_p0p42x0p35_y nand_stage {-wn 0.42 -wp 0.42 -ln 0.355 -lp 0.35 -order y} \
    nand_stage_n0p42x0p36_p0p42x0p35_y  nand_stage {-wn 0.42 -wp 0.42 -ln 0.36 -lp 0.35 -order y} \
    ring_k3_nand_stage_n0p42x0p15_p0p42x0p355_inv_stage_n0p42x0p15_p0p42x0p355 \
        ring [list -stages 3 -nand $npc_nand -inverter $npc_inverter] \
    ring_k3_nand_stage_n0p42x0p15_p0p42x0p36_inv_stage_n0p42x0p15_p0p42x0p36 \
        ring [list -stages 3 -nand $wide_nand -inverter $wide_inverter] \
    matched_pair_nfet_01v8_abab_u1_w1p08_l0p355 matched_pair \
        {-device nfet_01v8 -w 1.08 -l 0.355 -units 1 -pattern abab} \
    matched_pair_nfet_01v8_abab_u1_w1p08_l0p36 matched_pair \
        {-device nfet_01v8 -w 1.08 -l 0.36 -units 1 -pattern abab} \
    mirror_nfet_01v8_1to1_u2_w1p08_l0p355     mirror {-device nfet_01v8 -w 1.08 -l 0.355 -ratio 1 -units 2} \
    mirror_nfet_01v8_1to1_u2_w1p08_l0p36      mirror {-device nfet_01v8 -w 1.08 -l 0.36 -ratio 1 -units 2} \
    mirror_pfet_01v8_lvt_1to1_u2_w1p08_l0p355 mirror {-device pfet_01v8_lvt -w 1.08 -l 0.355 -ratio 1 -units 2} \
    mirror_pfet_01v8_lvt_1to1_u2_w1p08_l0p36  mirror {-device pfet_01v8_lvt -w 1.08 -l 0.36 -ratio 1 -units 2}
