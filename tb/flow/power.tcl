foreach name {FLOW_HOME FLOW_RESULTS POWER_DIR} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "error: $name is not set"
    exit 1
  }
}
set results $::env(FLOW_RESULTS)
set lib_dir $::env(FLOW_HOME)/platforms/asap7/lib/NLDM
set out_dir $::env(POWER_DIR)

# SLVT libraries of each corner, as the platform lists them
set all_corners {slow typical fast}
array set process {slow SS typical TT fast FF}
proc corner_libraries { dir process } {
  return [list \
    $dir/asap7sc7p5t_AO_SLVT_${process}_nldm_211120.lib.gz \
    $dir/asap7sc7p5t_INVBUF_SLVT_${process}_nldm_220122.lib.gz \
    $dir/asap7sc7p5t_OA_SLVT_${process}_nldm_211120.lib.gz \
    $dir/asap7sc7p5t_SEQ_SLVT_${process}_nldm_220123.lib \
    $dir/asap7sc7p5t_SIMPLE_SLVT_${process}_nldm_211120.lib.gz]
}

set inputs [list $results/6_final.odb $results/6_final.sdc $results/6_final.spef]
foreach corner $all_corners {
  set inputs [concat $inputs [corner_libraries $lib_dir $process($corner)]]
}
if { [info exists ::env(POWER_VCD)] } {
  lappend inputs $::env(POWER_VCD)
}
foreach file $inputs {
  if { ![file readable $file] } {
    puts "error: missing $file"
    exit 1
  }
}

define_corners {*}$all_corners
foreach corner $all_corners {
  foreach library [corner_libraries $lib_dir $process($corner)] {
    read_liberty -corner $corner $library
  }
}

read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# delays of the typical corner for a timed simulation
if { [info exists ::env(POWER_SDF)] } {
  write_sdf -scene typical -divider / -include_typ -no_timestamp -no_version $::env(POWER_SDF)
  puts "sdf written"
  exit 0
}

if { ![info exists ::env(POWER_VCD)] } {
  puts "error: neither POWER_VCD nor POWER_SDF is set"
  exit 1
}
set corners $all_corners
if { [info exists ::env(POWER_CORNERS)] } {
  set corners $::env(POWER_CORNERS)
}
set suffix ""
if { [info exists ::env(POWER_LABEL)] && $::env(POWER_LABEL) != "" } {
  set suffix _$::env(POWER_LABEL)
}

read_vcd -scope power_tb/dut $::env(POWER_VCD)
report_activity_annotation -report_unannotated > $out_dir/annotation$suffix.rpt

# one table a corner, read back from its file so that a missing line stops the run
set groups {Sequential Combinational Clock Total}
foreach corner $corners {
  set report $out_dir/power_$corner$suffix.rpt
  report_power -corner $corner -digits 4 > $report
  set stream [open $report r]
  set text [read $stream]
  close $stream
  foreach group $groups {
    if { ![regexp -line "^$group\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)" $text -> internal switching leakage total] } {
      puts "error: no $group line in $report"
      exit 1
    }
    foreach value [list $internal $switching $leakage $total] {
      if { ![string is double -strict $value] } {
        puts "error: unparsed $group line in $report"
        exit 1
      }
    }
    set power($corner,$group) [list $internal $switching $leakage $total]
  }
}

# in mW
puts [format "%-8s %-14s %10s %10s %10s %10s" corner group internal switching leakage total]
foreach corner $corners {
  foreach group $groups {
    lassign $power($corner,$group) internal switching leakage total
    puts [format "%-8s %-14s %10.4f %10.4f %10.4f %10.4f" $corner $group \
      [expr {$internal * 1e3}] [expr {$switching * 1e3}] [expr {$leakage * 1e3}] [expr {$total * 1e3}]]
  }
}
foreach corner $corners {
  lassign $power($corner,Total) internal switching leakage total
  puts [format "logic_power_%s%s_mw = %.4f" $corner $suffix [expr {$total * 1e3}]]
  puts [format "logic_dynamic_%s%s_mw = %.4f" $corner $suffix [expr {($internal + $switching) * 1e3}]]
  puts [format "logic_leakage_%s%s_mw = %.4f" $corner $suffix [expr {$leakage * 1e3}]]
}
exit 0
