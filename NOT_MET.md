# Not met yet: figures, cells, views, items and damaged copies

One list of every spec figure a cell does not yet meet (post-layout, klayout-pex extraction) AND of
every cell, view, item and damaged copy of the mission not built yet (the `[library]` section of
spec.toml says what the library must contain).
The build and the tests compare every figure row (each cell's and the link's) with a fresh
extraction and simulation (tests/test_cell_characterise.py, tests/test_rx_characterise.py,
tests/test_a_drive.py; exitswing/freshness.py), and tests/test_not_met_library.py compares the
other rows with the tree: an unlisted miss or a stale row fails either way.
No release is cut while this list holds a row.

| figure | target | measured | cell |
|---|---|---|---|
| PRBS7 bit errors through the link at 10 Gb/s, typical corner, per_finger netlist (bits) | 0 | 38 | link CMOS2CML_X1 -> CML2CMOS_X1 |
| maximum error-free rate through the link, typical corner, per_finger netlist (Gb/s) | >= 10 | 8.5 | link CMOS2CML_X1 -> CML2CMOS_X1 |
| PRBS7 bit errors through the link at 8 Gb/s, slow corner, per_finger netlist (bits) | 0 | 42 | link CMOS2CML_X1 -> CML2CMOS_X1 |
| maximum error-free rate through the link, slow corner, per_finger netlist (Gb/s) | >= 8 | 5.5 | link CMOS2CML_X1 -> CML2CMOS_X1 |
| skew at the pair's gates, A rise, at 10 Gb/s, typical corner, per_finger netlist (UI) | <= 0.1 | 0.502 | CMOS2CML_X1 |
| skew at the pair's gates, A fall, at 10 Gb/s, typical corner, per_finger netlist (UI) | <= 0.1 | 0.387 | CMOS2CML_X1 |
| A input capacitance (a kit sg13g2_inv_4 input on the same bench: 12.66 fF), typical corner, per_finger netlist (fF) | <= 12.66 | 43.26 | CMOS2CML_X1 |
| RX eye height at 8 Gb/s PRBS7, slow corner, per_finger netlist (mV) | >= 150 | closed | CMOS2CML_X1 |
| RX eye opening at 0 mV at 8 Gb/s PRBS7, slow corner, per_finger netlist (UI) | >= 0.6 | closed | CMOS2CML_X1 |
| maximum rate with RX eye >= 150 mV, slow corner, per_finger netlist (Gb/s) | >= 8 | 6 | CMOS2CML_X1 |
| skew at the pair's gates, A rise, at 8 Gb/s, slow corner, per_finger netlist (UI) | <= 0.1 | 0.624 | CMOS2CML_X1 |
| skew at the pair's gates, A fall, at 8 Gb/s, slow corner, per_finger netlist (UI) | <= 0.1 | 0.470 | CMOS2CML_X1 |
| A input capacitance (a kit sg13g2_inv_4 input on the same bench: 11.89 fF), slow corner, per_finger netlist (fF) | <= 11.89 | 41.26 | CMOS2CML_X1 |
| skew at the pair's gates, A rise, at 10 Gb/s, fast corner, per_finger netlist (UI) | <= 0.1 | 0.334 | CMOS2CML_X1 |
| skew at the pair's gates, A fall, at 10 Gb/s, fast corner, per_finger netlist (UI) | <= 0.1 | 0.276 | CMOS2CML_X1 |
| A input capacitance (a kit sg13g2_inv_4 input on the same bench: 13.48 fF), fast corner, per_finger netlist (fF) | <= 13.48 | 45.38 | CMOS2CML_X1 |
| skew at the pair's gates, A rise, at 10 Gb/s, typical corner, multi_finger netlist (UI) | <= 0.1 | 0.450 | CMOS2CML_X1 |
| skew at the pair's gates, A fall, at 10 Gb/s, typical corner, multi_finger netlist (UI) | <= 0.1 | 0.338 | CMOS2CML_X1 |
| A input capacitance (a kit sg13g2_inv_4 input on the same bench: 12.66 fF), typical corner, multi_finger netlist (fF) | <= 12.66 | 38.76 | CMOS2CML_X1 |
| RX eye height at 8 Gb/s PRBS7, slow corner, multi_finger netlist (mV) | >= 150 | 120.3 | CMOS2CML_X1 |
| RX eye opening at 0 mV at 8 Gb/s PRBS7, slow corner, multi_finger netlist (UI) | >= 0.6 | 0.447 | CMOS2CML_X1 |
| maximum rate with RX eye >= 150 mV, slow corner, multi_finger netlist (Gb/s) | >= 8 | 7.5 | CMOS2CML_X1 |
| skew at the pair's gates, A rise, at 8 Gb/s, slow corner, multi_finger netlist (UI) | <= 0.1 | 0.556 | CMOS2CML_X1 |
| skew at the pair's gates, A fall, at 8 Gb/s, slow corner, multi_finger netlist (UI) | <= 0.1 | 0.416 | CMOS2CML_X1 |
| A input capacitance (a kit sg13g2_inv_4 input on the same bench: 11.89 fF), slow corner, multi_finger netlist (fF) | <= 11.89 | 36.77 | CMOS2CML_X1 |
| skew at the pair's gates, A rise, at 10 Gb/s, fast corner, multi_finger netlist (UI) | <= 0.1 | 0.303 | CMOS2CML_X1 |
| skew at the pair's gates, A fall, at 10 Gb/s, fast corner, multi_finger netlist (UI) | <= 0.1 | 0.240 | CMOS2CML_X1 |
| A input capacitance (a kit sg13g2_inv_4 input on the same bench: 13.48 fF), fast corner, multi_finger netlist (fF) | <= 13.48 | 40.88 | CMOS2CML_X1 |
| RX eye height at 8 Gb/s with A's smallest drive tried (ramp_10ps, 10.0 ps): no A max_transition holds the eye targets, slow corner, per_finger netlist (mV) | >= 150 | closed | CMOS2CML_X1 |
| PRBS7 bit errors at 10 Gb/s from 150 mVppd, typical corner, per_finger netlist (bits) | 0 | 24 | CML2CMOS_X1 |
| smallest error-free swing at 10 Gb/s, typical corner, per_finger netlist (mVppd) | <= 150 | 165 | CML2CMOS_X1 |
| maximum error-free rate from 150 mVppd, typical corner, per_finger netlist (Gb/s) | >= 10 | 9.5 | CML2CMOS_X1 |
| delay INP/INN to Y rise at FO1, typical corner, per_finger netlist (ps) | <= 100 | 158.1 | CML2CMOS_X1 |
| delay INP/INN to Y fall at FO1, typical corner, per_finger netlist (ps) | <= 100 | 150.6 | CML2CMOS_X1 |
| PRBS7 bit errors at 8 Gb/s from 300 mVppd, slow corner, per_finger netlist (bits) | 0 | 16 | CML2CMOS_X1 |
| smallest error-free swing at 8 Gb/s, slow corner, per_finger netlist (mVppd) | <= 300 | 315 | CML2CMOS_X1 |
| maximum error-free rate from 300 mVppd, slow corner, per_finger netlist (Gb/s) | >= 8 | 7.5 | CML2CMOS_X1 |
| duty-cycle distortion at Y at 10 Gb/s, 150 mVppd, fast corner, per_finger netlist (UI) | <= 0.1 | 0.107 | CML2CMOS_X1 |
| delay INP/INN to Y rise at FO1, typical corner, multi_finger netlist (ps) | <= 100 | 137.1 | CML2CMOS_X1 |
| delay INP/INN to Y fall at FO1, typical corner, multi_finger netlist (ps) | <= 100 | 130.5 | CML2CMOS_X1 |
| cell CMOS2CML_X2 (CMOS to CML, larger form of CMOS2CML_X1, 300 mVppd into the termination) | built and signed off | not built | CMOS2CML_X2 |
| cell CML_BIAS (tail bias: mirror from a reference current set by an rppd resistor) | built and signed off | not built | CML_BIAS |
| cell TERM50 (50 ohm termination: segmented rppd with trim bits over the nominal value +-30 %, DC test 0 to 100 C) | built and signed off | not built | TERM50 |
| cell CML_BUF (CML buffer, meets the stated swing in the loopback of the demo link) | built and signed off | not built | CML_BUF |
| cell CML_MUX2 (CML 2:1 multiplexer with the transmission-gate select of the reference 2:1 MUX) | built and signed off | not built | CML_MUX2 |
| cell SER4_CML (4:1 serialiser from 2.5 Gb/s lanes toward 10 Gb/s) | built and signed off | not built | SER4_CML |
| cell CML_SEG4 (four-slice segmented driver: quarter tail currents, staggered turn-on for rise-time control) | built and signed off | not built | CML_SEG4 |
| cell VM_DRV (low-swing NMOS-NMOS voltage-mode driver with replica impedance regulation) | built and signed off | not built | VM_DRV |
| demo block: PRBS7 of kit cells placed with OpenROAD -> CMOS2CML -> 1 ns 50 ohm line, 100 fF each end -> CML2CMOS | demo/demo_block.md | not done | demo |
| demo eye opening after extraction | demo/demo_eye_post_pex.md | not done | demo |
| demo maximum error-free rate after extraction | demo/demo_max_rate_post_pex.md | not done | demo |
| make shuttle: density DRC on the merged GDS | demo/shuttle_drc_density.md | not done | demo |
| CI (.ci/run on a clean clone) within 60 minutes on two cores, shown by a run of the commit | reports/ci_two_cores.md | not done | CI |
| CI runs every independent bench make runs for CML2CMOS_X1: the multi_finger form's history and worst-pattern benches, and the full worst-pattern searches on both forms | tests/test_rx_characterise.py::test_ci_runs_every_independent_bench_make_runs | not done | CML2CMOS_X1 |
| damaged copy caught: one segment's contact removed (use case 3) | tests/test_term50.py::test_segment_contact_removed_fails | no test makes it | TERM50 |
| damaged copy caught: tail contact cut (use case 4) | tests/test_cml_buf.py::test_tail_contact_cut_fails | no test makes it | CML_BUF |
