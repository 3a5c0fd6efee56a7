# Merge the core's extracted fingers

# Usage: tclsh flow/merge_fingers.tcl FINGERS MAGIC OUT SCHEMATIC...
# FINGERS is Magic's flat extraction with distributed junctions, MAGIC its default extraction of
# the same layout, and SCHEMATIC the netlists whose subcircuit core the layout draws.
# Each device's parallel fingers become one device with summed W, nf the finger count and the
# junction areas and perimeters summed per terminal. Copies made with m would share one mismatch
# draw, so m is never written.

lassign $argv fingers_file magic_file out_file
set schematic_files [lrange $argv 3 end]
if {$out_file eq "" || [llength $schematic_files] == 0} {
    puts stderr "merge_fingers: usage: FINGERS MAGIC OUT SCHEMATIC..."
    exit 2
}

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

# SPICE number with its scale suffix
proc spice_value {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> number suffix] == 0} {
        fail "cannot read the number '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    foreach {name scale} $scales {
        if {[string first $name $suffix] == 0} {
            return [expr {$number * $scale}]
        }
    }
    fail "cannot read the number '$text'"
}

# Joined lines of a netlist, continuations folded in
proc read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match {+*} $line]} {
            if {[llength $lines] == 0} {
                fail "$path starts with a continuation"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# Dict value, or a default where the key is missing
proc dget {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# Key of an unordered net pair
proc pair {a b} {
    return [join [lsort [list $a $b]] " "]
}

# Read one flat extraction
# Returns a dict: ports, mos (list of dicts), mim (list of lines), caps (net pair -> F), lines.
proc read_extraction {path} {
    set ports {}
    set mos {}
    set mim {}
    set caps [dict create]
    set cap_lines {}
    foreach line [read_lines $path] {
        regsub {\s\$.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} $line]} {
            continue
        }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {$head eq ".ends"} {
        } elseif {[string match c* $head]} {
            if {[llength $words] != 4} {
                fail "cannot read the capacitor line '$line' of $path"
            }
            lassign $words name a b value
            dict set caps [pair $a $b] \
                [expr {[dget $caps [pair $a $b] 0.0] + [spice_value $value]}]
            lappend cap_lines $line
        } elseif {[string match x* $head] && [string match *cap_mim* [lindex $words 3]]} {
            lappend mim $words
        } elseif {[string match x* $head] && [llength $words] in {12 13} \
                && [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
            set device [dict create name [lindex $words 0] d [lindex $words 1] \
                g [lindex $words 2] s [lindex $words 3] b [lindex $words 4] \
                model [lindex $words 5]]
            foreach word [lrange $words 6 end] {
                if {[regexp {^(ad|as|pd|ps|w|l|nf)=(\S+)$} $word -> key value] == 0} {
                    fail "cannot read '$word' in '$line' of $path"
                }
                dict set device $key [spice_value $value]
            }
            lappend mos $device
        } else {
            fail "cannot read the line '$line' of $path"
        }
    }
    if {[llength $ports] == 0} {
        fail "$path has no subcircuit line"
    }
    return [dict create ports $ports mos $mos mim $mim caps $caps cap_lines $cap_lines]
}

# Junction area and perimeter per net and body
proc junctions {mos} {
    set totals [dict create]
    foreach device $mos {
        set body [dict get $device b]
        foreach {terminal area perimeter} {d ad pd s as ps} {
            set key "[dict get $device $terminal] $body"
            set old [dget $totals $key {0.0 0.0}]
            dict set totals $key [list [expr {[lindex $old 0] + [dict get $device $area]}] \
                [expr {[lindex $old 1] + [dict get $device $perimeter]}]]
        }
    }
    return $totals
}

# Kit devices of a schematic subcircuit, through its instances
# Each comes back as {model l w nf nets}, with w and nf empty for a capacitor. Inner nets are
# named as signoff names them in a flat extraction (x1/n becomes x1_n).
proc schematic_devices {cell {prefix ""} {outside {}}} {
    global subckts subckt_ports
    if {![dict exists $subckts $cell]} {
        fail "the schematic has no subcircuit $cell"
    }
    set devices {}
    foreach words [dict get $subckts $cell] {
        set kit [lsearch -inline -glob $words sky130_fd_pr__*]
        set first_parameter [lsearch -glob $words *=*]
        set named [lindex $words [expr {$first_parameter < 0 ? "end" : $first_parameter - 1}]]
        set last [expr {$kit ne "" ? $kit : $named}]
        set terminals [lrange $words 1 [expr {[lsearch -exact $words $last] - 1}]]
        set nets {}
        foreach net $terminals {
            lappend nets [dget $outside $net $prefix$net]
        }
        if {[string match sky130_fd_pr__*fet* $last]} {
            set sizes [dict create]
            foreach word $words {
                if {[regexp -nocase {^(w|l|nf)=([0-9.e+-]+)$} $word -> key value]} {
                    dict set sizes [string tolower $key] $value
                }
            }
            foreach key {l w nf} {
                if {![dict exists $sizes $key]} {
                    fail "the schematic device '[join $words]' of $cell has no numeric $key"
                }
            }
            lappend devices [list $last [dict get $sizes l] [dict get $sizes w] [dict get $sizes nf] $nets]
        } elseif {[string match sky130_fd_pr__* $last]} {
            set sizes [dict create l {} w {}]
            foreach word $words {
                if {[regexp -nocase {^(w|l)=([0-9.e+-]+)$} $word -> key value]} {
                    dict set sizes [string tolower $key] $value
                }
            }
            lappend devices [list $last [dict get $sizes l] [dict get $sizes w] {} $nets]
        } elseif {[dict exists $subckts $last]} {
            set inside [dict create]
            foreach port [dict get $subckt_ports $last] net $nets {
                dict set inside $port $net
            }
            lappend devices {*}[schematic_devices $last "$prefix[lindex $words 0]_" $inside]
        } else {
            fail "cannot place the instance '[join $words]' of $cell"
        }
    }
    return $devices
}

# Read the schematic
set subckts [dict create]
set subckt_ports [dict create]
set cell ""
foreach path $schematic_files {
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set cell [lindex $words 1]
            dict set subckts $cell {}
            dict set subckt_ports $cell [lsearch -all -inline -not -regexp [lrange $words 2 end] {=}]
            if {$cell eq "core"} {
                set schematic_ports [lsearch -all -inline -not -regexp [lrange $words 2 end] {=}]
            }
        } elseif {$head eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string match x* $head]} {
            dict lappend subckts $cell $words
        }
    }
}
if {![info exists schematic_ports]} {
    fail "the schematic files hold no subcircuit core"
}
set schematic [schematic_devices core "" \
    [dict create {*}[concat {*}[lmap port $schematic_ports {list $port $port}]]]]
