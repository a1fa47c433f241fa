# CMOS2CML_X1 datasheet

```
Name        : CMOS2CML_X1
Function    : CMOS to CML converter, small form: inverter pre-driver into an NMOS differential pair with rppd loads to VDD and an NMOS tail biased from VBN
Area (h x w): 7.56 x 73.44 = 555.2 square microns
View        : LEF block (CLASS BLOCK), CMOS2CML_X1.lef beside this file
```

Every figure below was measured; none is a target.

## Schematic view

```
      _____________
     | CMOS2CML_X1 |
  ---| A      OUTP |---
  ---| VBN    OUTN |---
     |_____________|
      supplies: VDD, VSS
```

## Interface signal list

| Signal | Direction | Use | Layer | Kind |
|---|---|---|---|---|
| A | INPUT | SIGNAL | Metal2 | cmos |
| VBN | INPUT | ANALOG | Metal3 | bias |
| OUTP | OUTPUT | SIGNAL | Metal2 | cml |
| OUTN | OUTPUT | SIGNAL | Metal2 | cml |
| VDD | INOUT | POWER | Metal1 |  |
| VSS | INOUT | GROUND | Metal1 |  |

## Characterization corners

| Corner | MOS models | Resistor models | VDD (V) | Temperature (C) |
|---|---|---|---:|---:|
| typical | mos_tt | res_typ | 1.20 | 27 |
| slow | mos_ss | res_wcs | 1.08 | 125 |

## How it was measured

- Bench: ngspice 45 with the kit's .spiceinit and cornerMOSlv/cornerRES, one thread per run. PRBS 2^7-1 from an ideal source through kit inverters (spec.toml [bench]) into A; VBN from a diode-connected sg13_lv_nmos fed by the spec's reference current; each output through a 100 fF pad load, an ideal lossless 50 ohm 1 ns line and 100 fF, terminated by 50 ohm to VDD at the receiver. Swing = mean of ones minus mean of zeros of V(rxp)-V(rxn) at the best sampling phase; delays from A's 50 % crossing to the TX differential crossing; inv1 = one stage of a chain of the kit's sg13g2_inv_1 in the same bench. Independent DC, single-edge and isolated-bit benches check every figure.
- Parasitic extraction: klayout-pex 0.6.12, 2.5D engine, capacitance with coupling (CC), on the GDS signed off by the kit's DRC and LVS; parallel fingers merged (exact for capacitance-only extraction).

## Measured figures

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) |
|---|---|---:|---:|
| swing_mVppd | mVppd | 386.2 | 197.3 |
| eye_height_mV | mV | 102.8 | -340.3 |
| eye_height_10Gbps_mV | mV | 102.8 | -340.3 |
| eye_height_12p5Gbps_mV | mV | -325.5 | -343.6 |
| eye_height_16Gbps_mV | mV | -441.4 | -355.8 |
| eye_height_20Gbps_mV | mV | -449.1 | -352.1 |
| eye_height_2p5Gbps_mV | mV | 418.9 | 335.1 |
| eye_height_5Gbps_mV | mV | 419.7 | 334.1 |
| eye_height_8Gbps_mV | mV | 422.3 | -250.8 |
| eye_width_ps | ps | 36.00 | 0.000 |
| supply_current_mA | mA | 8.641 | 6.426 |
| tail_current_mA | mA | 7.524 | 5.987 |
| power_predriver_mW | mW | 1.341 | 0.4742 |
| power_output_mW | mW | 9.029 | 6.466 |
| power_total_mW | mW | 10.37 | 6.940 |
| delay_A_to_out_ps | ps | 113.7 | 189.1 |
| delay_A_to_out_rise_ps | ps | 109.7 | 190.4 |
| delay_A_to_out_fall_ps | ps | 117.8 | 187.9 |
| inv1_delay_ps | ps | 25.14 | 38.57 |
| inv1_delay_rise_ps | ps | 24.46 | 37.48 |
| inv1_delay_fall_ps | ps | 25.81 | 39.67 |
| max_rate_Gbps | Gbps | 8.000 | 5.000 |
| area_um2 | um2 | 555.2 | 555.2 |

## Eye diagram

Build output, not committed: `build/CMOS2CML_X1/sim/typical/eye_10Gbps.png`
