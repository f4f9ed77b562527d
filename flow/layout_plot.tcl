# picture of the routed layout of the last make flow run, written to doc/plots/logic_layout.png
set results build/flow/orfs/results/asap7/cpll_ctrl/base
if {[info exists ::env(FLOW_RESULTS)]} {
  set results $::env(FLOW_RESULTS)
}
read_db $results/6_final.odb

save_image -resolution 0.16 doc/plots/logic_layout.png
