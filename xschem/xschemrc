# Project xschemrc: the kit's set-up, then this folder on the symbol path, and
# every schematic netlisted as a .subckt (the leaves are subcircuits).
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set top_is_subckt 1
