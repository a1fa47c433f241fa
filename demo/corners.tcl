# The demo block's corners. Written by exitswing/timing_setup.py from spec.toml [demo.corners] and
# [demo.rc]; do not edit (python3 -m exitswing.timing_setup).
# Source it before read_verilog / link_design: it defines the corners and reads each corner's
# Liberty. After linking, OpenROAD calls demo_corner_rc for each corner's wire RC (set_layer_rc and
# set_wire_rc are OpenROAD's and need a linked design; plain OpenSTA reads SPEF instead).
# RC: nominal is the ORFS platform's setRC.tcl as it stands; min / max scale it by the process
# spec's min / target and max / target of the figure named after each line (kohm/um, pF/um, kohm).
set exitswing_pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set exitswing_stdcell_lib_dir [file join $exitswing_pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib]
if {![file isdirectory $exitswing_stdcell_lib_dir]} {
  error "nokit: PDK_ROOT=$exitswing_pdk_root holds no ihp-sg13g2 kit (no $exitswing_stdcell_lib_dir)"
}
set exitswing_root [file normalize [file join [file dirname [info script]] ..]]
define_corners typical slow fast
# typical: sg13g2_stdcell_typ_1p20V_25C.lib, rc nominal
read_liberty -corner typical [file join $exitswing_stdcell_lib_dir sg13g2_stdcell_typ_1p20V_25C.lib]
read_liberty -corner typical [file join $exitswing_root cells CML2CMOS_X1 CML2CMOS_X1__typical.lib]
read_liberty -corner typical [file join $exitswing_root cells CMOS2CML_X1 CMOS2CML_X1__typical.lib]
# slow: sg13g2_stdcell_slow_1p08V_125C.lib, rc max
read_liberty -corner slow [file join $exitswing_stdcell_lib_dir sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner slow [file join $exitswing_root cells CML2CMOS_X1 CML2CMOS_X1__slow.lib]
read_liberty -corner slow [file join $exitswing_root cells CMOS2CML_X1 CMOS2CML_X1__slow.lib]
# fast: sg13g2_stdcell_fast_1p32V_m40C.lib, rc min
read_liberty -corner fast [file join $exitswing_stdcell_lib_dir sg13g2_stdcell_fast_1p32V_m40C.lib]
read_liberty -corner fast [file join $exitswing_root cells CML2CMOS_X1 CML2CMOS_X1__fast.lib]
read_liberty -corner fast [file join $exitswing_root cells CMOS2CML_X1 CMOS2CML_X1__fast.lib]
proc demo_corner_rc {} {
  # typical: rc nominal
  set_layer_rc -corner typical -layer Metal1 -resistance 0.00854576 -capacitance 1e-10 ;# x 1 RSMET1, x 1 CAMET1ACT
  set_layer_rc -corner typical -layer Metal2 -resistance 0.00253519 -capacitance 0.000169121 ;# x 1 RSMET2, x 1 CAMET1/2
  set_layer_rc -corner typical -layer Metal3 -resistance 0.00154329 -capacitance 0.000182832 ;# x 1 RSMET3, x 1 CAMET2/3
  set_layer_rc -corner typical -layer Metal4 -resistance 0.000631424 -capacitance 0.000166454 ;# x 1 RSMET4, x 1 CAMET3/4
  set_layer_rc -corner typical -layer Metal5 -resistance 0.000684051 -capacitance 8.57431e-05 ;# x 1 RSMET5, x 1 CAMET4/5
  set_wire_rc -corner typical -signal -resistance 0.00207259 -capacitance 0.000173072 ;# x 1 RSMET2..RSMET5, x 1 CAMET1/2..CAMET4/5
  set_wire_rc -corner typical -clock -resistance 0.00248603 -capacitance 0.000144812 ;# x 1 RSMET2..RSMET5, x 1 CAMET1/2..CAMET4/5
  set_layer_rc -corner typical -via Via1 -resistance 0.002 ;# x 1 RVIA1
  set_layer_rc -corner typical -via Via2 -resistance 0.002 ;# x 1 RVIA2
  set_layer_rc -corner typical -via Via3 -resistance 0.002 ;# x 1 RVIA3
  set_layer_rc -corner typical -via Via4 -resistance 0.002 ;# x 1 RVIA4
  set_layer_rc -corner typical -via TopVia1 -resistance 0.0004 ;# x 1 RTV1
  set_layer_rc -corner typical -via TopVia2 -resistance 0.00022 ;# x 1 RTV2
  # slow: rc max
  set_layer_rc -corner slow -layer Metal1 -resistance 0.01048798 -capacitance 1.169492e-10 ;# x 1.227273 RSMET1, x 1.169492 CAMET1ACT
  set_layer_rc -corner slow -layer Metal2 -resistance 0.002967325 -capacitance 0.00020394 ;# x 1.170455 RSMET2, x 1.205882 CAMET1/2
  set_layer_rc -corner slow -layer Metal3 -resistance 0.001806351 -capacitance 0.0002204739 ;# x 1.170455 RSMET3, x 1.205882 CAMET2/3
  set_layer_rc -corner slow -layer Metal4 -resistance 0.0007390531 -capacitance 0.0002007239 ;# x 1.170455 RSMET4, x 1.205882 CAMET3/4
  set_layer_rc -corner slow -layer Metal5 -resistance 0.0008006506 -capacitance 0.0001033961 ;# x 1.170455 RSMET5, x 1.205882 CAMET4/5
  set_wire_rc -corner slow -signal -resistance 0.002425872 -capacitance 0.0002087045 ;# x 1.170455 RSMET2..RSMET5, x 1.205882 CAMET1/2..CAMET4/5
  set_wire_rc -corner slow -clock -resistance 0.002909785 -capacitance 0.0001746262 ;# x 1.170455 RSMET2..RSMET5, x 1.205882 CAMET1/2..CAMET4/5
  set_layer_rc -corner slow -via Via1 -resistance 0.004444444 ;# x 2.222222 RVIA1
  set_layer_rc -corner slow -via Via2 -resistance 0.004444444 ;# x 2.222222 RVIA2
  set_layer_rc -corner slow -via Via3 -resistance 0.004444444 ;# x 2.222222 RVIA3
  set_layer_rc -corner slow -via Via4 -resistance 0.004444444 ;# x 2.222222 RVIA4
  set_layer_rc -corner slow -via TopVia1 -resistance 0.0007272727 ;# x 1.818182 RTV1
  set_layer_rc -corner slow -via TopVia2 -resistance 0.00044 ;# x 2 RTV2
  # fast: rc min
  set_layer_rc -corner fast -layer Metal1 -resistance 0.006603542 -capacitance 8.305085e-11 ;# x 0.7727273 RSMET1, x 0.8305085 CAMET1ACT
  set_layer_rc -corner fast -layer Metal2 -resistance 0.002103055 -capacitance 0.000134302 ;# x 0.8295455 RSMET2, x 0.7941176 CAMET1/2
  set_layer_rc -corner fast -layer Metal3 -resistance 0.001280229 -capacitance 0.0001451901 ;# x 0.8295455 RSMET3, x 0.7941176 CAMET2/3
  set_layer_rc -corner fast -layer Metal4 -resistance 0.0005237949 -capacitance 0.0001321841 ;# x 0.8295455 RSMET4, x 0.7941176 CAMET3/4
  set_layer_rc -corner fast -layer Metal5 -resistance 0.0005674514 -capacitance 6.809011e-05 ;# x 0.8295455 RSMET5, x 0.7941176 CAMET4/5
  set_wire_rc -corner fast -signal -resistance 0.001719308 -capacitance 0.0001374395 ;# x 0.8295455 RSMET2..RSMET5, x 0.7941176 CAMET1/2..CAMET4/5
  set_wire_rc -corner fast -clock -resistance 0.002062275 -capacitance 0.0001149978 ;# x 0.8295455 RSMET2..RSMET5, x 0.7941176 CAMET1/2..CAMET4/5
  set_layer_rc -corner fast -via Via1 -resistance 0.001111111 ;# x 0.5555556 RVIA1
  set_layer_rc -corner fast -via Via2 -resistance 0.001111111 ;# x 0.5555556 RVIA2
  set_layer_rc -corner fast -via Via3 -resistance 0.001111111 ;# x 0.5555556 RVIA3
  set_layer_rc -corner fast -via Via4 -resistance 0.001111111 ;# x 0.5555556 RVIA4
  set_layer_rc -corner fast -via TopVia1 -resistance 0.0001818182 ;# x 0.4545455 RTV1
  set_layer_rc -corner fast -via TopVia2 -resistance 0.0001 ;# x 0.4545455 RTV2
}