set schematic_count [llength $schematic]

# Read both extractions
set fingers [read_extraction $fingers_file]
set magic [read_extraction $magic_file]
if {[lsort [dict get $fingers ports]] ne [lsort $schematic_ports]} {
    fail "the extraction's ports [dict get $fingers ports] are not the schematic's $schematic_ports"
}

# Drop shorted dummies
set kept {}
set dummies {}
foreach device [dict get $fingers mos] {
    if {[dict get $device d] eq [dict get $device s]} {
        lappend dummies $device
    } else {
        lappend kept $device
    }
}
set mim {}
set mim_dummies 0
foreach words [dict get $fingers mim] {
    if {[lindex $words 1] eq [lindex $words 2]} {
        incr mim_dummies
    } else {
        lappend mim $words
    }
}

# Group the fingers of each device
# Fingers of one device share gate, body, model, length and the pair of diffusion nets.
set groups [dict create]
set order {}
foreach device $kept {
    set key [list [dict get $device model] [dict get $device l] [dict get $device g] \
        [dict get $device b] [pair [dict get $device d] [dict get $device s]]]
    if {![dict exists $groups $key]} {
        lappend order $key
    }
    dict lappend groups $key $device
}

# Sum each group per terminal
set merged {}
foreach key $order {
    set members [dict get $groups $key]
    set first [lindex $members 0]
    set drain [dict get $first d]
    set device [dict create d $drain g [dict get $first g] s [dict get $first s] \
        b [dict get $first b] model [dict get $first model] l [dict get $first l] \
        w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 nf [llength $members]]
    foreach member $members {
        if {[dict get $member d] eq $drain} {
            set map {ad ad as as pd pd ps ps}
        } else {
            set map {ad as as ad pd ps ps pd}
        }
        foreach {to from} $map {
            dict set device $to [expr {[dict get $device $to] + [dict get $member $from]}]
        }
        dict set device w [expr {[dict get $device w] + [dict get $member w]}]
    }
    lappend merged $device
}

