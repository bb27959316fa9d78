source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. build xschem]]
