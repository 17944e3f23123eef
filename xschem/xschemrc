# xschemrc of westhermsense: the SKY130 kit's own setup (device symbols, models), then this folder,
# so that the leaf cells' symbols (wts_*.sym) are found by name.
if {![info exists env(PDK_ROOT)] || ![file readable $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc]} {
  puts stderr "xschem/xschemrc: PDK_ROOT must name the folder that holds sky130A/libs.tech/xschem"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
