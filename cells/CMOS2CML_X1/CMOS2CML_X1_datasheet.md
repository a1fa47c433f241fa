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
| fast | mos_ff | res_bcs | 1.32 | -40 |

## How it was measured

- Bench: ngspice 45 with the kit's .spiceinit and cornerMOSlv/cornerRES, one thread per run. PRBS 2^7-1 from an ideal source (20 ps edges) through two kit sg13g2_inv_16 into A (A is about one inv_8 input; the bench checks that the eye at A stays >= 0.8 VDD at every corner and rate reported); VBN from a diode-connected sg13_lv_nmos fed by the spec's reference current and decoupled by 10 pF; each output through a 100 fF pad load, an ideal lossless 50 ohm 1 ns line and 100 fF, terminated by 50 ohm to VDD at the receiver. The pre-driver, the loads and the terminations each have a supply of their own (a bench-only copy of the netlist moves the rppd loads' VDD terminal to a port of its own). Settled swing: ones minus zeros at the eye centre over bits with at least three equal bits before and an equal bit after; DC swing: A held high and low; eye height: min of ones minus max of zeros at the best phase, or closed; eye width: the opening at a 0 mV slicer; tail current: the tail's DC current; currents and powers: each supply's mean over whole PRBS periods; energy per bit: total power over the rate; delays: A at 50 % to the TX differential zero crossing over edges with at least three equal bits on each side; inv1: one stage of a chain of the kit's sg13g2_inv_1 (FO1) in the same bench. Every figure is checked at every corner at 10 Gb/s by a bench of its own: DC (swing), single-edge (tail current on the VSS side, inv1), history (each settled edge replayed with 24 bits of history), power (the PRBS half a period on) and isolated bits (eye, maximum rate).
- Parasitic extraction: klayout-pex 0.6.12, 2.5D engine, capacitance with coupling (CC), on the GDS signed off by the kit's DRC and LVS. Sign-off form: kpex's one device per drawn finger (identical parallel fingers folded into one m=N instance, which is the same circuit); the other form merges the fingers into one ng=N device, whose model gives the outer gate fringe of one finger only (cfrw = 2e-16/ng). Both forms are measured; the difference is shown below.

## Measured figures (sign-off netlist form: per_finger)

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) | fast (mos_ff, res_bcs, 1.32 V, -40 C) |
|---|---|---:|---:|---:|
| settled_swing_mVppd | mVppd | 387.1 | 317.8 | 408.2 |
| dc_swing_mVppd | mVppd | 385.7 | 317.0 | 407.4 |
| eye_height_mV | mV | 257.0 | closed | 405.9 |
| eye_height_2p5Gbps_mV | mV | 385.8 | 317.0 | 407.6 |
| eye_height_5Gbps_mV | mV | 385.6 | 305.0 | 407.6 |
| eye_height_8Gbps_mV | mV | 381.4 | closed | 407.1 |
| eye_height_10Gbps_mV | mV | 257.0 | closed | 405.9 |
| eye_height_12p5Gbps_mV | mV | closed | closed | 394.0 |
| eye_height_16Gbps_mV | mV | closed | closed | 214.4 |
| eye_width_ps | ps | 65.03 | closed | 93.31 |
| eye_width_2p5Gbps_ps | ps | 391.6 | 386.8 | 395.4 |
| eye_width_5Gbps_ps | ps | 191.3 | 175.6 | 195.5 |
| eye_width_8Gbps_ps | ps | 108.6 | closed | 119.9 |
| eye_width_10Gbps_ps | ps | 65.03 | closed | 93.31 |
| eye_width_12p5Gbps_ps | ps | closed | closed | 67.52 |
| eye_width_16Gbps_ps | ps | closed | closed | 26.46 |
| max_rate_Gbps | Gbps | 10.50 | 6.500 | 16.00 |
| tail_current_mA | mA | 7.714 | 6.140 | 8.432 |
| predriver_current_mA | mA | 1.374 | 0.8021 | 1.765 |
| output_stage_current_mA | mA | 6.521 | 5.081 | 7.729 |
| power_predriver_mW | mW | 1.649 | 0.8663 | 2.330 |
| power_output_stage_mW | mW | 7.825 | 5.488 | 10.20 |
| power_total_mW | mW | 9.474 | 6.354 | 12.53 |
| energy_per_bit_pJ | pJ | 0.9474 | 0.6354 | 1.253 |
| delay_A_to_TX_ps | ps | 129.1 | 200.3 | 87.57 |
| delay_A_to_TX_rise_ps | ps | 126.3 | 196.3 | 86.52 |
| delay_A_to_TX_fall_ps | ps | 131.8 | 204.4 | 88.62 |
| inv1_delay_ps | ps | 25.24 | 39.90 | 16.68 |
| inv1_delay_rise_ps | ps | 24.61 | 38.83 | 16.30 |
| inv1_delay_fall_ps | ps | 25.87 | 40.97 | 17.05 |
| area_um2 | um2 | 533.4 | 533.4 | 533.4 |
| a_capacitance_fF | fF | 43.13 | 41.13 | 45.25 |
| ref_input_capacitance_fF | fF | 12.66 | 11.89 | 13.48 |
| skew_rise_ps | ps | -48.92 | -76.00 | -32.56 |
| skew_fall_ps | ps | -38.16 | -58.01 | -27.28 |

## Netlist forms: the modelling margin

The headline figures on the sign-off form (per_finger) and on the other form (multi_finger), with the difference (other minus sign-off).

| figure | unit | typical: per_finger / multi_finger (difference) | slow: per_finger / multi_finger (difference) | fast: per_finger / multi_finger (difference) |
|---|---|---:|---:|---:|
| settled_swing_mVppd | mVppd | 387.1 / 386.5 (-0.6426, -0.2 %) | 317.8 / 318.1 (+0.3094, +0.1 %) | 408.2 / 407.8 (-0.3601, -0.1 %) |
| eye_height_mV | mV | 257.0 / 375.8 (+118.8, +46.2 %) | closed / closed (same) | 405.9 / 406.4 (+0.5491, +0.1 %) |
| eye_width_ps | ps | 65.03 / 85.63 (+20.60, +31.7 %) | closed / closed (same) | 93.31 / 95.94 (+2.627, +2.8 %) |
| delay_A_to_TX_rise_ps | ps | 126.3 / 107.8 (-18.51, -14.7 %) | 196.3 / 166.4 (-29.91, -15.2 %) | 86.52 / 74.29 (-12.23, -14.1 %) |
| delay_A_to_TX_fall_ps | ps | 131.8 / 110.9 (-20.94, -15.9 %) | 204.4 / 172.2 (-32.16, -15.7 %) | 88.62 / 75.02 (-13.60, -15.3 %) |
| max_rate_Gbps | Gbps | 10.50 / 13.00 (+2.5) | 6.500 / 7.500 (+1) | 16.00 / 16.00 (+0) |

## Eye diagram

Build output, not committed: `build/CMOS2CML_X1/sim/per_finger/typical/eye_10Gbps.png`
