# routed layout of the last make flow run
set results build/flow/orfs/results/asap7/cpll_ctrl/base
if {[info exists ::env(FLOW_RESULTS)]} {
  set results $::env(FLOW_RESULTS)
}
read_db $results/6_final.odb

save_image -resolution 0.18 doc/plots/logic_layout.png
