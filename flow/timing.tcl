# One corner of the routed trim decoder, read the way signoff reads a block

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation

# A port without its delay would drop out of the timing silently, so it stops the run.
if { ![check_setup -verbose] } {
  error "check_setup found ports or endpoints without constraints"
}

foreach port [get_ports -filter "direction == output"] {
  puts "output port: [get_full_name $port]"
}

# every endpoint, then the worst path in full
set check $::env(FLOW_CHECK)
report_checks -path_delay $check -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
report_checks -path_delay $check -digits 4 -fields {slew cap fanout}

if { $check == "max" } {
  check_antennas
}
