# xschem setup: the kit, then this folder
if {![info exists env(PDK_ROOT)] || ![file readable $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc]} {
  puts stderr "xschem/xschemrc: PDK_ROOT must name the folder that holds sky130A/libs.tech/xschem"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
