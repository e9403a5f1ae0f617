# Sign-off timing of the routed predictor at one corner, its library alone
foreach name {JUDGE_CORNER JUDGE_LIBERTY JUDGE_ODB JUDGE_SPEF JUDGE_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "judge: $name is not set" }
}

read_liberty $::env(JUDGE_LIBERTY)
read_db $::env(JUDGE_ODB)
read_sdc $::env(JUDGE_SDC)
set_propagated_clock [all_clocks]
# 5% derate, early and late, on cells and nets, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1
read_spef $::env(JUDGE_SPEF)

puts "judge corner $::env(JUDGE_CORNER) library [file rootname [file tail $::env(JUDGE_LIBERTY)]]"

# parasitics
puts "== annotation"
report_parasitic_annotation -report_unannotated
# Outputs on no net (the clock tree's dummy loads) carry no parasitics and are listed apart.
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal] && [$iterm getNet] eq "NULL"} {
      puts "unconnected [$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}

# unclocked or unconstrained ends
puts "== check_setup"
check_setup -verbose

puts "== setup"
report_checks -path_delay max -digits 3
report_worst_slack -max -digits 3

puts "== hold"
report_checks -path_delay min -digits 3
report_worst_slack -min -digits 3

puts "== end"
