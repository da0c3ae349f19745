# ===========================================================================
# sizes.tcl  Sizes chosen by make size (generated)
# ===========================================================================

# Written by sizing/size.tcl from its runs under build/sizing; rerun
# make size rather than edit.

set sizes(idle_bleed_count)         2
set sizes(idle_cell)                idle_sink
set sizes(idle_sink_count)          2
set sizes(rail_slope_mv_k)          -1.3
set sizes(reference_r1_length)      2590.5
set sizes(reference_r2_length)      3134
set sizes(regulator_comp_columns)   4
set sizes(regulator_comp_rows)      3
set sizes(regulator_cout_columns)   15
set sizes(regulator_cout_rows)      7
set sizes(regulator_filter_columns) 4
set sizes(regulator_filter_length)  135
set sizes(regulator_filter_rows)    2
set sizes(regulator_pair_length)    3
set sizes(regulator_shift_length)   70
set sizes(regulator_tail_fingers)   16
set sizes(regulator_timer1_length)  280
set sizes(regulator_timer2_length)  200
set sizes(regulator_zero_length)    55
set sizes(ring_length)              4
set sizes(ring_nand_order)          y
set sizes(ring_nand_wn)             0.84
set sizes(ring_nand_wp)             0.84
set sizes(ring_period_tt_ns)        108.096
set sizes(ring_rail_tt)             1.15
set sizes(ring_stages)              5
set sizes(ring_wn)                  0.42
set sizes(ring_wp)                  0.84
