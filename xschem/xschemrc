# ----------------------------------------------------------------------
# xschemrc - SKY130 kit setup plus the project's cells
# ----------------------------------------------------------------------

# kit setup
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: set PDK_ROOT to the open_pdks install folder"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# project cells
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]
