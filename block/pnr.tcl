# =============================================================================
# pnr.tcl  OpenROAD place and route of pipe4_arb2
# =============================================================================
# Inputs come from the environment: BLOCK_OUT, TECH_LEF, CELL_LEFS and THREADS.

set design   pipe4_arb2
set out      $::env(BLOCK_OUT)
set threads  $::env(THREADS)
set seed     1

# Steps
proc step {name body} {
    set start [clock milliseconds]
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "error: step $name failed: $message"
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts $::steps [format "%-20s %8.2f" $name $seconds]
    flush $::steps
}

file mkdir $out
set steps [open $out/steps.txt w]
set_thread_count $threads

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

step read {
    read_lef $::env(TECH_LEF)
    foreach lef $::env(CELL_LEFS) {
        read_lef $lef
    }
    read_verilog block/$design.v
    link_design $design
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# Five rows of 48 sites. The core sits on whole sites and whole met1
# tracks of the die, so every cell keeps its pins on the library's tracks.
step floorplan {
    initialize_floorplan -site ipc12t \
        -die_area  {0 0 31.28 28.56} \
        -core_area {4.60 4.08 26.68 24.48}
    source tech/ipc12t.tracks
}

# Tapcell staggers the taps from row to row, so a flipped row reaches one
# of its wells through the taps of the row that shares it. The taps step of
# make block measures every cell against the kit's 15 um on both wells.
step tapcell {
    tapcell -tapcell_master tap -distance 7
}

# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

step pdn {
    add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    global_connect
    set_voltage_domain -power VPWR -ground VGND
    define_pdn_grid -name core -pins {met4}
    add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
    add_pdn_stripe -grid core -layer met4 -width 1.20 -pitch 10.12 -offset 2.30
    add_pdn_connect -grid core -layers {met1 met4}
    pdngen
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

step pins {
    place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 1
}

step global_placement {
    global_placement -density 0.6 -skip_io
}

step detailed_placement {
    detailed_placement
    check_placement -verbose
}

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

step global_route {
    set_routing_layers -signal met1-met3
    global_route -verbose
}

step detailed_route {
    detailed_route -output_drc $out/route_drc.rpt -verbose 1 -or_seed $::seed
    set count [detailed_route_num_drvs]
    if {$count != 0} {
        error "$count violations left, see $out/route_drc.rpt"
    }
}

step antennas {
    set count [check_antennas -report_file $out/antenna.rpt]
    if {$count != 0} {
        error "$count antenna violations, see $out/antenna.rpt"
    }
}

step fill {
    filler_placement fill
    check_placement -verbose
}

# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

step write {
    write_db $out/$design.odb
    write_def $out/$design.def
    write_verilog $out/${design}_routed.v
}

close $steps
