# Decabo model bench

proc progress {text} {
    puts stderr "model: $text"
}

# stop, with any run still going beside this one
proc fail {text} {
    global running
    puts stderr "model: $text"
    foreach name [array names running] {
        catch {exec kill {*}[pid [lindex $running($name) 0]]}
    }
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
}
set root [pwd]
set folder $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)

# ngspice reads $ROOT in the decks' includes from the environment
set ::env(ROOT) $root

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# name the core netlist that the runs simulate
set cells [slurp $::env(SIGNOFF_NETLIST)]
if {[regexp -line {^\* core, extracted} $cells]} {
    progress "$corner: core extracted, other blocks on their schematics"
} elseif {[regexp -line {^\.subckt core } $cells]} {
    progress "$corner: core on its schematic"
} else {
    fail "$::env(SIGNOFF_NETLIST) holds no core"
}

# write one deck for this corner, on the cells that signoff supplies
# The supplied netlist comes first, so ngspice keeps its core and ignores the one in
# spice/core.spice (it warns of the redefinition).
proc prepare {name deck} {
    global root folder
    set lines [split [slurp [file join $root $deck]] "\n"]
    set run [open [file join $folder $name.sp] w]
    puts $run [lindex $lines 0]
    puts $run ".include \"$::env(SIGNOFF_HEADER)\""
    puts $run ".include \"$::env(SIGNOFF_NETLIST)\""
    puts $run [join [lrange $lines 1 end] "\n"]
    close $run
    progress "$name: ngspice $deck"
}

# check a finished run's exit status and log
proc check {name status message start} {
    global folder
    if {$status} {
        fail "$name: ngspice failed ($message), see [file join $folder $name.log]"
    }
    foreach line [split [slurp $name.log] "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            fail "$name: $line"
        }
    }
    progress "$name: done in [expr {[clock seconds] - $start}] s"
}

# start a run beside the others; finish collects it
proc launch {name deck} {
    global running
    prepare $name $deck
    set running($name) [list [open "|ngspice -b $name.sp -o $name.log 2>@1" r] [clock seconds]]
}

proc finish {name} {
    global running
    lassign $running($name) channel start
    read $channel
    set status [catch {close $channel} message]
    unset running($name)
    check $name $status $message $start
}

# run a script and pass its figures on
proc figures {label args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        fail "$label failed: $output"
    }
    puts $output
}

cd $folder

# the sine bench's stimulus on transistors, beside the block simulations
# Only typical carries the agreement row, and this run takes about four minutes.
set compare [expr {$corner eq "tt"}]
if {$compare} {
    launch sine benches/sine.spice
}

# block simulations, two at a time
# signoff counts this bench as one run on one core, so it keeps to two ngspice runs at once
# (three at tt, with the sine) to leave the other benches' time-outs their room on two cores.
set blocks {
    sampling benches/model/sampling.spice
    stage benches/stage.spice
    gain benches/gain.spice
    closed_loop benches/model/closed_loop.spice
    step benches/step.spice
    noise benches/noise.spice
}
set started {}
foreach {name deck} $blocks {
    if {[llength $started] >= 2} {
        finish [lindex $started 0]
        set started [lrange $started 1 end]
    }
    launch $name $deck
    lappend started $name
}
foreach name $started {
    finish $name
}
foreach file {sampling.txt stage.txt step.txt} {
    if {![file exists $file]} {
        fail "the block simulations wrote no $file"
    }
}

# fit the parameters
progress "fitting the parameters"
figures "parameter fit" python3 [file join $root meas model.py] params --dir $folder \
    --temp $::env(SIGNOFF_TEMP)

# build the model
if {[catch {exec iverilog -g2012 -o model.vvp [file join $root model decabo_stage.sv] \
        [file join $root model decabo_tb.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}

proc run_model {args} {
    if {[catch {exec vvp -n model.vvp +params=decabo_stage.params {*}$args} message]} {
        fail "vvp failed: $message"
    }
    progress [lindex [split $message "\n"] 0]
}

# 4096-sample coherent sine, noise on
# 449 cycles is prime, so no harmonic up to the ninth folds onto the tone or DC.
progress "4096 samples, noise on"
run_model +out=model_sine.txt +samples=4096 +cycles=449 +amplitude=0.4 +noise=1 +seed=1
figures "model spectrum" python3 [file join $root meas model.py] spectrum --file model_sine.txt \
    --cycles 449 --samples 4096

# the same stimulus on the model, noise off, against the transistors
if {$compare} {
    finish sine
    run_model +out=model_stimulus.txt +samples=64 +skip=4 +cycles=7 +amplitude=0.4 +noise=0
    figures "model against transistors" python3 [file join $root meas model.py] gap \
        --model model_stimulus.txt --dir $folder
}
