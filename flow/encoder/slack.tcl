# Worst slack of every check of the routed encoder

# Load the slow and fast views
define_corners slow fast
foreach corner {slow fast} {
    set library $::env([string toupper $corner]_LIB_FILES)
    read_liberty -corner $corner $library
    puts "liberty $corner $library"
}

# Load the routed block and its constraints
read_db $::env(ENCODER_RESULTS)/6_final.odb
read_spef $::env(ENCODER_RESULTS)/6_final.spef
read_sdc $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]

# List the worst path to every endpoint at each corner
# A role of several words (output setup) is joined with underscores.
foreach corner {slow fast} {
    foreach side {max min} {
        set ends [find_timing_paths -path_delay $side -corner $corner -group_path_count 100000 -endpoint_path_count 1]
        foreach end $ends {
            set role [string map {" " _} [$end check_role]]
            puts "end $corner $role [get_full_name [$end pin]] [sta::time_sta_ui [$end slack]]"
        }
    }
}
puts "slack done"
