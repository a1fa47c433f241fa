* ROWTEST -- written by hand for tests/test_blocks.py: an inverter, an always-on transmission
* gate and a split inverter in one stage row (NMOS fingers 0.8 um, PMOS fingers 1.2 um).
.SUBCKT ROWTEST A Y VDD VSS
MNINV B A VSS sub! sg13_lv_nmos w=1.6u l=0.13u ng=2 m=1
MPINV B A VDD well sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
* transmission gate B -> C: NMOS gate on VDD, PMOS gate on VSS
MNTG C VDD B sub! sg13_lv_nmos w=2.4u l=0.13u ng=3 m=1
MPTG C VSS B well sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
* split inverter C -> Y: 2 NMOS fingers, 4 PMOS fingers
MNSI Y C VSS sub! sg13_lv_nmos w=1.6u l=0.13u ng=2 m=1
MPSI Y C VDD well sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1
RTP VSS sub! ptap1 A=3.48p P=23.8u
RTN VDD well ntap1 A=3.081p P=21.14u
.ENDS ROWTEST
