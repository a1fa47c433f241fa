# Exit-Swing

CMOS/CML boundary cells for the IHP SG13G2 open kit, ported from the textbook serial-link
transmitter (inverter pre-driver, resistor-loaded CML stage with a mirrored tail, on-chip
termination). Each cell is drawn by our own generator from the kit's rule table, signed off with
the kit's own tools, characterised after extraction, and delivered as a LEF block with a measured
table and a datasheet of measured figures.

Cells now: **CMOS2CML_X1** (small form). Next: CMOS2CML_X2, CML2CMOS_X1, CML_BIAS, TERM50,
CML_BUF, then CML_MUX2, a 4:1 serialiser, a segmented driver and a voltage-mode driver.

## The two commands

On a fresh machine of the `chip` kind (ngspice 45, KLayout 0.30, Magic 8.3, the kit under
`PDK_ROOT=/opt/pdk`, pyenv's Python 3.11 and 3.12), from the repository root:

```sh
make            # build and sign off the library: every cell from source, DRC, LVS, XOR, PEX, ngspice, views
make test       # the test suite (CI runs exactly this, via .ci/run)
```

Both install what they use first (`pip install -e .` into Python 3.11: gdstk, numpy, matplotlib,
pytest, klayout); the first extraction creates `.venv-kpex` (Python 3.12, klayout-pex 0.6.12 via
uv). `make library JOBS=N` bounds the parallel ngspice runs (one thread each).

## What `make` does, per cell (`python3 -m exitswing.build`)

1. `cells/<NAME>/layout.py` draws the cell with gdstk from `exitswing/rules.py` (values parsed from
   the kit's DRC deck: the JSON table and the maximal deck's literals, never typed) and
   `exitswing/template.py` (the fixed template) -> `build/<NAME>/<NAME>.gds`.
2. The kit's `run_drc.py --no_density` (extra rules on) on the cell and on an abutment array
   (two copies side by side and a mirrored third, shared rails): zero markers, read from the
   report database.
3. The kit's `run_lvs.py --run_mode=deep` against the hand-written schematic
   `cells/<NAME>/<NAME>.spice`: "Netlists match" in the log and every pair `Match` in the .lvsdb.
4. A KLayout XOR of Activ, GatPoly and Metal1 against every cell of the kit's sg13g2_stdcell GDS
   (read at run time): no equal cell.
5. klayout-pex 2.5D (capacitance, coupling included) -> `build/<NAME>/pex/`. Magic 8.3 is the
   cross-check (it reads 1.2-1.6x more same-layer coupling); kpex signs off because it recognises
   devices and nets with the kit's own LVS rules.
6. ngspice on the extracted netlist at each corner of `spec.toml` (typical: mos_tt, res_typ,
   1.20 V, 27 C; slow: mos_ss, res_wcs, 1.08 V, 125 C): PRBS 2^7-1 through the reference link,
   independent DC and single-edge benches, the maximum rate over the spec's list.
7. Views: `cells/<NAME>/<NAME>.lef` (CLASS BLOCK), `<NAME>_measured.md`, `<NAME>_datasheet.md`;
   the eye diagram PNG stays in `build/`.

## Status (CMOS2CML_X1, post-layout, klayout-pex)

Measured by `make` on this machine (8 cores): full table in `cells/CMOS2CML_X1/CMOS2CML_X1_measured.md`.

| figure | typical (tt, 1.20 V, 27 C) | slow (ss, res_wcs, 1.08 V, 125 C) |
|---|---:|---:|
| RX swing, 10 Gb/s PRBS7 (mVppd) | 421 | 198 (window 300-450: not met) |
| RX eye, 10 Gb/s | 324 mV x 62 ps | closed |
| maximum rate (eye >= 150 mV) | 10 Gb/s | 5 Gb/s (not met) |
| delay A -> TX crossing (kit sg13g2_inv_1 stage, same bench) | 108 ps (25 ps) | 179 ps (39 ps) |
| supply / tail current | 8.6 / 7.6 mA | 6.4 / 6.0 mA |
| power, pre-driver / output stage | 1.26 / 9.08 mW | 0.42 / 6.53 mW |

Area 70.56 x 7.56 um = 533 um2. The slow-corner rows are in `NOT_MET.md`: at ss / 1.08 V / 125 C the
rail-to-rail pre-driver cannot follow isolated 10 Gb/s bits. The cell's supply current (8.6 mA)
is far above what its 0.52 um Metal1 rails carry by the process spec's EM rule (about 0.5 mA): a
block must strap VDD/VSS to its power grid along the cell.

`make` took 5.5 minutes (DRC 41 s, array DRC 44 s, LVS 13 s, kpex 67 s, XOR 0.2 s, then ngspice
for both corners); `make test` (and .ci/run) about 10 minutes.

## Layout of the repository

- `spec.toml` - the one spec file: corners, link, PRBS, swing window, rates, tolerances, bench bias.
- `exitswing/` - shared mechanisms: `kit.py` (kit paths; an unknown kit is a `nokit` error),
  `rules.py`, `layers.py` (from the kit's .lyp), `template.py`, `devices.py` (sg13_lv_nmos/pmos,
  rppd, ptap1, ntap1, contacts, vias), `signoff/` (drc, lvs, pex, xor), `sim/` (benches,
  measurement, characterisation), `lef.py`, `datasheet.py`, `build.py`.
- `cells/<NAME>/` - layout generator, hand-written schematic, cell spec (pins, sense), and the
  committed views.
- `tests/` - pytest; `tests/cases/` inputs we write ourselves, `tests/fixtures/` files taken from
  elsewhere; `tests/damage.py` makes the damaged copies each gate must catch.
- `NOT_MET.md` - the one list of figures not yet met; CI prints it on every run.

## Packages

Everything named in the mission is served here, with these notes:
- klayout-pex needs Python 3.12: it is installed in its own venv (`.venv-kpex`) from pyenv's 3.12.
- ngspice, KLayout, Magic and the kit come with the machine image; the kit's `make lvs` flow is
  not used (it fails as installed), `run_lvs.py` is called directly.
