# CMOS2CML_X1 datasheet

```
Name        : CMOS2CML_X1
Function    : CMOS to CML converter, small form: inverter pre-driver into an NMOS differential pair with rppd loads to VDD and an NMOS tail biased from VBN
Area (h x w): 7.56 x 88.80 = 671.3 square microns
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
| OUTP | OUTPUT | SIGNAL | Metal2, Metal3 | cml |
| OUTN | OUTPUT | SIGNAL | Metal2, Metal3 | cml |
| VDD | INOUT | POWER | Metal1, TopMetal1 |  |
| VSS | INOUT | GROUND | Metal1, TopMetal1 |  |

## Placement

SYMMETRY X Y on the 0.48 um site. Side by side with a copy (R0|R0, MY|R0, R0|MY), abutted: the rails, straps and bands join; not abutted, at least 4 sites (1.92 um) apart: the TopMetal1 straps run to the side edges, and a gap of 1 to 3 sites leaves them under TM1.b (1.64 um). Stacked in the row above or below, sharing VDD (MX above) or VSS (MX below), with a copy or another cell of this library, the kit's DRC is clean at every whole-site offset but one, which is not allowed: a stacked cell's end exactly over the other's end (a corner touch) with no cell beside them continuing either row, where the rails and supply bands meet only at a point (the kit's DRC marks M1.a/M1.b to M5.a/M5.b there, and pSD.a/pSD.b on VSS). One site either way, or a cell continuing the row, is clean.

## Characterization corners

| Corner | MOS models | Resistor models | VDD (V) | Temperature (C) |
|---|---|---|---:|---:|
| typical | mos_tt | res_typ | 1.20 | 27 |
| slow | mos_ss | res_wcs | 1.08 | 125 |
| fast | mos_ff | res_bcs | 1.32 | -40 |

## How it was measured

- Bench: ngspice 45 with the kit's .spiceinit and cornerMOSlv/cornerRES, one thread per run. PRBS 2^7-1 from an ideal source (20 ps edges) through two kit sg13g2_inv_16 into A (A is about one inv_8 input; the bench checks that the eye at A stays >= 0.8 VDD at every corner and rate reported); VBN from a diode-connected sg13_lv_nmos fed by the spec's reference current and decoupled by 10 pF; each output through a 100 fF pad load, an ideal lossless 50 ohm 1 ns line and 100 fF, terminated by 50 ohm to VDD at the receiver. The pre-driver, the loads and the terminations each have a supply of their own (a bench-only copy of the netlist moves the rppd loads' VDD terminal to a port of its own). Settled swing: ones minus zeros at the eye centre over bits with at least three equal bits before and an equal bit after; DC swing: A held high and low; eye height: min of ones minus max of zeros at the best phase, or closed; eye width: the opening at a 0 mV slicer; tail current: the tail's DC current; load current: the larger of the two rppd loads' DC currents, A held high and low; currents and powers: each supply's mean over whole PRBS periods; energy per bit: total power over the rate; delays: A at 50 % to the TX differential zero crossing over edges with at least three equal bits on each side; inv1: one stage of a chain of the kit's sg13g2_inv_1 (FO1) in the same bench. Every figure is checked at every corner at 10 Gb/s by a bench of its own: DC (swing), single-edge (tail current on the VSS side; load current, the VSS side less the terminations; inv1), history (each settled edge replayed with 24 bits of history), power (the PRBS half a period on) and isolated bits (eye, maximum rate). The eye figures hold for that drive at A (A's 20-80 % time about 14 ps at typical): a slower drive closes the eye sooner than its 20-80 % time says, and A's max_transition in the Liberty is the largest transition at which the eye targets still hold over the drives of the drive report (the cell's _drive.md beside this file; the smallest indexed transition where none does).
- Parasitic extraction: klayout-pex 0.6.12, 2.5D engine, capacitance with coupling (CC), on the GDS signed off by the kit's DRC and LVS. Sign-off form: kpex's one device per drawn finger (identical parallel fingers folded into one m=N instance, which is the same circuit); the other form merges the fingers into one ng=N device, whose model gives the outer gate fringe of one finger only (cfrw = 2e-16/ng). Both forms are measured; the difference is shown below.

## Measured figures (sign-off netlist form: per_finger)

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) | fast (mos_ff, res_bcs, 1.32 V, -40 C) |
|---|---|---:|---:|---:|
| settled_swing_mVppd | mVppd | 380.0 | 312.0 | 400.9 |
| dc_swing_mVppd | mVppd | 378.5 | 311.0 | 400.1 |
| eye_height_mV | mV | 242.0 | closed | 397.8 |
| eye_height_2p5Gbps_mV | mV | 378.6 | 311.0 | 400.2 |
| eye_height_5Gbps_mV | mV | 378.4 | 295.5 | 400.3 |
| eye_height_8Gbps_mV | mV | 373.0 | closed | 399.6 |
| eye_height_10Gbps_mV | mV | 242.0 | closed | 397.8 |
| eye_height_12p5Gbps_mV | mV | closed | closed | 385.0 |
| eye_height_16Gbps_mV | mV | closed | closed | 193.1 |
| eye_width_ps | ps | 62.54 | closed | 93.05 |
| eye_width_2p5Gbps_ps | ps | 391.3 | 386.0 | 395.3 |
| eye_width_5Gbps_ps | ps | 190.9 | 174.0 | 195.3 |
| eye_width_8Gbps_ps | ps | 107.7 | closed | 119.7 |
| eye_width_10Gbps_ps | ps | 62.54 | closed | 93.05 |
| eye_width_12p5Gbps_ps | ps | closed | closed | 66.59 |
| eye_width_16Gbps_ps | ps | closed | closed | 23.43 |
| max_rate_Gbps | Gbps | 10.50 | 6.000 | 16.00 |
| tail_current_mA | mA | 7.570 | 6.023 | 8.280 |
| load_current_mA | mA | 3.786 | 2.913 | 4.279 |
| predriver_current_mA | mA | 1.392 | 0.8111 | 1.802 |
| output_stage_current_mA | mA | 6.375 | 4.975 | 7.586 |
| power_predriver_mW | mW | 1.671 | 0.8760 | 2.379 |
| power_output_stage_mW | mW | 7.650 | 5.373 | 10.01 |
| power_total_mW | mW | 9.321 | 6.249 | 12.39 |
| energy_per_bit_pJ | pJ | 0.9321 | 0.6249 | 1.239 |
| delay_A_to_TX_ps | ps | 130.6 | 202.6 | 88.67 |
| delay_A_to_TX_rise_ps | ps | 127.7 | 198.2 | 87.54 |
| delay_A_to_TX_fall_ps | ps | 133.6 | 207.0 | 89.79 |
| inv1_delay_ps | ps | 25.24 | 39.90 | 16.68 |
| inv1_delay_rise_ps | ps | 24.61 | 38.83 | 16.30 |
| inv1_delay_fall_ps | ps | 25.87 | 40.97 | 17.05 |
| area_um2 | um2 | 671.3 | 671.3 | 671.3 |
| a_capacitance_fF | fF | 43.26 | 41.26 | 45.38 |
| ref_input_capacitance_fF | fF | 12.66 | 11.89 | 13.48 |
| skew_rise_ps | ps | -50.16 | -78.01 | -33.41 |
| skew_fall_ps | ps | -38.72 | -58.75 | -27.60 |

## Netlist forms: the modelling margin

The headline figures on the sign-off form (per_finger) and on the other form (multi_finger), with the difference (other minus sign-off).

| figure | unit | typical: per_finger / multi_finger (difference) | slow: per_finger / multi_finger (difference) | fast: per_finger / multi_finger (difference) |
|---|---|---:|---:|---:|
| settled_swing_mVppd | mVppd | 380.0 / 379.3 (-0.6834, -0.2 %) | 312.0 / 312.0 (-0.04945, -0.0 %) | 400.9 / 400.5 (-0.4139, -0.1 %) |
| eye_height_mV | mV | 242.0 / 362.8 (+120.8, +49.9 %) | closed / closed (same) | 397.8 / 399.1 (+1.280, +0.3 %) |
| eye_width_ps | ps | 62.54 / 84.81 (+22.26, +35.6 %) | closed / closed (same) | 93.05 / 95.73 (+2.688, +2.9 %) |
| delay_A_to_TX_rise_ps | ps | 127.7 / 109.1 (-18.55, -14.5 %) | 198.2 / 168.2 (-29.98, -15.1 %) | 87.54 / 75.27 (-12.27, -14.0 %) |
| delay_A_to_TX_fall_ps | ps | 133.6 / 112.6 (-20.98, -15.7 %) | 207.0 / 174.9 (-32.08, -15.5 %) | 89.79 / 76.16 (-13.63, -15.2 %) |
| max_rate_Gbps | Gbps | 10.50 / 12.50 (+2) | 6.000 / 7.500 (+1.5) | 16.00 / 16.00 (+0) |

## Eye diagram

Build output, not committed: `build/CMOS2CML_X1/sim/per_finger/typical/eye_10Gbps.png`
