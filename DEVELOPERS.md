# Exit-Swing: developers' guide

Exit-Swing is a library of CMOS/CML boundary cells for the IHP SG13G2 open kit, ported from the
textbook serial-link transmitter in ../shared/reference/ (read INDEX.md there, then mission.md: the
user's own words and acceptance criteria). A cell counts only when it is clean in the kit's DRC and
LVS, works after extraction, abuts, and routes in a real block.

## Rules of the field (never bent)
- Draw or generate our own layout. No kit cell is copied or renamed; only the processes under PDK_ROOT are used.
- Write as the field does: KLayout Python and Ruby, Magic Tcl, SPICE benches, Makefiles, the kit's layer and device names.
- Commit sources, small LEF and Liberty files and short reports; never GDS, waveforms or extraction output.
- Never waive a rule or loosen a check to pass. A gate that cannot fail is a defect.
- No server, no web page.
- Ask a registry only for packages that the project imports, never for another project's source or test
  data. What was refused is not asked for again by another name, route or site.
- Don't compile with -march=native.
- yosys has read_slang built in; $PYTHON_EXE has the klayout module; the flow's make lvs fails as
  installed (run the kit's run_lvs.py yourself). Kit recipes: ../shared/KIT_NOTES.md.

## How checks work
- One list of what is not done: NOT_MET.md (figure or item, target, measured, cell): every missed
  figure on the sign-off netlist form at every corner, and every cell, view, item and damaged copy
  of the mission not built yet (spec.toml [library]); CI prints it. Nothing else may be skipped or
  xfailed.
- Every gate has a damaged case just past its limit, for each side and kind, that must fail.
- Each reported figure is compared with an independent simulation (a separate bench), at every
  corner at the spec rate, with a tolerance that says why it holds (README, "Agreement").
- A figure means one thing, defined once beside its code (exitswing/sim/measure.py, independent.py);
  a closed eye is the word closed.
- An unknown kit is an error that says nokit (exitswing.kit.NoKitError), never a silent default.
- One run folder per worker, one thread per ngspice run, fixed seeds, limits by count not seconds.
- Test inputs the project writes itself go in tests/cases/, files taken from elsewhere in tests/fixtures/.
- .ci/run installs everything it uses, passes with an empty HOME, calls the README's test command,
  prints NOT_MET.md, and ends within 60 minutes.

## Shape of the code
- exitswing/: shared mechanisms, once: kit.py (kit paths), rules.py (rule values parsed from the kit's
  DRC deck), template.py (the fixed cell template), devices.py (device drawing), signoff/ (DRC, LVS,
  extraction, XOR), sim/ (benches and measurement), lef.py (views).
- cells/<NAME>/: layout generator, hand-written schematic (CDL style), spec of targets, generated views.
- spec.toml: the one spec file of corners, link, PRBS, swing window and tolerances.
- Names say what they are, units in names (tail_current_mA, swing_mVppd); comments say why, briefly.
