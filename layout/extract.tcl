# ---------------------------------------------------------------------------
# extract.tcl             flat capacitance extraction of a drawn cell
# ---------------------------------------------------------------------------

# Run from the project root with these variables set:
#   EXTRACT_CELL       cell to extract (mult)
#   EXTRACT_GDS        drawn layout (build/layout/mult.gds)
#   EXTRACT_SCHEMATIC  SPICE file whose .subckt line gives the port order
#   EXTRACT_DIR        output folder for CELL.ext and CELL.spice
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl
# Magic leaves a failed script with exit status 0, so every failure below
# ends in an explicit exit 1.

proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

proc schematic_ports {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first "=" $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    fail "$path has no .subckt $cell"
}

proc layout_ports {} {
    set names {}
    set index [port first]
    while {$index ne "" && $index >= 0} {
        lappend names [port $index name]
        set index [port $index next]
    }
    return $names
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

foreach name {EXTRACT_CELL EXTRACT_GDS EXTRACT_SCHEMATIC EXTRACT_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set cell $env(EXTRACT_CELL)
set gds [file normalize $env(EXTRACT_GDS)]
set schematic [file normalize $env(EXTRACT_SCHEMATIC)]
set folder [file normalize $env(EXTRACT_DIR)]
foreach path [list $gds $schematic] {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
}
set ports [schematic_ports $schematic $cell]

# ---------------------------------------------------------------------------
# Read and flatten
# ---------------------------------------------------------------------------

# The flat copy takes the cell's own name, so that ext2spice writes
# .subckt CELL; the hierarchical original is renamed and deleted first.
if {[catch {gds read $gds} message]} {
    fail "$gds: $message"
}
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "$gds has no cell $cell"
}
cellname rename $cell ${cell}_drawn
load ${cell}_drawn
flatten $cell
load $cell
cellname delete ${cell}_drawn
box 0 0 0 0

# ---------------------------------------------------------------------------
# Port order
# ---------------------------------------------------------------------------

# A port drawn as a plain text label (no pin shape in the GDS) is read as
# a label, so it is made a port here.
set drawn [layout_ports]
foreach name $ports {
    if {[lsearch -exact $drawn $name] >= 0} {
        continue
    }
    if {[lsearch -exact [findlabel -glob $name] $name] < 0} {
        fail "port $name of the schematic has no label in $cell"
    }
    findlabel $name
    port make
    set drawn [layout_ports]
    if {[lsearch -exact $drawn $name] < 0} {
        fail "label $name of $cell could not be made a port"
    }
}
foreach name $drawn {
    if {[lsearch -exact $ports $name] < 0} {
        fail "pin $name of $cell is not a port of the schematic"
    }
}
set index 1
foreach name $ports {
    port $name index $index
    incr index
}

# ---------------------------------------------------------------------------
# Extract capacitance only
# ---------------------------------------------------------------------------

file mkdir $folder
cd $folder
file delete -force $cell.ext $cell.spice
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist off
ext2spice -o $cell.spice
foreach path [list $cell.ext $cell.spice] {
    if {![file isfile $path]} {
        fail "Magic wrote no [file join $folder $path]"
    }
}
puts "extract.tcl: wrote [file join $folder $cell.spice] and $cell.ext"
exit 0