# Move each dummy's junctions onto a kept device on the same net and body
# Both sides of such a junction sit on one net, so it carries no voltage; moving it keeps each
# net's junction totals those of the finger netlist.
foreach dummy $dummies {
    set net [dict get $dummy d]
    set body [dict get $dummy b]
    set host -1
    foreach pass {model polarity} {
        set index 0
        foreach device $merged {
            set same_model [expr {[dict get $device model] eq [dict get $dummy model]}]
            set same_polarity [expr {[string range [dict get $device model] 0 17] \
                eq [string range [dict get $dummy model] 0 17]}]
            set match [expr {$pass eq "model" ? $same_model : $same_polarity}]
            if {$match && [dict get $device b] eq $body \
                    && ([dict get $device s] eq $net || [dict get $device d] eq $net)} {
                set host $index
                break
            }
            incr index
        }
        if {$host >= 0} {
            break
        }
    }
    if {$host < 0} {
        fail "no device on net $net with body $body takes the junctions of dummy [dict get $dummy name]"
    }
    set device [lindex $merged $host]
    set side [expr {[dict get $device s] eq $net ? {as ps} : {ad pd}}]
    lassign $side area perimeter
    dict set device $area [expr {[dict get $device $area] + [dict get $dummy ad] + [dict get $dummy as]}]
    dict set device $perimeter \
        [expr {[dict get $device $perimeter] + [dict get $dummy pd] + [dict get $dummy ps]}]
    lset merged $host $device
}

# Name the inner nets as the schematic does
# Benches probe inner nets by their schematic names (v(xdut.xcore.gn1)). Starting from the ports,
# each drawn device is paired with the one schematic device whose sizes and known nets fit, and
# its other nets take that device's names.
proc same_size {a b} {
    if {$a eq "" || $b eq ""} {
        return [expr {$a eq $b}]
    }
    return [expr {abs($a - $b) <= 0.01 * abs($b) + 1e-9}]
}
set drawn {}
foreach device $merged {
    lappend drawn [list [dict get $device model] [dict get $device l] [dict get $device w] \
        [dict get $device nf] [list [dict get $device d] [dict get $device g] [dict get $device s] \
        [dict get $device b]]]
}
foreach words $mim {
    set sizes [dict create l {} w {}]
    foreach word [lrange $words 4 end] {
        regexp -nocase {^(w|l)=(\S+)$} $word -> key value
        dict set sizes [string tolower $key] [spice_value $value]
    }
    lappend drawn [list [lindex $words 3] [dict get $sizes l] [dict get $sizes w] {} \
        [lrange $words 1 2]]
}
set names [dict create]
set taken [dict create]
foreach port $schematic_ports {
    dict set names $port $port
    dict set taken $port $port
}
set open_drawn [lsearch -all -integer -not [lrepeat [llength $drawn] 0] 1]
set open_schematic [lsearch -all -integer -not [lrepeat [llength $schematic] 0] 1]
set progress 1
while {$progress && [llength $open_drawn] > 0} {
    set progress 0
    foreach index $open_drawn {
        lassign [lindex $drawn $index] model l w nf nets
        set fits {}
        foreach candidate $open_schematic {
            lassign [lindex $schematic $candidate] s_model s_l s_w s_nf s_nets
            if {$s_model ne $model || ![same_size $l $s_l] || ![same_size $w $s_w] \
                    || $nf ne $s_nf} {
                continue
            }
            set orders [list $s_nets]
            if {$nf ne ""} {
                lappend orders [lreplace [lreplace $s_nets 0 0 [lindex $s_nets 2]] 2 2 [lindex $s_nets 0]]
            }
            foreach order $orders {
                set fit 1
                foreach net $nets image $order {
                    if {([dict exists $names $net] && [dict get $names $net] ne $image)
                            || ([dict exists $taken $image] && [dict get $taken $image] ne $net)} {
                        set fit 0
                        break
                    }
                }
                if {$fit} {
                    lappend fits [list $candidate $order]
                }
            }
        }
        if {[llength $fits] == 0} {
            fail "no schematic device fits the drawn $model l=$l w=$w nf=$nf on $nets"
        }
        # Pair only when every fit gives the same nets, as repeated units do
        if {[llength [lsort -unique [lmap fit $fits {lindex $fit 1}]]] > 1} {
            continue
        }
        lassign [lindex $fits 0] candidate order
        set swapped($index) [expr {$order ne [lindex $schematic $candidate 4]}]
        foreach net $nets image $order {
            dict set names $net $image
            dict set taken $image $net
        }
        set open_drawn [lsearch -all -inline -not -exact $open_drawn $index]
        set open_schematic [lsearch -all -inline -not -exact $open_schematic $candidate]
        set progress 1
    }
}
if {[llength $open_drawn] > 0} {
    fail "cannot name the nets of [llength $open_drawn] drawn devices from the schematic"
}
proc name {net} {
    global names
    return [dget $names $net $net]
}

