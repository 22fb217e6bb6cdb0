# crtail block: floorplan on crs_dh double-height rows, PDN, placement, hd taps, routing, fill.
# Run by block/signoff.py as `openroad -exit -no_init block/flow.tcl` in the staging folder.
# Inputs (environment):
#   PLATFORM_DIR  ORFS platforms/sky130hd (tracks: used where they lie)
#   RC_CORNERS    "tt ss"; RCX_RULES_<corner>: the kit's OpenRCX rules file each corner's extraction reads
#                 (spec/crtail.toml [timing.rc]: tt the nominal RC, ss the maximum RC), written to
#                 block_<corner>.spef, the SPEF block/sta.tcl reads at that corner
#   TECH_LEF      the kit's sky130_fd_sc_hd__nom.tlef (SITE unithd)
#   HD_LEF        the kit's sky130_fd_sc_hd.lef
#   CRTAIL_LEF    lib/crtail.lef, SITE crs_dh (its VBN/VBP pins are a 3-track segment of each track,
#                 the rest met2 OBS: views/lef.py)
#   NETLIST TOP   block Verilog and top module      DIE CORE    "x0 y0 x1 y1" in um
#   THREADS       worker threads                     OUT         output folder
#   ROWS_FIX      1: remove the crs_dh rows for pdngen and put them back; 0: damage run
#   STOP_AFTER    place | route (place: stop after placement + taps, write odb/def: the damage test)
# Prints "@@STEP name seconds" after every step and "@@METRIC key value" lines.

proc env_or {name default} { if {[info exists ::env($name)]} { return $::env($name) } ; return $default }
set out $::env(OUT)
set plat $::env(PLATFORM_DIR)
set rows_fix [env_or ROWS_FIX 1]
set stop_after [env_or STOP_AFTER route]
set t_last [clock milliseconds]
proc step {name} {
  global t_last
  set now [clock milliseconds]
  puts "@@STEP $name [format %.1f [expr {($now - $t_last) / 1000.0}]]"
  flush stdout
  set t_last $now
}
proc metric {k v} { puts "@@METRIC $k $v" ; flush stdout }

set_thread_count [env_or THREADS 2]
read_lef $::env(TECH_LEF)
read_lef $::env(HD_LEF)
read_lef $::env(CRTAIL_LEF)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

initialize_floorplan -site unithd -additional_sites crs_dh -die_area $::env(DIE) -core_area $::env(CORE)
source $plat/make_tracks.tcl
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$tech getDbUnitsPerMicron]
set n_dh 0
set n_hd 0
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "crs_dh"} { incr n_dh } else { incr n_hd }
}
metric rows_dh $n_dh
metric rows_hd $n_hd
if {$n_dh == 0} { puts "@@ERROR initialize_floorplan made no crs_dh rows" ; exit 1 }
step floorplan

# ---- double-height rows out (pdngen draws single-row rails on them otherwise, VPWR over VGND pins,
#      and detailed_route does not report it: check_power_grid and block/pgcheck.py do)
proc dh_rows_remove {} {
  set saved {}
  foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] eq "crs_dh"} {
      set o [$row getOrigin]
      lappend saved [list [$row getName] [$row getSite] [lindex $o 0] [lindex $o 1] [$row getOrient] \
                       [$row getDirection] [$row getSiteCount] [$row getSpacing]]
      odb::dbRow_destroy $row
    }
  }
  return $saved
}
proc dh_rows_restore {saved} {
  foreach r $saved {
    lassign $r name site x y orient dir num spacing
    odb::dbRow_create [ord::get_db_block] $name $site $x $y $orient $dir $num $spacing
  }
}
if {$rows_fix} { set saved_rows [dh_rows_remove] }

# ---- power: VPWR/VGND on every cell (hd VPB/VNB too); met1 followpins, met4/met5 straps (platform pitch)
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins {met5}
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.600 -pitch 27.140 -offset 13.570
add_pdn_stripe -grid grid -layer met5 -width 1.600 -pitch 27.200 -offset 13.600
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen
if {$rows_fix} { dh_rows_restore $saved_rows }
step pdn

place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 2
step pins

