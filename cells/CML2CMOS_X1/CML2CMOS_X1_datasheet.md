# CML2CMOS_X1 datasheet

```
Name        : CML2CMOS_X1
Function    : CML to CMOS receiver: two resistor-loaded NMOS pre-amplifiers and a self-biased amplifier with a PMOS mirror load into an inverter; its tails are biased by an rppd reference inside the cell
Area (h x w): 7.56 x 89.28 = 675.0 square microns
View        : LEF block (CLASS BLOCK), CML2CMOS_X1.lef beside this file
```

Every figure below was measured; none is a target.

## Schematic view

```
      _____________
     | CML2CMOS_X1 |
  ---| INP       Y |---
  ---| INN         |
     |_____________|
      supplies: VDD, VSS
```

## Interface signal list

| Signal | Direction | Use | Layer | Kind |
|---|---|---|---|---|
| INP | INPUT | SIGNAL | Metal2 | cml |
| INN | INPUT | SIGNAL | Metal2 | cml |
| Y | OUTPUT | SIGNAL | Metal2 | cmos |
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

- Bench: ngspice 45 with the kit's .spiceinit and cornerMOSlv/cornerRES, one thread per run. PRBS 2^7-1 from an ideal differential source as the reference link delivers it: each leg behind 50 ohm into the pin, which carries 100 fF and the 50 ohm termination to VDD (the pin swings between VDD and VDD - swing/2), 30 ps edges; at typical and fast 10 Gb/s from 150 mVppd, at slow 8 Gb/s from 300 mVppd. Y drives one kit sg13g2_inv_1 (FO1) or four (FO4), one DUT copy each; beside them a chain of kit sg13g2_inv_1 at FO1 and FO4 for the delay of one kit stage. Bit errors: the received bits (Y at its centre after the latency found by correlation) against the sent ones over two PRBS periods; delays: the input differential's zero crossing to Y at VDD/2 over settled edges; duty-cycle distortion: (mean fall delay - mean rise delay) / UI; smallest error-free swing and maximum error-free rates: bisected PRBS runs. Every figure is checked at every corner by a bench of its own (DC sense, history replay of each settled edge, the PRBS half a period on for the current, PRBS7's worst patterns for the error-free points).
- Parasitic extraction: klayout-pex 0.6.12, 2.5D engine, capacitance with coupling (CC), on the GDS signed off by the kit's DRC and LVS. Sign-off form: kpex's one device per drawn finger (identical parallel fingers folded into one m=N instance, which is the same circuit); the other form merges the fingers into one ng=N device, whose model gives the outer gate fringe of one finger only (cfrw = 2e-16/ng). Both forms are measured; the difference is shown below.

## Measured figures (sign-off netlist form: per_finger)

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) | fast (mos_ff, res_bcs, 1.32 V, -40 C) |
|---|---|---:|---:|---:|
| eye_height_Y_fraction | fraction | closed | closed | 0.9976 |
| eye_width_Y_ps | ps | closed | closed | 77.85 |
| max_rate_150mVppd_Gbps | Gbps | 9.500 | 6.000 | 12.00 |
| max_rate_300mVppd_Gbps | Gbps | 11.50 | 7.500 | 14.00 |
| supply_current_mA | mA | 1.887 | 1.241 | 2.698 |
| delay_fall_FO1_ps | ps | 150.6 | 188.0 | 114.2 |
| delay_fall_FO4_ps | ps | 165.2 | 207.4 | 124.1 |
| delay_rise_FO1_ps | ps | 158.1 | 191.6 | 124.9 |
| delay_rise_FO4_ps | ps | 180.0 | 221.8 | 139.6 |
| inv1_delay_fall_FO1_ps | ps | 25.80 | 40.94 | 16.95 |
| inv1_delay_fall_FO4_ps | ps | 79.40 | 122.1 | 52.88 |
| inv1_delay_rise_FO1_ps | ps | 24.54 | 38.80 | 16.20 |
| inv1_delay_rise_FO4_ps | ps | 72.49 | 113.0 | 49.30 |
| area_um2 | um2 | 675.0 | 675.0 | 675.0 |
| amplifier_current_mA | mA | 0.853 | 0.5444 | 1.273 |
| bit_errors_bits | bits | 24.00 | 16.00 | 0.000 |
| duty_cycle_distortion_UI | UI | -0.07508 | -0.02868 | -0.1067 |
| latency_ps | ps | 144.0 | 180.0 | 116.0 |
| min_swing_mVppd | mVppd | 165.0 | 315.0 | 75.00 |
| preamp1_current_mA | mA | 0.4877 | 0.3265 | 0.6936 |
| preamp2_current_mA | mA | 0.5051 | 0.3434 | 0.7214 |
| reference_current_mA | mA | 0.1038 | 0.07336 | 0.1422 |

## Netlist forms: the modelling margin

The headline figures on the sign-off form (per_finger) and on the other form (multi_finger), with the difference (other minus sign-off).

| figure | unit | typical: per_finger / multi_finger (difference) | slow: per_finger / multi_finger (difference) | fast: per_finger / multi_finger (difference) |
|---|---|---:|---:|---:|
| bit_errors_bits | bits | 24.00 / 0.000 (-24.00, -100.0 %) | 16.00 / 0.000 (-16.00, -100.0 %) | 0.000 / 0.000 (+0.000) |
| eye_width_Y_ps | ps | closed / 67.59 (open/closed) | closed / 90.59 (open/closed) | 77.85 / 87.39 (+9.546, +12.3 %) |
| duty_cycle_distortion_UI | UI | -0.07508 / -0.06625 (+0.008834, -11.8 %) | -0.02868 / -0.02779 (+0.0008893, -3.1 %) | -0.1067 / -0.09147 (+0.01524, -14.3 %) |
| min_swing_mVppd | mVppd | 165.0 / 110.0 (-55.00, -33.3 %) | 315.0 / 205.0 (-110.0, -34.9 %) | 75.00 / 45.00 (-30.00, -40.0 %) |
| delay_rise_FO1_ps | ps | 158.1 / 137.1 (-20.98, -13.3 %) | 191.6 / 166.4 (-25.16, -13.1 %) | 124.9 / 108.3 (-16.61, -13.3 %) |
| delay_fall_FO1_ps | ps | 150.6 / 130.5 (-20.10, -13.3 %) | 188.0 / 162.9 (-25.05, -13.3 %) | 114.2 / 99.15 (-15.09, -13.2 %) |

## Eye diagram

No eye diagram was made for this datasheet.
