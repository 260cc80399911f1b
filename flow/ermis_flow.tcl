#!/usr/bin/env tclsh
# ==============================================================================
# ermis_flow.tcl : ermis_ctrl through ORFS, with its figures
# ==============================================================================

set flow_dir [file dirname [file normalize [info script]]]

# ------------------------------------------------------------------------------
# Report reading
# ------------------------------------------------------------------------------

proc read_text {path} {
  if { ![file isfile $path] } {
    error "missing report $path"
  }
  set handle [open $path r]
  set text [read $handle]
  close $handle
  return $text
}

# Each violation is a header line followed by its sources and its box
proc route_violations {path} {
  set count 0
  foreach line [split [read_text $path] "\n"] {
    set line [string trim $line]
    if { $line eq "" } {
      continue
    }
    if { [regexp {^violation type: \S} $line] } {
      incr count
    } elseif { ![regexp {^(srcs:|bbox = \(|comment:|congestion information:)} $line] } {
      error "unread line in $path: $line"
    }
  }
  return $count
}

# The last antenna check of detailed routing
proc antenna_violations {path} {
  set found {}
  foreach line [split [read_text $path] "\n"] {
    if { ![string match {*ANT-0002*} $line] } {
      continue
    }
    if { ![regexp {^\[INFO ANT-0002\] Found (\d+) net violations\.$} [string trim $line] -> count] } {
      error "unread line in $path: $line"
    }
    lappend found $count
  }
  if { [llength $found] == 0 } {
    error "$path: no antenna check"
  }
  return [lindex $found end]
}

# The finish report's counts over both corners
proc rule_violations {path} {
  set text [read_text $path]
  set total 0
  foreach kind {slew fanout cap} {
    set found [regexp -all -line -inline "^max $kind violation count (.*)\$" $text]
    if { [llength $found] != 2 } {
      error "$path: no single max $kind violation count"
    }
    set value [string trim [lindex $found 1]]
    if { ![string is digit -strict $value] } {
      error "$path: max $kind violation count is '$value'"
    }
    incr total $value
  }
  return $total
}

# Lines 'ermis CORNER NAME = VALUE' from corner_timing.tcl
proc corner_figures {path corner names} {
  set text [read_text $path]
  set figures {}
  foreach name $names {
    set found [regexp -all -line -inline "^ermis $corner $name = (.*)\$" $text]
    if { [llength $found] != 2 } {
      error "$path: no single $name at the corner $corner"
    }
    set value [string trim [lindex $found 1]]
    if { ![string is double -strict $value] } {
      error "$path: $name at the corner $corner is '$value'"
    }
    dict set figures $name $value
  }
  return $figures
}

proc figures {drc_report route_log finish_report slow_log fast_log} {
  set slow [corner_figures $slow_log slow {setup_slack_ps hold_slack_ps cells cell_area_um2}]
  set fast [corner_figures $fast_log fast {setup_slack_ps hold_slack_ps}]
  set routing [route_violations $drc_report]
  set antennas [antenna_violations $route_log]
  set rules [rule_violations $finish_report]

  # Routing DRC, antenna nets, and the slew, fanout and capacitance violations
  # of either corner
  dict set result violations [expr { $routing + $antennas + $rules }]
  dict set result routing_violations $routing
  dict set result antenna_violations $antennas
  dict set result rule_violations $rules
  foreach figure {setup_slack_ps hold_slack_ps} {
    set worst [expr { min([dict get $slow $figure], [dict get $fast $figure]) }]
    dict set result $figure $worst
  }
  dict set result setup_slack_slow_ps [dict get $slow setup_slack_ps]
  dict set result setup_slack_fast_ps [dict get $fast setup_slack_ps]
  dict set result hold_slack_slow_ps [dict get $slow hold_slack_ps]
  dict set result hold_slack_fast_ps [dict get $fast hold_slack_ps]
  dict set result cells [dict get $slow cells]
  dict set result cell_area_um2 [dict get $slow cell_area_um2]
  return $result
}

proc print_figures {result} {
  dict for {name value} $result {
    puts "$name = $value"
  }
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Runs a command through bash, whose 'times' gives the CPU seconds of every
# process that it waited for
proc run_timed {log arguments} {
  set script {"$@" > "$ERMIS_LOG" 2>&1; status=$?; times; exit $status}
  set ::env(ERMIS_LOG) $log
  set failed [catch { exec bash -c $script bash {*}$arguments 2>@1 } output options]
  set lines [split [string trim $output] "\n"]
  if { ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines end] -> um us sm ss] } {
    error "no CPU time after [lindex $arguments end] (see $log)"
  }
  if { $failed } {
    error "[lindex $arguments end] failed (see $log)"
  }
  return [expr { 60 * $um + $us + 60 * $sm + $ss }]
}

proc run_flow {flow_dir work threads} {
  if { ![info exists ::env(FLOW_HOME)] } {
    error "FLOW_HOME is not set"
  }
  set make [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$flow_dir/config.mk \
    WORK_HOME=$work]
  set logs $work/logs/asap7/ermis_ctrl/base
  set reports $work/reports/asap7/ermis_ctrl/base

  file mkdir $work
  cd $work
  set cpu [run_timed $work/flow.log [concat $make NUM_CORES=$threads $logs/6_report.log]]

  foreach corner {slow fast} {
    set cpu [expr { $cpu + [run_timed $work/timing_$corner.make.log [concat $make NUM_CORES=1 run \
      RUN_SCRIPT=$flow_dir/corner_timing.tcl ERMIS_CORNER=$corner \
      RUN_LOG_NAME_STEM=timing_$corner]] }]
  }

  set result [figures $reports/5_route_drc.rpt $logs/5_2_route.log $reports/6_finish.rpt \
    $logs/timing_slow.log $logs/timing_fast.log]
  dict set result cpu_s [format %.1f $cpu]
  return $result
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if { [llength $argv] == 6 && [lindex $argv 0] eq "read" } {
  print_figures [figures {*}[lrange $argv 1 end]]
} elseif { [llength $argv] == 0 } {
  if { [info exists ::env(SIGNOFF_DIR)] } {
    set work [file normalize $::env(SIGNOFF_DIR)/orfs]
  } else {
    set work [file normalize [file join $flow_dir .. build flow]]
    file delete -force $work
  }
  set threads 2
  if { [info exists ::env(ERMIS_FLOW_THREADS)] } {
    set threads $::env(ERMIS_FLOW_THREADS)
  }
  print_figures [run_flow $flow_dir $work $threads]
} else {
  puts stderr "usage: tclsh ermis_flow.tcl \[read DRC_REPORT ROUTE_LOG FINISH_REPORT SLOW_LOG FAST_LOG\]"
  exit 2
}