# ---- placement: hd cells and the crtail physical cells get one free site each side (the tap pass;
# a physical cell's bias tracks stay its own: block/netlist.py physical())
set padded_masters {}
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    set n [$m getName]
    if {[regexp {^sky130_fd_sc_hd__} $n] || $n in {crs_fill_1 crs_fill_2 crs_tapdh crs_decap}} { lappend padded_masters $n }
  }
}
set used {}
foreach inst [$block getInsts] { dict set used [[$inst getMaster] getName] 1 }
set pad {}
foreach n $padded_masters { if {[dict exists $used $n]} { lappend pad $n } }
if {[llength $pad]} { set_placement_padding -masters $pad -left 1 -right 1 }
global_placement -density [env_or DENSITY 0.55] -skip_io
step global_placement
detailed_placement
step detailed_placement

# ---- taps. An n-well run is a row of abutting cells that carry hd's VPWR n-well band at their edges
# (hd cells, crs_fill_*, crs_tapdh, crs_wddl_*); MCML cells keep their n-well off the edges and end a run.
# Every run needs a tap (nwell.4) and every hd cell with diffusion a tap within TAP_MAX_UM (LU.2/LU.3:
# 15 um in the kit deck) in its run. A missing tap goes on a free site beside the run, or replaces an hd
# fill cell of the run; else the flow stops.
set tap_master [[ord::get_db] findMaster sky130_fd_sc_hd__tapvpwrvgnd_1]
set fill1_master [[ord::get_db] findMaster sky130_fd_sc_hd__fill_1]
proc cls {m} {
  if {[regexp {^sky130_fd_sc_hd__tapvpwrvgnd} $m] || $m in {crs_tapdh crs_wddl_and2 crs_wddl_or2}} { return tap }
  if {[regexp {^sky130_fd_sc_hd__fill_} $m] || $m in {crs_fill_1 crs_fill_2}} { return fill }
  if {[regexp {^sky130_fd_sc_hd__} $m]} { return logic }
  return mcml
}
proc hd_rows {} {
  set rows {}
  foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] eq "unithd"} {
      set bb [$row getBBox]
      lappend rows [list [$bb yMin] [$bb xMin] [$bb xMax] [$row getOrient]]
    }
  }
  return [lsort -integer -index 0 $rows]
}
# cells covering hd row y, sorted by x: {xlo xhi class inst}
proc row_cells {y} {
  set l {}
  foreach inst [[ord::get_db_block] getInsts] {
    set bb [$inst getBBox]
    if {[$bb yMin] <= $y && $y < [$bb yMax]} {
      lappend l [list [$bb xMin] [$bb xMax] [cls [[$inst getMaster] getName]] $inst]
    }
  }
  return [lsort -integer -index 0 $l]
}
# runs of non-mcml abutting cells: list of lists of cells
proc runs {cells} {
  set runs {}
  set cur {}
  set last_x -1
  foreach c $cells {
    lassign $c x0 x1 k inst
    if {$k eq "mcml"} {
      if {[llength $cur]} { lappend runs $cur }
      set cur {}
      set last_x -1
      continue
    }
    if {[llength $cur] && $x0 != $last_x} { lappend runs $cur ; set cur {} }
    lappend cur $c
    set last_x $x1
  }
  if {[llength $cur]} { lappend runs $cur }
  return $runs
}
# first cell of a run that lacks a tap ("" if none): {reason cell}
proc run_problem {run maxd} {
  set taps {}
  foreach c $run { if {[lindex $c 2] eq "tap"} { lappend taps [expr {([lindex $c 0] + [lindex $c 1]) / 2}] } }
  if {![llength $taps]} { return [list "no tap in n-well run" [lindex $run 0]] }
  foreach c $run {
    if {[lindex $c 2] ne "logic"} { continue }
    set ok 0
    foreach t $taps {
      if {max(abs($t - [lindex $c 0]), abs($t - [lindex $c 1])) <= $maxd} { set ok 1 ; break }
    }
    if {!$ok} { return [list "no tap within [expr {$maxd / 1000.0}] um" $c] }
  }
  return {}
}
proc occupied {cells x0 x1} {
  foreach c $cells { if {[lindex $c 0] < $x1 && $x0 < [lindex $c 1]} { return 1 } }
  return 0
}
set n_taps 0
proc add_inst {master x y orient prefix} {
  global n_taps
  incr n_taps
  set inst [odb::dbInst_create [ord::get_db_block] $master "${prefix}_$n_taps"]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  return $inst
}
proc fix_taps {maxd what} {
  global tap_master fill1_master
  set tw [$tap_master getWidth]
  set fixed 0
  for {set iter 0} {$iter < 2000} {incr iter} {
    set problem {}
    foreach r [hd_rows] {
      lassign $r y rx0 rx1 orient
      set cells [row_cells $y]
      foreach run [runs $cells] {
        set p [run_problem $run $maxd]
        if {[llength $p]} { set problem [list $y $rx0 $rx1 $orient $cells $run {*}$p] ; break }
      }
      if {[llength $problem]} { break }
    }
    if {![llength $problem]} { break }
    lassign $problem y rx0 rx1 orient cells run reason cell
    set bad_inst [lindex $cell 3]
    set rlo [lindex [lindex $run 0] 0]
    set rhi [lindex [lindex $run end] 1]
    # the side nearer the offending cell first
    set cands [list [expr {$rlo - $tw}] $rhi]
    if {[lindex $cell 0] - $rlo > $rhi - [lindex $cell 1]} { set cands [lreverse $cands] }
    set done 0
    foreach x $cands {
      if {$x >= $rx0 && $x + $tw <= $rx1 && ![occupied $cells $x [expr {$x + $tw}]]} {
        set dist [expr {max(abs($x + $tw / 2 - [lindex $cell 0]), abs($x + $tw / 2 - [lindex $cell 1]))}]
        if {[lindex $cell 2] eq "logic" && $dist > $maxd} { continue }
        add_inst $tap_master $x $y $orient tap_hd
        set done 1
        break
      }
    }
    if {!$done} {
      # replace the hd fill cell of the run nearest the offending cell by tap + fill_1 cells
      set best {}
      set bd 1e18
      foreach c $run {
        if {![regexp {^sky130_fd_sc_hd__fill_} [[[lindex $c 3] getMaster] getName]]} { continue }
        set d [expr {abs([lindex $c 0] - [lindex $cell 0])}]
        if {$d < $bd} { set bd $d ; set best $c }
      }
      if {[llength $best]} {
        lassign $best x0 x1 k finst
        odb::dbInst_destroy $finst
        add_inst $tap_master $x0 $y $orient tap_hd
        for {set x [expr {$x0 + $tw}]} {$x < $x1} {incr x [$fill1_master getWidth]} {
          add_inst $fill1_master $x $y $orient fill_hd
        }
        set done 1
      }
    }
    if {!$done} {
      puts "@@ERROR taps ($what): [$bad_inst getName] ([[$bad_inst getMaster] getName]) at y=[expr {$y / 1000.0}]: $reason, and no free site or hd fill beside its run"
      exit 1
    }
    incr fixed
  }
  return $fixed
}
set tap_max [expr {int([env_or TAP_MAX_UM 14] * 1000)}]
metric taps_after_placement [fix_taps $tap_max placement]
if {[llength $pad]} { set_placement_padding -masters $pad -left 0 -right 0 }
global_connect
check_placement -verbose
step taps

