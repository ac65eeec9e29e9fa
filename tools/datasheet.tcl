# Datasheet of local_array_16x8

package require json
source [file join [file dirname [file normalize [info script]]] rst.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable columns {row where value unit netlist}
    variable table_header {Row Limit Worst Unit Where Least Greatest Status}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Function of each port of the block, by the name of its bus
    variable functions {
        WWL   {write wordlines, active high}
        RWL   {read wordlines, active high}
        CLE   {column enable, high in the selected column of a write}
        DRN   {driver enable of the LSBD and the write drivers, active low}
        EQ    {write bitline equalizer enable, active high}
        PREB  {RBL precharge, active low}
        RDE   {read enable of the GRBL pull-down}
        WD    {write data of each column}
        GRBL  {global read bitlines, pulled low when the read cell stores 0}
        VDDWB {supply of the write bitline drivers alone, tied to VDD in a macro}
        VDD   {supply of everything else}
        VSS   {ground, and the guard ring}
    }
}

# Stop with a message about the input
proc datasheet::fail {message} {
    return -code error -errorcode {INPUT DATASHEET} $message
}

proc datasheet::is_number {word} {
    variable number_pattern
    return [regexp $number_pattern $word]
}

proc datasheet::read_text {path} {
    if {![file isfile $path]} {
        fail "$path: file missing"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {[string trim $text] eq ""} {
        fail "$path: empty file"
    }
    return $text
}

# Split one CSV line, with fields in double quotes where they hold a comma
proc datasheet::split_csv {where line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> quoted end rest]} {
            lappend fields [string map {{""} {"}} $quoted]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $rest -> plain end rest]} {
            lappend fields $plain
        } else {
            fail "$where: unparsed line, a field with an unclosed or stray quote"
        }
        if {$end eq ""} {
            return $fields
        }
    }
}

# Read values.csv; return the values in file order, each a dict of row, where, value and line
proc datasheet::read_values {path} {
    variable columns
    set lines [split [string trimright [read_text $path] \n] \n]
    set header [split_csv $path:1 [string trimright [lindex $lines 0] \r]]
    set places {}
    foreach column $columns {
        set place [lsearch -exact $header $column]
        if {$place < 0} {
            fail "$path:1: column '$column' missing from the header '[join $header ,]'"
        }
        dict set places $column $place
    }

    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            fail "$path:$number: empty line"
        }
        set fields [split_csv $path:$number $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path:$number: want [llength $header] fields, got [llength $fields]"
        }
        set row [lindex $fields [dict get $places row]]
        set value [lindex $fields [dict get $places value]]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $row]} {
            fail "$path:$number: row '$row' is not a row name"
        }
        if {![is_number $value]} {
            fail "$path:$number: value '$value' is not a number"
        }
        if {[string trim [lindex $fields [dict get $places where]]] eq ""} {
            fail "$path:$number: empty where"
        }
        lappend values [dict create row $row where [lindex $fields [dict get $places where]] \
            value $value unit [lindex $fields [dict get $places unit]] line $number]
    }
    if {![llength $values]} {
        fail "$path: no values"
    }
    return $values
}

# Parse a limit as signoff writes it; return a dict with min and max where set
proc datasheet::parse_limit {text} {
    if {$text eq "no limit"} {
        return {}
    }
    set limit {}
    foreach part [split $text ,] {
        set words [regexp -all -inline {\S+} $part]
        if {[llength $words] != 3 || [lindex $words 0] ne "at" || ![is_number [lindex $words 2]]} {
            return -code error "limit '$text' not understood"
        }
        switch -- [lindex $words 1] {
            least { set side min }
            most { set side max }
            default { return -code error "limit '$text' not understood" }
        }
        if {[dict exists $limit $side]} {
            return -code error "limit '$text' not understood"
        }
        dict set limit $side [lindex $words 2]
    }
    return $limit
}

