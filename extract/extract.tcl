# HELPERS

proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

proc need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
    return $env($name)
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# EXTRACTION

proc run {} {
    # Settings
    set pdkRoot [need PDK_ROOT]
    set cell [need IXSAT_CELL]
    set mode [need IXSAT_MODE]
    set out [file normalize [need IXSAT_OUT]]
    set supplies {VPWR VGND VPB VNB}

    if {$mode ni {c rc rcall}} {
        fail "unknown mode $mode (c, rc or rcall)"
    }
    set gds [file join $pdkRoot sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    if {![file readable $gds]} {
        fail "cannot read $gds"
    }
    file delete -force $out

    # Magic writes its .ext and .res.ext files into the current folder. Give each cell
    # and mode a fresh folder so parallel runs and stale .res.ext files never mix.
    set work [file join [file dirname $out] "$cell.$mode.work"]
    file delete -force $work
    file mkdir $work
    cd $work

    # Read the library
    crashbackups stop
    drc off
    gds readonly true
    gds read $gds

    # Loading an unknown name makes a new empty cell rather than an error.
    if {[cellname list exists $cell] eq "0"} {
        fail "$cell is not in $gds"
    }
    load $cell
    select top cell

    # Capacitance
    extract all
    if {![file exists "$cell.ext"]} {
        fail "no $cell.ext written"
    }

    # Resistance
    if {$mode ne "c"} {
        # Magic 8.3.629 reads the .ext directly, so no ext2sim or "extract do resistance"
        # comes first. Ignore takes one net per call and silently drops any further names.
        if {$mode eq "rc"} {
            foreach net $supplies {
                extresist ignore $net
            }
        }
        extresist all
        if {![file exists "$cell.res.ext"]} {
            fail "no $cell.res.ext written"
        }
        ext2spice extresist on
    }

    # Netlist
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o "$cell.spice"
    if {![file exists "$cell.spice"]} {
        fail "ext2spice wrote no $cell.spice"
    }

    # Check the netlist
    set text [readText "$cell.spice"]
    if {![regexp -line "^\\.subckt ${cell}( |\$)" $text]} {
        fail "no .subckt $cell in the netlist"
    }
    if {![regexp -line {^\.ends} $text]} {
        fail "no .ends in the netlist"
    }
    if {![regexp -line {^X} $text]} {
        fail "no devices in the netlist"
    }

    # Supplies stay single nodes
    if {$mode eq "rc"} {
        foreach line [split $text "\n"] {
            if {![string match R* $line]} {
                continue
            }
            foreach node [lrange [regexp -all -inline {\S+} $line] 1 2] {
                if {[lindex [split $node .] 0] in $supplies} {
                    fail "resistor on a supply net: $line"
                }
            }
        }
    }

    file rename -force "$cell.spice" $out
}

# Magic reports an uncaught script error and still exits 0, so every error ends here.
if {[catch run message]} {
    fail $message
}
quit -noprompt
