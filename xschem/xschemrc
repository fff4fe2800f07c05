# The kit's xschemrc reads PDK, which other kits' setups also export.
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# NETLIST
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
set lvs_netlist 0
