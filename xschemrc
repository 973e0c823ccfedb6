# Project xschem setup
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells

# Emit each leaf as a .subckt so that benches and the top level can instantiate it
set top_is_subckt 1