if {$stop_after eq "place"} {
  write_db $out/block.odb
  write_def $out/block.def
  step write
  exit 0
}

# ---- routing
set_routing_layers -signal met1-[env_or TOP_ROUTING_LAYER met5]
global_route -congestion_iterations 50 -verbose
step global_route
set drt_args [list -output_drc $out/drt.rpt -verbose 1]
if {[info exists ::env(DRT_END_ITER)]} { lappend drt_args -droute_end_iter $::env(DRT_END_ITER) }
detailed_route {*}$drt_args
step detailed_route

# ---- fill: hd fill cells, then every fill run gets its tap (an n-well between two MCML cells is
# otherwise untapped: nwell.4)
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
metric taps_after_fill [fix_taps $tap_max fill]
global_connect
check_placement -verbose
step fill

# ---- power grid, parasitics, outputs
foreach net {VPWR VGND} {
  if {[catch {check_power_grid -net $net} err]} {
    metric check_power_grid_$net "fail:[string map {\n { }} $err]"
  } else {
    metric check_power_grid_$net pass
  }
}
step check_power_grid
define_process_corner -ext_model_index 0 X
foreach corner $::env(RC_CORNERS) {
  # a second extract_parasitics replaces the first one's parasitics (one SPEF per rules file)
  extract_parasitics -ext_model_file $::env(RCX_RULES_$corner)
  write_spef $out/block_$corner.spef
  puts "@@RC $corner $::env(RCX_RULES_$corner)"
}
step extract

write_db $out/block.odb
write_def $out/block.def
write_verilog -include_pwr_gnd $out/block_pwr.v
write_verilog $out/block_routed.v
step write
