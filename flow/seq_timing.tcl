# nevbuf_seq timing at one corner

foreach name {SEQ_ODB SEQ_LIB SEQ_RCX_RULES SEQ_SDC SEQ_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

# Load the routed block with one corner's cells
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)

# Extract the wires with this corner's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX_RULES)
write_spef $::env(SEQ_SPEF)
read_spef $::env(SEQ_SPEF)

# Read the constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

# Report the worst paths of each group
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
check_setup -verbose

# Sort every path by the kind of its check, keeping the worst slack of each
set kinds {
  register_setup register_hold latch_setup latch_hold recovery removal
  gating_setup gating_hold output_setup output_hold reset_bound
}
set latch_pins {}
array set worst {}
foreach min_max {max min} {
  foreach group [sta::path_group_names] {
    foreach path [find_timing_paths -path_delay $min_max -path_group [list $group] \
                    -group_path_count 1000 -endpoint_path_count 1] {
      set pin [get_full_name [$path pin]]
      set role [$path check_role]
      if {[$path is_path_delay]} {
        set kind reset_bound
      } elseif {[$path is_latch_check]} {
        set kind latch_setup
        lappend latch_pins $pin
      } elseif {$role eq "hold" && [lsearch -exact $latch_pins $pin] >= 0} {
        set kind latch_hold
      } else {
        set kind [string map {"clock gating " gating_ "output " output_} $role]
        if {$kind in {setup hold}} {
          set kind register_$kind
        }
      }
      if {$kind ni $kinds} {
        error "unexpected check $role at $pin"
      }
      set slack [expr {[$path slack] * 1e9}]
      if {![info exists worst($kind)] || $slack < $worst($kind)} {
        set worst($kind) $slack
      }
    }
  }
}

# Print them, marking the kinds that have no path
foreach kind $kinds {
  if {[info exists worst($kind)]} {
    puts "seq_timing $kind [format %.4f $worst($kind)]"
  } else {
    puts "seq_timing $kind none"
  }
}

# Print the worst slack over every check
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
