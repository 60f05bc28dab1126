# run by layout/extract.tcl as: magic -dnull -noconsole -rcfile RC layout/extract_magic.tcl
# with VIOCOMB_CUT (the cut GDS), VIOCOMB_TOP and VIOCOMB_MODE (plain or rc) set, in the run folder
crashbackups stop
if {[catch {
    drc off
    gds read $::env(VIOCOMB_CUT)
    if {[cellname list exists $::env(VIOCOMB_TOP)] eq 0} {
        error "no cell $::env(VIOCOMB_TOP) in $::env(VIOCOMB_CUT)"
    }
    load $::env(VIOCOMB_TOP)
    select top cell
    expand

    # device and wire extraction
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extresist simplify off
    port makeall
    extract all
    if {$::env(VIOCOMB_MODE) eq "plain"} {
        puts "extract_magic: done"
        quit -noprompt
    }

    # wire resistance
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o $::env(VIOCOMB_TOP).spice
} problem]} {
    puts "extract_magic: $problem"
    quit -noprompt
}
puts "extract_magic: done"
quit -noprompt