# Read table.md; return its rows, each a dict of its cells, its limit and its line
proc datasheet::read_table {path} {
    variable table_header
    set lines [split [string trimright [read_text $path] \n] \n]
    set header "| [join $table_header { | }] |"
    if {[string trim [lindex $lines 0]] ne $header} {
        fail "$path:1: want the header '$header', got '[lindex $lines 0]'"
    }
    if {![regexp {^\|(---\|){8}$} [string trim [lindex $lines 1]]]} {
        fail "$path:2: want the rule under the header, got '[lindex $lines 1]'"
    }

    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set line [string trim $line]
        if {![string match "|*|" $line] || [string length $line] < 2} {
            fail "$path:$number: unparsed line, not a table row: '$line'"
        }

        # Keep an escaped bar of the description apart from the cell borders
        set inner [string map [list "\\|" \x01] [string range $line 1 end-1]]
        set cells [lmap cell [split $inner |] {string map [list \x01 |] [string trim $cell]}]
        if {[llength $cells] != [llength $table_header]} {
            fail "$path:$number: want [llength $table_header] cells, got [llength $cells]"
        }
        set row [dict create line $number]
        foreach name $table_header cell $cells {
            dict set row $name $cell
        }
        if {[catch {parse_limit [dict get $row Limit]} limit]} {
            fail "$path:$number: $limit"
        }
        dict set row limit $limit

        # A row without values has empty figures
        set figures [lmap name {Worst Least Greatest} {dict get $row $name}]
        if {$figures eq {{} {} {}}} {
            dict set row measured 0
        } else {
            foreach name {Worst Least Greatest} {
                if {![is_number [dict get $row $name]]} {
                    fail "$path:$number: $name '[dict get $row $name]' is not a number"
                }
            }
            if {[dict get $row Where] eq ""} {
                fail "$path:$number: Where is empty"
            }
            dict set row measured 1
        }
        if {[dict get $row Row] eq "" || [dict get $row Status] eq ""} {
            fail "$path:$number: Row or Status is empty"
        }
        dict set row stretch [string match "*(stretch)" [dict get $row Status]]
        lappend rows $row
    }
    if {![llength $rows]} {
        fail "$path: no rows"
    }
    return $rows
}

# Distance of a value inside its limits, negative outside; 0 for a row without limits
proc datasheet::margin {limit value} {
    set margins {}
    if {[dict exists $limit min]} {
        lappend margins [expr {$value - [dict get $limit min]}]
    }
    if {[dict exists $limit max]} {
        lappend margins [expr {[dict get $limit max] - $value}]
    }
    if {![llength $margins]} {
        return 0.0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Worst value of a row: the first of least margin, as signoff picks it
proc datasheet::worst_of {limit values} {
    set worst [lindex $values 0]
    foreach entry $values {
        if {[margin $limit [dict get $entry value]] < [margin $limit [dict get $worst value]]} {
            set worst $entry
        }
    }
    return $worst
}

# Compare a table figure with a value at the five digits that signoff prints
proc datasheet::same {printed value} {
    return [expr {$printed == [format %.5g $value]}]
}

# Pair each measured table row with the next group of values.csv, and hold its figures to them
proc datasheet::join_rows {table_path table values_path values} {
    set groups {}
    foreach entry $values {
        dict lappend groups [dict get $entry row] $entry
    }
    set names [dict keys $groups]

    # A row name that comes back after another row has broken the order
    set previous ""
    set seen {}
    foreach entry $values {
        set name [dict get $entry row]
        if {$name ne $previous && [dict exists $seen $name]} {
            fail "$values_path:[dict get $entry line]: row $name comes again after row $previous"
        }
        dict set seen $name 1
        set previous $name
    }

    set joined {}
    set index 0
    foreach row $table {
        set where "$table_path:[dict get $row line]"
        if {![dict get $row measured]} {
            dict set row name ""
            dict set row values {}
            lappend joined $row
            continue
        }
        if {$index >= [llength $names]} {
            fail "$where: row '[dict get $row Row]' has no values in $values_path"
        }
        set name [lindex $names $index]
        set group [dict get $groups $name]
        incr index
        set limit [dict get $row limit]
        set numbers [lmap entry $group {dict get $entry value}]
        set least [tcl::mathfunc::min {*}$numbers]
        set greatest [tcl::mathfunc::max {*}$numbers]
        set worst [worst_of $limit $group]

        # Hold the printed worst to the values, by the rule of its limit
        if {![same [dict get $row Worst] [dict get $worst value]]} {
            if {[dict exists $limit min] && ![dict exists $limit max]} {
                set rule "the least"
            } elseif {[dict exists $limit max] && ![dict exists $limit min]} {
                set rule "the greatest"
            } elseif {[dict size $limit]} {
                set rule "the nearest its limits"
            } else {
                set rule "the first"
            }
            fail "$where: Worst [dict get $row Worst] of row $name is not $rule of its [llength $numbers] values in $values_path, [format %.5g [dict get $worst value]]"
        }
        foreach {column figure} [list Least $least Greatest $greatest] {
            if {![same [dict get $row $column] $figure]} {
                fail "$where: $column [dict get $row $column] of row $name differs from its values in $values_path, [format %.5g $figure]"
            }
        }
        set places [lmap entry $group {
            if {![same [dict get $row Worst] [dict get $entry value]]} continue
            dict get $entry where
        }]
        if {[dict get $row Where] ni $places} {
            fail "$where: Where '[dict get $row Where]' of row $name holds no value [dict get $row Worst] in $values_path"
        }
        dict set row name $name
        dict set row values $group
        lappend joined $row
    }
    if {$index < [llength $names]} {
        fail "$values_path: row [lindex $names $index] has no row in $table_path"
    }
    return $joined
}

# Read the signoff version from report.json
proc datasheet::read_version {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} report]} {
        fail "$path: not JSON"
    }
    if {![dict exists $report version] || [string trim [dict get $report version]] eq ""} {
        fail "$path: no signoff version"
    }
    return [list [dict get $report version] $report]
}