# Check against Magic's extraction
set problems {}
set magic_caps [dict get $magic caps]
set finger_caps [dict get $fingers caps]
foreach key [lsort -unique [concat [dict keys $magic_caps] [dict keys $finger_caps]]] {
    set expected [dget $magic_caps $key 0.0]
    set got [dget $finger_caps $key 0.0]
    if {abs($got - $expected) > 1e-21 + 1e-9 * abs($expected)} {
        lappend problems "wiring capacitance $key: $got F written, $expected F extracted"
    }
}
set expected_junctions [junctions [dict get $fingers mos]]
set got_junctions [junctions $merged]
foreach key [lsort -unique [concat [dict keys $expected_junctions] [dict keys $got_junctions]]] {
    lassign [dget $expected_junctions $key {0.0 0.0}] area perimeter
    lassign [dget $got_junctions $key {0.0 0.0}] got_area got_perimeter
    if {abs($got_area - $area) > 1e-6 * (1 + $area) \
            || abs($got_perimeter - $perimeter) > 1e-6 * (1 + $perimeter)} {
        lappend problems "junction on net and body $key: $got_area um2 $got_perimeter um written,\
            $area um2 $perimeter um extracted"
    }
}
set finger_total 0
foreach device $merged {
    incr finger_total [dict get $device nf]
}
if {$finger_total != [llength $kept]} {
    lappend problems "$finger_total fingers merged, [llength $kept] extracted"
}
set unmatched [lsearch -all -inline -not -index 3 $schematic {}]
foreach device $merged {
    set found -1
    set index 0
    foreach candidate $unmatched {
        lassign $candidate model l w nf
        if {$model eq [dict get $device model] && abs($l - [dict get $device l]) < 1e-6 \
                && $nf == [dict get $device nf] && abs($w - [dict get $device w]) <= 0.01 * $w} {
            set found $index
            break
        }
        incr index
    }
    if {$found < 0} {
        lappend problems [format "no schematic device has the drawn %s l=%g w=%g nf=%d" \
            [dict get $device model] [dict get $device l] [dict get $device w] [dict get $device nf]]
    } else {
        set unmatched [lreplace $unmatched $found $found]
    }
}
foreach candidate $unmatched {
    lappend problems "the schematic device [join $candidate] has no drawn match"
}
set device_count [expr {[llength $merged] + [llength $mim]}]
if {$device_count != $schematic_count} {
    lappend problems "$device_count devices written, $schematic_count in the schematic"
}

