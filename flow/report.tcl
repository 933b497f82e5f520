set results $::env(SEQFLOW_RESULTS)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $library/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(SEQFLOW_SDC)
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
  puts [format "worst setup %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "worst hold %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