# Revision of the checkout that holds the run folder, marked where the run's own record of its
# inputs differs from the files of that revision
proc datasheet::run_revision {folder report} {
    if {[catch {exec git -C $folder rev-parse --show-toplevel} top]} {
        fail "$folder: not in a git checkout, so give its revision with -revision"
    }
    set revision [string trim [exec git -C $top rev-parse --short HEAD]]
    set changed {}
    if {[dict exists $report inputs]} {
        dict for {path digest} [dict get $report inputs] {
            if {[catch {exec git -C $top cat-file -e HEAD:$path}]} {
                continue
            }
            set committed [lindex [exec git -C $top show HEAD:$path | sha256sum] 0]
            if {$committed ne $digest} {
                lappend changed $path
            }
        }
    }
    if {[llength $changed]} {
        append revision " with [llength $changed] inputs that differ from it ([join $changed {, }])"
    }
    set relative [string range [file normalize $folder] [string length [file normalize $top]]+1 end]
    return [list $revision $relative]
}

# Read the pins of the LEF abstract; return the macro's size and its ports with bus bits grouped
proc datasheet::read_lef {path} {
    set text [read_text $path]
    if {![regexp {(?n)^\s*MACRO\s+(\S+)} $text -> macro]} {
        fail "$path: no MACRO"
    }
    if {![regexp {(?n)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> macro_width macro_height]} {
        fail "$path: no SIZE of macro $macro"
    }

    # Collect each pin's direction and use, line by line
    set pins {}
    set pin ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$pin eq "" && [lindex $words 0] eq "PIN" && [llength $words] == 2} {
            set pin [lindex $words 1]
            set body [dict create DIRECTION "" USE ""]
        } elseif {$pin ne "" && $words eq [list END $pin]} {
            lappend pins $pin $body
            set pin ""
        } elseif {$pin ne "" && [lindex $words 0] in {DIRECTION USE} && [lindex $words end] eq ";"} {
            dict set body [lindex $words 0] [lindex $words 1]
        }
    }
    if {$pin ne ""} {
        fail "$path: pin $pin has no END"
    }

    set ports {}
    set order {}
    set count 0
    foreach {pin body} $pins {
        incr count
        set direction [dict get $body DIRECTION]
        set use [dict get $body USE]
        if {$direction eq "" || $use eq ""} {
            fail "$path: pin $pin lacks its DIRECTION or USE"
        }
        set bit ""
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $pin -> base bit]} {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
                fail "$path: pin name '$pin' not understood"
            }
            set base $pin
        }
        if {![dict exists $ports $base]} {
            lappend order $base
            dict set ports $base [dict create bits {} direction $direction use $use]
        }
        set port [dict get $ports $base]
        if {[dict get $port direction] ne $direction || [dict get $port use] ne $use} {
            fail "$path: bits of $base differ in direction or use"
        }
        dict lappend port bits $bit
        dict set ports $base $port
    }
    if {!$count} {
        fail "$path: no PIN"
    }
    set grouped {}
    foreach base $order {
        set port [dict get $ports $base]
        set bits [dict get $port bits]
        if {$bits eq {{}}} {
            set name $base
            set width 1
        } else {
            set count_bits [llength $bits]
            set expected {}
            for {set i 0} {$i < $count_bits} {incr i} {
                lappend expected $i
            }
            if {"" in $bits || [lsort -integer $bits] ne $expected} {
                fail "$path: bits of $base are not 0 to [expr {[llength $bits] - 1}]"
            }
            set name "$base\[[expr {[llength $bits] - 1}]:0\]"
            set width [llength $bits]
        }
        lappend grouped [dict create base $base name $name width $width \
            direction [string tolower [dict get $port direction]] use [string tolower [dict get $port use]]]
    }
    return [dict create macro $macro width $macro_width height $macro_height ports $grouped pins $count]
}

