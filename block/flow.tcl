set platform $::env(FLOW_HOME)/platforms/sky130hd
set out $::env(BLOCK_OUT)
set step $::env(BLOCK_STEP)
set top em_proof

# One thread keeps placement and routing repeatable on the shared machine.
set_thread_count 1

proc fail {message} {
  puts "BLOCK FAILED: $message"
  exit 1
}

# LIBRARY
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef lef/em7t.lef
foreach lef $::env(BLOCK_CELL_LEF) {
  read_lef $lef
}

if {$step == "place"} {
  read_verilog $::env(BLOCK_VERILOG)
  link_design $top

  # FLOOR PLAN
  # The core starts a whole number of sites and rows from the die origin, so every
  # li1 pin crossing of the cells lies on the tracks.
  set site_width 0.46
  set row_height 2.38
  set core_sites 52
  set core_rows 5
  set margin_x [expr {6 * $site_width}]
  set margin_y $row_height
  set core_x [expr {$core_sites * $site_width}]
  set core_y [expr {$core_rows * $row_height}]
  initialize_floorplan -site em7t \
    -die_area [list 0 0 [expr {$core_x + 2 * $margin_x}] [expr {$core_y + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_x}] [expr {$margin_y + $core_y}]]

  make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
  make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
  make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
  set tracks [open $platform/make_tracks.tcl]
  foreach line [split [read $tracks] "\n"] {
    if {[lindex $line 0] == "make_tracks" && [lindex $line 1] in {met3 met4}} {
      eval $line
    }
  }
  close $tracks

  # TAPS
  # em_tap_1 also serves as the endcap, so every row is tapped at both ends. Between them
  # tapcell places one every 13.8 um (30 sites) on the bottom and top rows, and one every
  # 27.6 um on the rows between, staggered against the row that shares their n-well.
  tapcell -tapcell_master em_tap_1 -endcap_master em_tap_1 -distance 14

  set taps [dict create]
  foreach row [[ord::get_db_block] getRows] {
    dict set taps [lindex [$row getOrigin] 1] 0
  }
  foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] getName] == "em_tap_1"} {
      dict incr taps [lindex [$instance getLocation] 1]
    }
  }
  dict for {y number} $taps {
    if {$number < 2} {
      fail "the row at y = [expr {$y / 1000.0}] um has $number taps, and every row needs two or more"
    }
  }

  # POWER
  add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
  add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
  add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
  add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
  global_connect
  set_voltage_domain -name CORE -power VPWR -ground VGND
  define_pdn_grid -name core -voltage_domains CORE -pins met4
  add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
  add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 10.12 -offset 2.3
  add_pdn_connect -grid core -layers {met1 met4}
  pdngen

  # PLACEMENT
  global_placement -skip_io -density 0.7
  place_pins -hor_layers met3 -ver_layers met2
  global_placement -density 0.7
  detailed_placement
  if {[catch {check_placement -verbose} message]} {
    fail "placement is not legal: $message"
  }

  # FILL
  filler_placement {em_fill_2 em_fill_1}
  global_connect
  set count [dict create em_tap_1 0 em_fill_1 0 em_fill_2 0]
  foreach instance [[ord::get_db_block] getInsts] {
    dict incr count [[$instance getMaster] getName]
  }
  dict for {cell number} $count {
    puts "placed $number of $cell"
    if {$number == 0} {
      fail "no $cell was placed"
    }
  }
  if {[catch {check_placement -verbose} message]} {
    fail "placement with fill is not legal: $message"
  }

  write_db $out/$top.place.odb
} elseif {$step == "route"} {
  read_db $out/$top.place.odb

  # ROUTING
  set_routing_layers -signal met1-met4
  global_route -guide_file $out/$top.guide -congestion_iterations 50
  detailed_route -output_drc $out/route_drc.rpt -or_seed 1 -droute_end_iter 64 -verbose 1

  if {![file exists $out/route_drc.rpt]} {
    fail "detailed routing wrote no violation report"
  }
  set violations 0
  set report [open $out/route_drc.rpt]
  foreach line [split [read $report] "\n"] {
    if {[string match "violation type:*" [string trim $line]]} {
      incr violations
    }
  }
  close $report
  puts "detailed routing left $violations violations"
  if {$violations > 0} {
    fail "detailed routing left $violations violations (see route_drc.rpt)"
  }

  write_db $out/$top.odb
  write_def $out/$top.def
} else {
  fail "unknown step $step"
}
