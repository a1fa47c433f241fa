* Written for the tests: a phase-splitter pre-driver for CMOS2CML_X1 (the issue-6 study, not the
* committed cell), whose true and complement paths have the same stages after the split.
* Hand-written from the circuit (not extracted from the layout), in the kit's CDL style:
* M = MOSFET (sg13_lv_nmos / sg13_lv_pmos), R = rppd poly resistor and the ptap1/ntap1 ties.
*
*   A -PRE1-PRE2-PRE3-PRE4-PRE5-> B5 (= !A)
*   B5 -SPX-> X0 -BX1-BX2-BX3-BX4-> AP   (true path: inverter first, AP follows A)
*   B5 -SPY-> Y0 -BY1-BY2-BY3-BY4-> AN   (complement path: always-on transmission gate first)
*   Both paths have the same stages after the split, so AP and AN cross together at every corner.
*   AP drives XM1 (drain OUTN), AN drives XM2 (drain OUTP): A high -> OUTP high.
*   Tail MT (gate VBN, a mirror output) feeds the pair; rppd loads RLP/RLN pull OUTP/OUTN to VDD.
*   NMOS bodies sit on the substrate net sub!, tied to VSS by ptap1;
*   PMOS bodies sit on the well net, tied to VDD by ntap1.
.SUBCKT CMOS2CML_X1 A VBN OUTP OUTN VDD VSS
* common taper: NMOS fingers 0.8 um, PMOS fingers 1.2 um (P/N 1.5)
MNPRE1 B1 A VSS sub! sg13_lv_nmos w=1.6u l=0.13u ng=2 m=1
MPPRE1 B1 A VDD well sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
MNPRE2 B2 B1 VSS sub! sg13_lv_nmos w=2.4u l=0.13u ng=3 m=1
MPPRE2 B2 B1 VDD well sg13_lv_pmos w=3.6u l=0.13u ng=3 m=1
MNPRE3 B3 B2 VSS sub! sg13_lv_nmos w=3.2u l=0.13u ng=4 m=1
MPPRE3 B3 B2 VDD well sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1
MNPRE4 B4 B3 VSS sub! sg13_lv_nmos w=4u l=0.13u ng=5 m=1
MPPRE4 B4 B3 VDD well sg13_lv_pmos w=6u l=0.13u ng=5 m=1
MNPRE5 B5 B4 VSS sub! sg13_lv_nmos w=6.4u l=0.13u ng=8 m=1
MPPRE5 B5 B4 VDD well sg13_lv_pmos w=9.6u l=0.13u ng=8 m=1
* true path
MNSPX X0 B5 VSS sub! sg13_lv_nmos w=3.2u l=0.13u ng=4 m=1
MPSPX X0 B5 VDD well sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1
MNBX1 X1 X0 VSS sub! sg13_lv_nmos w=4u l=0.13u ng=5 m=1
MPBX1 X1 X0 VDD well sg13_lv_pmos w=6u l=0.13u ng=5 m=1
MNBX2 X2 X1 VSS sub! sg13_lv_nmos w=6.4u l=0.13u ng=8 m=1
MPBX2 X2 X1 VDD well sg13_lv_pmos w=9.6u l=0.13u ng=8 m=1
MNBX3 X3 X2 VSS sub! sg13_lv_nmos w=8.8u l=0.13u ng=11 m=1
MPBX3 X3 X2 VDD well sg13_lv_pmos w=13.2u l=0.13u ng=11 m=1
* last stage P/N 3: the rising gate leads, the pair's gates cross high
MNBX4 AP X3 VSS sub! sg13_lv_nmos w=8u l=0.13u ng=10 m=1
MPBX4 AP X3 VDD well sg13_lv_pmos w=24u l=0.13u ng=20 m=1
* complement path: the always-on transmission gate (NMOS gate on VDD, PMOS gate on VSS)
MNSPY Y0 VDD B5 sub! sg13_lv_nmos w=4u l=0.13u ng=5 m=1
MPSPY Y0 VSS B5 well sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
MNBY1 Y1 Y0 VSS sub! sg13_lv_nmos w=4u l=0.13u ng=5 m=1
MPBY1 Y1 Y0 VDD well sg13_lv_pmos w=6u l=0.13u ng=5 m=1
MNBY2 Y2 Y1 VSS sub! sg13_lv_nmos w=6.4u l=0.13u ng=8 m=1
MPBY2 Y2 Y1 VDD well sg13_lv_pmos w=9.6u l=0.13u ng=8 m=1
MNBY3 Y3 Y2 VSS sub! sg13_lv_nmos w=8.8u l=0.13u ng=11 m=1
MPBY3 Y3 Y2 VDD well sg13_lv_pmos w=13.2u l=0.13u ng=11 m=1
MNBY4 AN Y3 VSS sub! sg13_lv_nmos w=8u l=0.13u ng=10 m=1
MPBY4 AN Y3 VDD well sg13_lv_pmos w=24u l=0.13u ng=20 m=1
* differential pair: 40 fingers of 2 um each side
MP_ OUTN AP TAIL sub! sg13_lv_nmos w=80u l=0.13u ng=40 m=1
MN_ OUTP AN TAIL sub! sg13_lv_nmos w=80u l=0.13u ng=40 m=1
* tail current source: 40 fingers of 2 um, L = 0.3 um for output resistance
MT TAIL VBN VSS sub! sg13_lv_nmos w=80u l=0.3u ng=40 m=1
* rppd loads, about 50 ohm each (back-termination of the 50 ohm line)
RLP VDD OUTP sub! rppd w=5.5u l=0.79u b=0 m=1
RLN VDD OUTN sub! rppd w=5.5u l=0.79u b=0 m=1
* substrate and well ties (area / perimeter of the drawn tie diffusion, from the layout plan)
RTP VSS sub! ptap1 A=40.344p P=269.56u
RTN VDD well ntap1 A=24.795p P=165.9u
.ENDS CMOS2CML_X1
