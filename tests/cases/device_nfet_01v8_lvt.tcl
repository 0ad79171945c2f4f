box 0 0 0 0
load radiant_device -silent
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xdevice w 0.42 l 0.15 nf 1 topc 0 botc 1 guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 diffcov 100 polycov 100
set children [cellname list children radiant_device]
if {[llength $children] != 1} { puts stderr "generator drew [llength $children] cells"; exit 1 }
load [lindex $children 0]
select top cell
gds write {device.gds}
quit -noprompt
