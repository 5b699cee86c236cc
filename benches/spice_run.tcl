# ngspice runner shared by the command benches (power.tcl, model_params.tcl): decks built in the
# run folder from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the project's assemblies, run in batch, and
# their "name = number" figures read strictly, so that an error, a non-converged step or a missing
# figure fails the bench.

proc need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the assemblies, with the logic's paths made local to the run folder. A copy already in place is left
# as it is, since a deck started earlier in the same folder may still be reading it.
proc copy_assemblies {root folder} {
    file mkdir [file join $folder spice]
    foreach path [glob [file join $root spice *.sp]] {
        set text [slurp $path]
        set text [string map [list {$ROOT/build/logic/thumod_ctrl.vvp} ./thumod_ctrl.vvp \
            ../build/logic/ [file join $root build logic]/] $text]
        set copy [file join $folder spice [file tail $path]]
        if {![file exists $copy] || [slurp $copy] ne $text} {
            spit $copy $text
        }
    }
    set logic [file join $root build logic thumod_ctrl.vvp]
    if {![file exists $logic]} {
        error "no $logic: run make logic"
    }
    set link [file join $folder thumod_ctrl.vvp]
    if {[catch {file readlink $link} target] || $target ne $logic} {
        file delete $link
        file link -symbolic $link $logic
    }
}

# writes one deck: a title line, the given lines, .end
proc write_deck {folder name lines} {
    set deck [file join $folder $name.sp]
    spit $deck "thumod, $name\n[join $lines \n]\n.end\n"
    return $deck
}

# starts one deck in the background; finish returns its printed figures
proc start {folder name lines} {
    set deck [write_deck $folder $name $lines]
    # opened for writing, since the output goes to the log; close waits for the run and reports its exit
    return [open "|ngspice -b $deck >& [file join $folder $name.log]" w]
}

proc finish {channel folder name wanted} {
    set log [file join $folder $name.log]
    if {[catch {close $channel} message]} {
        error "ngspice failed on $name: $message; see $log"
    }
    if {[catch {figures [slurp $log] $wanted} found]} {
        error "$name: $found; see $log"
    }
    return $found
}

# the wanted figures of an ngspice log, which must hold no error
proc figures {text wanted} {
    foreach pattern {{(?n)^\s*Error\M.*$} {(?n)^.*Timestep too small.*$} {(?n)^.*simulation\(s\) aborted.*$} {(?n)^.*failed!$}} {
        if {[regexp $pattern $text line]} {
            error $line
        }
    }
    set found {}
    foreach figure $wanted {
        if {![regexp "(?n)^$figure\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "no $figure printed"
        }
        dict set found $figure $value
    }
    return $found
}

# runs a batch of decks, at most $slots at a time, each as soon as a slot is free; jobs is a list of
# {name lines wanted}. Returns a dict name -> its figures; the first failure stops the batch (the
# running decks are let finish) and is raised. Each deck's wall time in seconds goes to times.txt.
proc run_batch {folder jobs {slots 2}} {
    set state [namespace current]::batch[clock clicks]
    upvar #0 $state batch
    array set batch [list queue $jobs running 0 failure {} results {} times {}]
    while {1} {
        while {$batch(running) < $slots && [llength $batch(queue)] > 0 && $batch(failure) eq ""} {
            set batch(queue) [lassign $batch(queue) job]
            lassign $job name lines wanted
            set deck [write_deck $folder $name $lines]
            set log [open [file join $folder $name.log] w]
            set pipe [open "|ngspice -b $deck 2>@1" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list batch_read $state $pipe $log $folder $name $wanted [clock milliseconds]]
            incr batch(running)
        }
        if {$batch(running) == 0} {
            break
        }
        vwait ${state}(running)
    }
    set failure $batch(failure)
    set results $batch(results)
    set lines {}
    foreach {name seconds} $batch(times) {
        lappend lines [format "%-24s %7.1f s" $name $seconds]
    }
    spit [file join $folder times.txt] "[join $lines \n]\n"
    unset batch
    if {$failure ne ""} {
        error $failure
    }
    return $results
}

proc batch_read {state pipe log folder name wanted started} {
    upvar #0 $state batch
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $log
    fconfigure $pipe -blocking 1
    set path [file join $folder $name.log]
    if {[catch {close $pipe} message]} {
        set problem "ngspice failed on $name: $message; see $path"
    } elseif {[catch {figures [slurp $path] $wanted} found]} {
        set problem "$name: $found; see $path"
    } else {
        set problem ""
        dict set batch(results) $name $found
    }
    if {$problem ne "" && $batch(failure) eq ""} {
        set batch(failure) $problem
    }
    lappend batch(times) $name [expr {([clock milliseconds] - $started) / 1000.0}]
    incr batch(running) -1
}
