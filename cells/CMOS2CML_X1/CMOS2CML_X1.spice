* CMOS2CML_X1 -- CMOS to CML converter, small form.
* Hand-written from the circuit (not extracted from the layout), in the kit's CDL style:
* M = MOSFET (sg13_lv_nmos / sg13_lv_pmos), R = rppd poly resistor and the ptap1/ntap1 ties.
*
*   A --INV1--> AN --INV2--> AP
*   AP drives XM1 (drain OUTN), AN drives XM2 (drain OUTP): A high -> OUTP high.
*   Tail MT (gate VBN, a mirror output) feeds the pair; rppd loads RLP/RLN pull OUTP/OUTN to VDD.
*   NMOS bodies sit on the substrate net sub!, tied to VSS by ptap1;
*   PMOS bodies sit on the well net, tied to VDD by ntap1.
.SUBCKT CMOS2CML_X1 A VBN OUTP OUTN VDD VSS
* pre-driver: two inverters, 4 fingers of 1 um N, 4 fingers of 2 um P
MN1 AN A VSS sub! sg13_lv_nmos w=4u l=0.13u ng=4 m=1
MP1 AN A VDD well sg13_lv_pmos w=8u l=0.13u ng=4 m=1
MN2 AP AN VSS sub! sg13_lv_nmos w=4u l=0.13u ng=4 m=1
MP2 AP AN VDD well sg13_lv_pmos w=8u l=0.13u ng=4 m=1
* differential pair: 40 fingers of 2 um each side
MP_ OUTN AP TAIL sub! sg13_lv_nmos w=80u l=0.13u ng=40 m=1
MN_ OUTP AN TAIL sub! sg13_lv_nmos w=80u l=0.13u ng=40 m=1
* tail current source: 40 fingers of 2 um, L = 0.3 um for output resistance
MT TAIL VBN VSS sub! sg13_lv_nmos w=80u l=0.3u ng=40 m=1
* rppd loads, about 50 ohm each (back-termination of the 50 ohm line)
RLP VDD OUTP sub! rppd w=5.5u l=0.79u b=0 m=1
RLN VDD OUTN sub! rppd w=5.5u l=0.79u b=0 m=1
* substrate and well ties (area / perimeter of the drawn tie diffusion, filled in from the layout plan)
RTP VSS sub! ptap1 A=17.448p P=116.92u
RTN VDD well ntap1 A=1.854p P=12.96u
.ENDS CMOS2CML_X1