# Split a line of a bar-separated input into trimmed fields
proc datasheet::bar_fields {line} {
    return [lmap field [split $line |] {string trim $field}]
}

# Read the studies outside CI
proc datasheet::read_studies {path} {
    set studies {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set fields [bar_fields $line]
        switch -- [lindex $fields 0] {
            study {
                if {[llength $fields] != 5 || "" in $fields} {
                    fail "$path:$number: want 'study | NAME | TITLE | DOCUMENT | SCOPE'"
                }
                lassign $fields -> name title document scope
                dict set studies $name [dict create title $title document $document scope $scope figures {}]
            }
            figure {
                if {[llength $fields] != 9} {
                    fail "$path:$number: want 9 fields in a figure line, got [llength $fields]"
                }
                lassign $fields -> name point figure value unit status command made
                if {![dict exists $studies $name]} {
                    fail "$path:$number: figure of study '$name' before its study line"
                }
                if {![is_number $value]} {
                    fail "$path:$number: value '$value' is not a number"
                }
                if {$point eq "" || $figure eq "" || $status eq "" || $command eq "" || $made eq ""} {
                    fail "$path:$number: empty field in a figure line"
                }
                set study [dict get $studies $name]
                dict lappend study figures [list $point $figure $value $unit $status $command $made]
                dict set studies $name $study
            }
            default {
                fail "$path:$number: unparsed line '[string trim $line]'"
            }
        }
    }
    dict for {name study} $studies {
        if {![llength [dict get $study figures]]} {
            fail "$path: study $name has no figures"
        }
    }
    return $studies
}

# Read the pictures and the runs they were made from
proc datasheet::read_pictures {path} {
    set pictures {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set fields [bar_fields $line]
        if {[llength $fields] != 5 || [lindex $fields 0] ne "picture" || "" in $fields} {
            fail "$path:$number: want 'picture | FILE | CAPTION | SCRIPT | SOURCE'"
        }
        lassign $fields -> file caption script source
        set image [file join [file dirname $path] $file]
        if {![file isfile $image]} {
            fail "$path:$number: $image: file missing"
        }
        lappend pictures [dict create image [file normalize $image] caption $caption script $script source $source]
    }
    return $pictures
}

# Corner of a where field, and its supply where the row sweeps it
proc datasheet::place {where} {
    set corner [lindex [split $where ", "] 0]
    set supply ""
    regexp {vdd=([0-9.]+)} $where -> supply
    return [list $corner $supply]
}

# Printed figure with its unit
proc datasheet::with_unit {value unit} {
    return [string trim "[format %.5g $value] $unit"]
}

proc datasheet::limit_text {row} {
    set text [dict get $row Limit]
    if {[dict size [dict get $row limit]] && [dict get $row Unit] ne ""} {
        append text " [dict get $row Unit]"
    }
    return $text
}

proc datasheet::status_text {row} {
    return [string trim [string map {"(stretch)" ""} [dict get $row Status]]]
}

