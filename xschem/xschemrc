# Project-local xschem start-up file: the stock device library and the project's ASAP7 device symbols.
# Pass it with --rcfile; every path is relative to this file, so the project can live anywhere.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file dirname [info script]]]/circuits
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
