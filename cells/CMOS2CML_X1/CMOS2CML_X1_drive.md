# CMOS2CML_X1: the drive at A and the eye

Written by `make` (exitswing/sim/a_drive.py). Each drive is one PRBS 2^7-1 run of the sign-off
netlist at the corner's eye rate into the reference link (VBN from the bench mirror); A's transition
is its 20-80 % time (the slower of the mean rise and the mean fall over settled edges); the eye is
the RX eye of the datasheet. Targets: height >= 150 mV, opening at 0 mV >= 0.6 UI. A's max_transition in
`CMOS2CML_X1__<corner>.lib` is the transition of the drive at the limit: the largest one whose eye
meets the targets with every drive of a smaller transition meeting them too. The bench's own
stimulus is chain_inv_16_inv_16 ([bench] driver_cells).

## typical (10 Gb/s): limit 15 ps (ramp_15ps); one step past: chain_buf_16

| drive | A rise (ps) | A fall (ps) | A transition (ps) | eye height (mV) | eye width (ps) | meets |
|---|---:|---:|---:|---:|---:|---|
| ramp_10ps | 10 | 10 | 10 | 255.3 | 65.27 | yes |
| chain_inv_16_inv_16 | 14.38 | 12.64 | 14.38 | 242 | 62.54 | yes |
| ramp_15ps | 15 | 15 | 15 | 248.2 | 64.61 | yes |
| chain_buf_16 | 18.14 | 18.76 | 18.76 | 233.2 | 52.88 | no |
| ramp_20ps | 20 | 20 | 20 | 238.9 | 63.57 | yes |
| chain_inv_16_inv_8 | 22.06 | 16.84 | 22.06 | 188.9 | 37.91 | no |
| ramp_25ps | 25 | 25 | 25 | 227.7 | 61.92 | yes |
| chain_buf_8 | 26.27 | 25.23 | 26.27 | 160.1 | 47.52 | no |
| ramp_30ps | 30 | 30 | 30 | 213.7 | 59.68 | no |
| ramp_35ps | 35 | 35 | 35 | 196.3 | 56.41 | no |
| ramp_40ps | 40 | 40 | 40 | 180.3 | 46.89 | no |
| chain_inv_16_inv_4 | 40.37 | 29.13 | 40.37 | 19.27 | closed | no |
| ramp_45ps | 45 | 45 | 45 | 161.9 | 9.005 | no |
| chain_buf_4 | 47.67 | 38.37 | 47.67 | closed | closed | no |
| ramp_50ps | 50 | 50 | 50 | 133.7 | closed | no |
| chain_inv_16_inv_2 | 85.79 | 60.93 | 85.79 | closed | closed | no |
| chain_buf_2 | 89.48 | 69.52 | 89.48 | closed | closed | no |

## slow (8 Gb/s): limit none: no drive tried meets the targets; one step past: ramp_10ps

| drive | A rise (ps) | A fall (ps) | A transition (ps) | eye height (mV) | eye width (ps) | meets |
|---|---:|---:|---:|---:|---:|---|
| ramp_10ps | 10 | 10 | 10 | closed | closed | no |
| ramp_15ps | 15 | 15 | 15 | closed | closed | no |
| ramp_20ps | 20 | 20 | 20 | closed | closed | no |
| chain_inv_16_inv_16 | 21.36 | 19.53 | 21.36 | closed | closed | no |
| ramp_25ps | 25 | 25 | 25 | closed | closed | no |
| chain_buf_16 | 27.17 | 28.54 | 28.54 | closed | closed | no |
| ramp_30ps | 30 | 30 | 30 | closed | closed | no |
| chain_inv_16_inv_8 | 32.29 | 26.31 | 32.29 | closed | closed | no |
| ramp_35ps | 35 | 35 | 35 | closed | closed | no |
| chain_buf_8 | 38.82 | 38.44 | 38.82 | closed | closed | no |
| ramp_40ps | 40 | 40 | 40 | closed | closed | no |
| ramp_45ps | 45 | 45 | 45 | closed | closed | no |
| ramp_50ps | 50 | 50 | 50 | closed | closed | no |
| chain_inv_16_inv_4 | 58.08 | 45.46 | 58.08 | closed | closed | no |
| chain_buf_4 | 69.46 | 58.74 | 69.46 | closed | closed | no |
| chain_inv_16_inv_2 | 119.4 | 93.65 | 119.4 | closed | closed | no |
| chain_buf_2 | 125.4 | 106.2 | 125.4 | closed | closed | no |

## fast (10 Gb/s): limit 50 ps (ramp_50ps); one step past: chain_inv_16_inv_2

| drive | A rise (ps) | A fall (ps) | A transition (ps) | eye height (mV) | eye width (ps) | meets |
|---|---:|---:|---:|---:|---:|---|
| chain_inv_16_inv_16 | 9.948 | 8.952 | 9.948 | 397.8 | 93.05 | yes |
| ramp_10ps | 10 | 10 | 10 | 397.7 | 92.73 | yes |
| chain_buf_16 | 12.91 | 13.09 | 13.09 | 398 | 90.08 | yes |
| ramp_15ps | 15 | 15 | 15 | 397.6 | 92.62 | yes |
| chain_inv_16_inv_8 | 15.08 | 12.18 | 15.08 | 397.6 | 93.04 | yes |
| chain_buf_8 | 18.54 | 17.85 | 18.54 | 397.8 | 90.97 | yes |
| ramp_20ps | 20 | 20 | 20 | 397.6 | 92.54 | yes |
| ramp_25ps | 25 | 25 | 25 | 397.5 | 92.5 | yes |
| chain_inv_16_inv_4 | 27.77 | 21.63 | 27.77 | 395.9 | 85.03 | yes |
| ramp_30ps | 30 | 30 | 30 | 397.4 | 92.46 | yes |
| chain_buf_4 | 33.72 | 27.85 | 33.72 | 365.2 | 68.78 | yes |
| ramp_35ps | 35 | 35 | 35 | 397.4 | 92.45 | yes |
| ramp_40ps | 40 | 40 | 40 | 397.2 | 92.49 | yes |
| ramp_45ps | 45 | 45 | 45 | 397.1 | 92.44 | yes |
| ramp_50ps | 50 | 50 | 50 | 396.5 | 91.47 | yes |
| chain_inv_16_inv_2 | 59.58 | 47.76 | 59.58 | 199.8 | closed | no |
| chain_buf_2 | 62.37 | 53.27 | 62.37 | 137.7 | closed | no |
