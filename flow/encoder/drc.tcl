# Magic DRC of the routed encoder

crashbackups stop
drc euclidean on
drc style drc(full)
drc on
snap internal

# Read the routed layout
# Magic makes an empty cell where the name is not in the GDS, and an empty
# cell has no errors, so a missing cell stops the script without a count.
gds flatten true
gds read $::env(ENCODER_GDS)
set top $::env(ENCODER_TOP)
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts "drc stopped: no cell $top in $::env(ENCODER_GDS)"
    quit -noprompt
}
load $top
select top cell
expand
puts "drc cell $top [box values]"

# Check every layer in the whole hierarchy
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    puts "drc rule [llength $boxes] $why"
    incr total [llength $boxes]
}
puts "drc_errors $total"
quit -noprompt
