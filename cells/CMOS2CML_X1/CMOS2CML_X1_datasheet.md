# CMOS2CML_X1 datasheet

```
Name        : CMOS2CML_X1
Function    : CMOS to CML converter, small form: inverter pre-driver into an NMOS differential pair with rppd loads to VDD and an NMOS tail biased from VBN
Area (h x w): 7.56 x 70.56 = 533.4 square microns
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
| swing_mVppd | mVppd | 420.8 | 197.8 |
| eye_height_mV | mV | 324.0 | -340.3 |
| eye_height_10Gbps_mV | mV | 324.0 | -340.3 |
| eye_height_12p5Gbps_mV | mV | -365.5 | -343.0 |
| eye_height_16Gbps_mV | mV | -437.0 | -360.1 |
| eye_height_20Gbps_mV | mV | -444.2 | -350.6 |
| eye_height_2p5Gbps_mV | mV | 418.9 | 335.0 |
| eye_height_5Gbps_mV | mV | 419.7 | 335.7 |
| eye_height_8Gbps_mV | mV | 422.5 | -284.2 |
| eye_width_ps | ps | 62.00 | 0.000 |
| supply_current_mA | mA | 8.617 | 6.439 |
| tail_current_mA | mA | 7.569 | 6.049 |
| power_predriver_mW | mW | 1.257 | 0.4215 |
| power_output_mW | mW | 9.083 | 6.533 |
| power_total_mW | mW | 10.34 | 6.954 |
| delay_A_to_out_ps | ps | 107.9 | 178.6 |
| delay_A_to_out_rise_ps | ps | 104.2 | 173.7 |
| delay_A_to_out_fall_ps | ps | 111.6 | 183.4 |
| inv1_delay_ps | ps | 25.14 | 38.57 |
| inv1_delay_rise_ps | ps | 24.46 | 37.48 |
| inv1_delay_fall_ps | ps | 25.81 | 39.67 |
| max_rate_Gbps | Gbps | 10.00 | 5.000 |
| area_um2 | um2 | 533.4 | 533.4 |

## Eye diagram

Build output, not committed: `build/CMOS2CML_X1/sim/typical/eye_10Gbps.png`
