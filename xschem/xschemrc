# KHN filter xschem setup

# Kit library and settings
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)] || $env(PDK) eq {}} {
  set env(PDK) sky130A
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Netlist
set netlist_type spice
set spiceprefix 1
set top_is_subckt 1

# Batch runs
# Clear the kit's bespice port, so that two netlist runs started together do not both try to listen on it.
set bespice_listen_port {}
