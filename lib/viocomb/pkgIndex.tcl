package ifneeded viocomb::passives 0.1 [list source [file join $dir passives.tcl]]
package ifneeded viocomb::equations 0.1 [list source [file join $dir equations.tcl]]
package ifneeded viocomb::classifier 0.1 [list source [file join $dir classifier.tcl]]
package ifneeded viocomb::explore 0.1 [list source [file join $dir explore.tcl]]
