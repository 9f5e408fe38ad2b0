# Project symbols first, then xschem's own devices (labels, pins, capacitors)
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
