# Model with some of its terms off

set folder [lindex $argv 0]
set terms [lrange $argv 1 end]
if {$folder eq "" || ![file exists [file join $folder decabo_stage.params]]} {
    puts stderr "model_terms: give a finished model run folder and the terms to switch off"
    exit 2
}
set root [pwd]
set model [file join $root meas model.py]

proc run {label args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts stderr "model_terms: $label failed: $output"
        exit 1
    }
    return $output
}

# read the corner temperature from the run's own parameters
set handle [open [file join $folder decabo_stage.params]]
set text [read $handle]
close $handle
if {![regexp -line {^temp_k (\S+)$} $text -> kelvin]} {
    puts stderr "model_terms: no temp_k in the run's parameters"
    exit 1
}

# refit with the terms off and build the model
puts "model_terms: $folder, terms off: [expr {[llength $terms] ? $terms : {none}}]"
puts [run "parameter fit" python3 $model params --dir $folder --temp [expr {$kelvin - 273.15}] \
    --out terms.params --without {*}$terms]
cd $folder
run iverilog iverilog -g2012 -o terms.vvp [file join $root model decabo_stage.sv] \
    [file join $root model decabo_tb.sv]

# 4096-sample sine with noise, then the sine bench's stimulus without
puts "model_terms: 4096 samples, noise on"
run vvp vvp -n terms.vvp +params=terms.params +out=terms_sine.txt +samples=4096 +cycles=449 \
    +amplitude=0.4 +noise=1 +seed=1
puts [run spectrum python3 $model spectrum --file terms_sine.txt --cycles 449 --samples 4096]
puts "model_terms: the sine bench's 64 samples, noise off"
run vvp vvp -n terms.vvp +params=terms.params +out=terms_stimulus.txt +samples=64 +skip=4 \
    +cycles=7 +amplitude=0.4 +noise=0
if {[file exists sine.txt]} {
    puts [run "comparison" python3 $model gap --model terms_stimulus.txt --dir $folder]
} else {
    puts [run spectrum python3 $model spectrum --file terms_stimulus.txt --cycles 7 --samples 64]
}
