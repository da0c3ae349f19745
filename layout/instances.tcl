# ===========================================================================
# instances.tcl  Sign-off instances of the primitive library
# ===========================================================================

# Each entry: cell name, procedure, arguments.  layout/signoff_cells.tcl
# draws these, xschem/signoff/wrappers.tcl types out their schematics.
set apuring_instances {
    inv_stage_n0p42x1p8_p1x1p8      inv_stage  {-wn 0.42 -wp 1.0 -ln 1.8 -lp 1.8}
    nand_stage_n0p84x1p8_p0p84x1p8  nand_stage {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8}
    tap_ring_p_20x10                tap_ring   {-type p -box {0.41 0.41 20.41 10.41} -port VSS}
    tap_ring_n_20x10                tap_ring   {-type n -box {0.84 0.84 20.84 10.84} -port VREG}
}
