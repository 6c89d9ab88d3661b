package ifneeded danlay 0.1 [list apply {dir {
    source [file join $dir danlay.tcl]
    source [file join $dir caparray.tcl]
    source [file join $dir guardring.tcl]
    source [file join $dir npnarray.tcl]
    source [file join $dir mosrow.tcl]
    source [file join $dir ccpair.tcl]
    source [file join $dir mirror.tcl]
    package provide danlay 0.1
}} $dir]
