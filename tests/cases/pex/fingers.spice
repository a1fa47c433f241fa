* Written for the tests: an inverter as kpex writes it, one device per finger, with a
* finger whose drain and source are written the other way round, and a coupling capacitor.
.SUBCKT INV4 VSS A Y VDD
X$1 Y A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=1.9e-13
+ ps=2.68e-06 pd=1.38e-06
X$2 VSS A Y VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=1.9e-13 ad=1.9e-13
+ ps=1.38e-06 pd=1.38e-06
X$3 Y A VDD VDD sg13_lv_pmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=3.8e-13
+ ps=4.68e-06 pd=2.38e-06
X$4 VDD A Y VDD sg13_lv_pmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.8e-13
+ ps=2.38e-06 pd=2.38e-06
X$5 Y A VSS VSS sg13_lv_nmos w=1e-06 l=2e-07 as=3.4e-13 ad=1.9e-13
+ ps=2.68e-06 pd=1.38e-06
Cext_1 A Y 0.5f
.ENDS INV4
