* Written for the tests (not extracted): CMOS2CML_X1 as an extraction tool would hand it over,
* already in ngspice form (X calls), with the same port names in another order and a few
* plain parasitic capacitors. Benches must connect it by port name.
.subckt CMOS2CML_X1 VSS OUTN VDD A OUTP VBN
XMN1 AN A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMP1 AN A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMN2 AP AN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMP2 AP AN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMP_ OUTN AP TAIL VSS sg13_lv_nmos w=80u l=0.13u ng=40 m=1
XMN_ OUTP AN TAIL VSS sg13_lv_nmos w=80u l=0.13u ng=40 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=80u l=0.3u ng=40 m=1
XRLP VDD OUTP VSS rppd w=5.5u l=0.79u b=0 m=1
XRLN VDD OUTN VSS rppd w=5.5u l=0.79u b=0 m=1
C1 OUTP VSS 1f
C2 OUTN VSS 1f
C3 AN AP 0.5f
.ends CMOS2CML_X1