# Path from the output's folder to FILE
proc datasheet::relative {file output} {
    set from [file split [file dirname [file normalize $output]]]
    set to [file split [file normalize $file]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [concat [lrepeat [expr {[llength $from] - $common}] ..] [lrange $to $common end]]
    return [join $parts /]
}

# Specification rows as a list-table
proc datasheet::spec_table {rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: 18 34 12 12 14 10" ""]
    lappend lines {*}[rst::table_row {Row Meaning Limit Worst Where Status}]
    foreach row $rows {
        if {[dict get $row measured]} {
            set worst [with_unit [dict get $row Worst] [dict get $row Unit]]
            set where [dict get $row Where]
        } else {
            set worst "none"
            set where ""
        }
        set name [dict get $row name]
        if {$name eq ""} {
            set name "(not measured)"
        }
        lappend lines {*}[rst::table_row [list $name [dict get $row Row] [limit_text $row] $worst $where [status_text $row]]]
    }
    return $lines
}

proc datasheet::heading {title mark} {
    return [list $title [string repeat $mark [string length $title]] ""]
}

# A run folder as its checkout names it, so that no path of one machine lands in the datasheet
proc datasheet::shown {path} {
    set full [file normalize $path]
    if {[catch {exec git -C $full rev-parse --show-toplevel} top]} {
        return $path
    }
    set top [file normalize [string trim $top]]
    if {[string first $top/ $full/] != 0} {
        return $path
    }
    set relative [string range $full [expr {[string length $top] + 1}] end]
    return [expr {$relative eq "" ? "." : $relative}]
}

# Write the datasheet's lines
proc datasheet::compose {run command source version pending rows lef studies pictures output} {
    variable functions
    set lines [list ".. Generated by tools/datasheet.tcl from the signoff run in [shown $run] of its checkout; do not edit by hand." \
        ".. Made with: $command" \
        ".. make datasheet RUN=FOLDER draws the pictures and then runs the same command." ""]
    lappend lines {*}[heading "[dict get $lef macro] datasheet" =]

    # Block
    set ports [dict get $lef ports]
    lappend lines "[dict get $lef macro] is an 8T SRAM local array on SKY130 with 16 rows and 8 columns of bitcells.\
        Each column holds 16 cells on one read bitline (RBL) and one write bitline pair (WBL, WBLN).\
        A write selects one column and half-selects the seven others, which read their own data and write it back in the same cycle\
        through a low-swing bitline driver (LSBD) onto floating write bitlines, which a transmission gate equalizes between cycles.\
        A read pulls the global read bitline GRBL of a column low when the addressed cell stores 0.\
        A dummy column stands at each edge of the core and a dummy row at each end of every column, and a guard ring tied to VSS encloses the block." ""
    lappend lines "The LEF abstract is a block of [format %.2f [dict get $lef width]] um by [format %.2f [dict get $lef height]] um with [dict get $lef pins] pins.\
        Nothing is drawn on met4 or above, so the level above can route over the block there." ""
    lappend lines "Figures from signoff run at revision [dict get $source revision] with signoff $version\
        (``[dict get $source folder]``, its ``spec/values.csv`` and ``spec/table.md``)." ""

    # Ports
    lappend lines {*}[heading Ports -]
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 16 8 12 10 54" ""
    lappend lines {*}[rst::table_row {Port Width Direction Use Function}]
    foreach port $ports {
        set base [dict get $port base]
        if {![dict exists $functions $base]} {
            fail "port $base of the LEF abstract has no function in tools/datasheet.tcl"
        }
        lappend lines {*}[rst::table_row [list [dict get $port name] [dict get $port width] [dict get $port direction] \
            [dict get $port use] [dict get $functions $base]]]
    }
    lappend lines "" "The ports are those of ``views/local_array_16x8.lef``. GRBL is precharged by the level above, which the testbenches model with a pMOS and 150 fF." ""

    # Operating range
    set corners {}
    set low_rows {}
    foreach row $rows {
        foreach entry [dict get $row values] {
            lassign [place [dict get $entry where]] corner supply
            if {[regexp {^(tt|ss|ff|sf|fs)_(m40|27|125)$} $corner]} {
                dict set corners $corner 1
            }
            if {$supply ne "" && $supply != 1.0 && [dict get $row name] ni $low_rows} {
                lappend low_rows [dict get $row name]
            }
        }
    }
    lappend lines {*}[heading "Operating range" -]
    lappend lines "The block is specified at 1.0 V from -40 C to 125 C.\
        Its corners cross the five process corners of the kit's models with three temperatures, and the run holds figures at the corners marked below.\
        Rows that sweep the supply also hold 0.9 V, the low end of the supply range." ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" {*}[rst::table_row {Process {-40 C} {27 C} {125 C}}]
    foreach process {tt ss ff sf fs} {
        set entries [list $process]
        foreach temperature {m40 27 125} {
            set corner ${process}_$temperature
            lappend entries [expr {[dict exists $corners $corner] ? $corner : "not run"}]
        }
        lappend lines {*}[rst::table_row $entries]
    }
    lappend lines ""
    if {[llength $low_rows]} {
        lappend lines "The rows that hold a figure at 0.9 V give their worst at each supply:" ""
        lappend lines ".. list-table::" "   :header-rows: 1" "" {*}[rst::table_row {Row Limit Supply Worst Where Status}]
        foreach row $rows {
            if {[dict get $row name] ni $low_rows} {
                continue
            }
            set supplies {}
            foreach entry [dict get $row values] {
                lassign [place [dict get $entry where]] corner supply
                if {$supply eq ""} {
                    set supply 1.0
                }
                dict lappend supplies $supply $entry
            }
            foreach supply [lsort -real -decreasing [dict keys $supplies]] {
                set worst [worst_of [dict get $row limit] [dict get $supplies $supply]]
                set value [dict get $worst value]
                set margin [margin [dict get $row limit] $value]
                set status [expr {![dict size [dict get $row limit]] ? "measured" : $margin >= 0 ? "met" : "missed"}]
                lappend lines {*}[rst::table_row [list [dict get $row name] [limit_text $row] "$supply V" \
                    [with_unit $value [dict get $row Unit]] [dict get $worst where] $status]]
            }
        }
        lappend lines ""
    }

    # Specification
    set binding {}
    set stretch {}
    foreach row $rows {
        if {[dict get $row stretch]} {
            lappend stretch $row
        } else {
            lappend binding $row
        }
    }
    lappend lines {*}[heading Specification -]
    lappend lines "Every row must hold at every corner and sample that the run gives it, on the extracted netlists.\
        Worst is the figure nearest the limit, and Where names its corner." ""
    lappend lines {*}[spec_table $binding] ""

    # Quote the open item of each missed row from the run's report
    set open {}
    foreach row $binding {
        if {[string match "missed*" [dict get $row Status]]} {
            set text "no open item in the report"
            if {[dict exists $pending [dict get $row name]]} {
                set text [dict get $pending [dict get $row name]]
            }
            lappend open "- [dict get $row name]: $text"
        }
    }
    if {[llength $open]} {
        lappend lines "The run records each missed row with its open item in ``signoff/pending``:" "" {*}$open ""
    }
    if {[llength $stretch]} {
        lappend lines {*}[heading "Stretch rows" -]
        lappend lines "Stretch rows are measured and printed in every run, and gate nothing." ""
        lappend lines {*}[spec_table $stretch] ""
    }

    # Mismatch
    set mismatch {}
    foreach row $rows {
        foreach entry [dict get $row values] {
            if {[regexp {sample} [dict get $entry where]]} {
                lappend mismatch $row
                break
            }
        }
    }
    if {[llength $mismatch]} {
        lappend lines {*}[heading Mismatch -]
        lappend lines "Mismatch samples load the kit's local mismatch models on top of the process corner, with fixed seeds.\
            A row without a statistic must hold in every sample, and 3sigma rows give the mean less and plus three sigma." ""
        lappend lines ".. list-table::" "   :header-rows: 1" "" {*}[rst::table_row {Row Corner Statistic Samples Figures Limit}]
        foreach row $mismatch {
            set places {}
            foreach entry [dict get $row values] {
                set where [dict get $entry where]
                if {[regexp {^(\S+), (\S+) of ([0-9]+) samples$} $where -> corner statistic count]} {
                    dict lappend places "$corner|$statistic|$count" [dict get $entry value]
                } elseif {[regexp {^(\S+) sample ([0-9]+)$} $where -> corner sample]} {
                    dict lappend places "$corner|every sample|" [dict get $entry value]
                }
            }
            # Give a row held in every sample one line, its samples counted at each corner
            set every {}
            dict for {key numbers} $places {
                lassign [split $key |] corner statistic count
                if {$count eq ""} {
                    dict lappend every [llength $numbers] $corner {*}$numbers
                    continue
                }
                set figures [join [lmap number $numbers {with_unit $number [dict get $row Unit]}] ", "]
                lappend lines {*}[rst::table_row [list [dict get $row name] $corner $statistic $count $figures [limit_text $row]]]
            }
            dict for {count list} $every {
                set corners {}
                set numbers {}
                foreach item $list {
                    if {[is_number $item]} {
                        lappend numbers $item
                    } else {
                        lappend corners $item
                    }
                }
                set unit [dict get $row Unit]
                set figures "[with_unit [tcl::mathfunc::min {*}$numbers] $unit] to [with_unit [tcl::mathfunc::max {*}$numbers] $unit]"
                set named [expr {[llength $corners] > 3 ? "[llength $corners] corners" : [join $corners ", "]}]
                lappend lines {*}[rst::table_row [list [dict get $row name] $named "every sample" "$count at each" $figures [limit_text $row]]]
            }
        }
        lappend lines ""
    }

    # Studies
    lappend lines {*}[heading "Studies outside CI" -]
    lappend lines "These studies run outside CI, each on the revision that its figures name, so their figures are not those of the run above." ""
    dict for {name study} $studies {
        lappend lines {*}[heading [dict get $study title] ~]
        lappend lines "[dict get $study scope] The figures are copied from the [dict get $study document]." ""
        lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 12 26 10 12 40" "" {*}[rst::table_row {Point Figure Value Status Run}]
        foreach figure [dict get $study figures] {
            lassign $figure point label value unit status command made
            lappend lines {*}[rst::table_row [list $point $label [string trim "$value $unit"] $status "``$command`` at $made"]]
        }
        lappend lines ""
    }

    # Pictures
    if {[llength $pictures]} {
        lappend lines {*}[heading Pictures -]
        foreach picture $pictures {
            lappend lines ".. figure:: [relative [dict get $picture image] $output]" "" \
                "   [dict get $picture caption] Made by [dict get $picture script] from [dict get $picture source]." ""
        }
    }
    return $lines
}

proc datasheet::main {arguments} {
    variable root
    set usage "usage: tclsh tools/datasheet.tcl RUN_FOLDER OUTPUT.rst ?-revision REV? ?-studies FILE? ?-pictures FILE? ?-lef FILE?"
    if {[llength $arguments] < 2 || [llength $arguments] % 2} {
        fail $usage
    }
    set options [dict create -revision "" -studies [file join $root doc datasheet studies.txt] \
        -pictures [file join $root doc datasheet pictures.txt] -lef [file join $root views local_array_16x8.lef]]
    set given [lassign $arguments run output]
    foreach {name value} $given {
        if {![dict exists $options $name]} {
            fail $usage
        }
        dict set options $name $value
    }
    if {![file isdirectory $run]} {
        fail "$run: run folder missing"
    }

    # Read and check every input before writing
    set values_path [file join $run spec values.csv]
    set table_path [file join $run spec table.md]
    set values [read_values $values_path]
    set table [read_table $table_path]
    set rows [join_rows $table_path $table $values_path $values]
    lassign [read_version [file join $run report.json]] version report
    set lef [read_lef [dict get $options -lef]]
    set studies [read_studies [dict get $options -studies]]
    set pictures {}
    if {[dict get $options -pictures] ne "none"} {
        set pictures [read_pictures [dict get $options -pictures]]
    }
    if {[dict get $options -revision] ne ""} {
        set source [dict create revision [dict get $options -revision] folder $run]
    } else {
        lassign [run_revision $run $report] revision folder
        set source [dict create revision $revision folder $folder]
    }

    # Take the open items of the spec rows from the report
    set pending {}
    if {[dict exists $report checks spec items]} {
        foreach item [dict get $report checks spec items] {
            if {[dict exists $item name] && [dict exists $item pending]} {
                dict set pending [dict get $item name] [dict get $item pending]
            }
        }
    }

    set command "tclsh tools/datasheet.tcl [join [lmap argument $arguments {expr {[file exists $argument] && [file isdirectory $argument] ? [shown $argument] : $argument}}] { }]"
    set lines [compose $run $command $source $version $pending $rows $lef $studies $pictures $output]
    rst::write_report $output $lines
    puts "datasheet: [llength $values] values in [llength $rows] rows, revision [dict get $source revision], signoff $version"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    try {
        datasheet::main $::argv
    } trap INPUT {message} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
