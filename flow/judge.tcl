# Routed tx_control at one corner

read_liberty $::env(JUDGE_LIB)
read_db $::env(JUDGE_ODB)
read_sdc $::env(JUDGE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(JUDGE_SPEF)
set_cmd_units -time ns

puts "corner $::env(JUDGE_CORNER)"

# The dummy loads of the clock tree drive no net, so they are listed as the only drivers that
# may lack parasitics.
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if { [$iterm isOutputSignal] && [$iterm getNet] == "NULL" } {
      puts "unconnected output [$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}
report_parasitic_annotation -report_unannotated

# slack
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# antennas
check_antennas