# Write the merged netlist
# Lines are sorted, so the same layout always gives the same netlist, and each transistor keeps
# the schematic's drain and source.
set transistor_lines {}
set index 0
foreach device $merged {
    if {$swapped($index)} {
        foreach {a b} {d s ad as pd ps} {
            set kept [dict get $device $a]
            dict set device $a [dict get $device $b]
            dict set device $b $kept
        }
    }
    lappend transistor_lines [format "%s %s %s %s %s w=%.9g l=%.9g nf=%d ad=%.9g as=%.9g pd=%.9g ps=%.9g" \
        [name [dict get $device d]] [name [dict get $device g]] [name [dict get $device s]] \
        [name [dict get $device b]] \
        [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device nf] \
        [dict get $device ad] [dict get $device as] [dict get $device pd] [dict get $device ps]]
    incr index
}
set capacitor_lines {}
foreach words $mim {
    lappend capacitor_lines "[name [lindex $words 1]] [name [lindex $words 2]] [join [lrange $words 3 end]]"
}
set wire_lines {}
foreach line [dict get $fingers cap_lines] {
    lassign [regexp -all -inline {\S+} $line] element a b value
    lappend wire_lines "[pair [name $a] [name $b]] $value"
}
set handle [open $out_file w]
puts $handle "* core, extracted by Magic with each device's fingers merged (flow/merge_fingers.tcl)"
puts $handle ".subckt core [join $schematic_ports]"
set index 0
foreach line [concat [lsort $transistor_lines] [lsort $capacitor_lines]] {
    puts $handle "X$index $line"
    incr index
}
set index 0
foreach line [lsort $wire_lines] {
    puts $handle "C$index $line"
    incr index
}
puts $handle ".ends core"
close $handle

# Read back what was written
set written [read_extraction $out_file]
foreach line [read_lines $out_file] {
    if {[regexp -nocase {\sm\s*=} $line]} {
        lappend problems "a multiplier was written: $line"
    }
}
set named_caps [dict create]
dict for {key value} $finger_caps {
    dict set named_caps [pair {*}[lmap net $key {name $net}]] $value
}
set named_junctions [dict create]
dict for {key value} $expected_junctions {
    dict set named_junctions [lmap net $key {name $net}] $value
}
set written_caps [dict get $written caps]
foreach key [lsort -unique [concat [dict keys $written_caps] [dict keys $named_caps]]] {
    set expected [dget $named_caps $key 0.0]
    if {abs([dget $written_caps $key 0.0] - $expected) > 1e-21 + 1e-9 * abs($expected)} {
        lappend problems "the written capacitance $key differs from the extraction's"
    }
}
if {[llength [dict get $written mos]] != [llength $merged]} {
    lappend problems "[llength [dict get $written mos]] transistors read back, [llength $merged] written"
}
set read_back [junctions [dict get $written mos]]
foreach key [dict keys $named_junctions] {
    lassign [dict get $named_junctions $key] area perimeter
    lassign [dget $read_back $key {0.0 0.0}] got_area got_perimeter
    if {abs($got_area - $area) > 1e-6 * (1 + $area) \
            || abs($got_perimeter - $perimeter) > 1e-6 * (1 + $perimeter)} {
        lappend problems "junction on net and body $key read back as $got_area um2 $got_perimeter um"
    }
}

puts [format "merge_fingers: %d fingers became %d devices (%d shorted dummies and %d dummy capacitors dropped), %d capacitors of %d net pairs kept" \
    [llength $kept] [llength $merged] [llength $dummies] $mim_dummies \
    [llength [dict get $fingers cap_lines]] [dict size $finger_caps]]
if {[llength $problems] > 0} {
    foreach problem $problems {
        puts stderr "merge_fingers: $problem"
    }
    exit 1
}
puts "merge_fingers: wiring capacitance equals Magic's on every net pair, junctions equal the finger netlist's on every net and body, no multiplier, $device_count devices as in the schematic, each transistor's nf its drawn finger count and the schematic's"
