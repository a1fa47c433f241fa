"""The build's path for a CML-input cell (spec kind "cml_to_cmos": CML2CMOS_X1) and for the link
of both central cells. exitswing.build calls these after the layout sign-off, which is the same
for every cell.

- characterise_rx_cell: ngspice on the extracted netlist in both forms at every corner
  (exitswing/sim/rx_characterise.py), the gates (polarity, agreement with the independent
  benches) and the [rx] misses, compared with NOT_MET.md;
- write_rx_views: the measured table (both forms) and the datasheet;
- run_link: the extracted CMOS2CML_X1 into the reference link into the extracted CML2CMOS_X1 at
  every corner (exitswing/sim/link.py), its report and its misses.
"""
from __future__ import annotations

from pathlib import Path

from exitswing.sim.spec import CLOSED

# The measured table's figures of a CML-input cell, in this order (definitions: exitswing/sim/rx.py);
# the bit error count carries its unit in the table's name.
RX_TABLE = ("bit_errors", "latency_ps", "eye_height_Y_fraction", "eye_width_Y_ps", "duty_cycle_distortion_UI",
            "min_swing_mVppd", "max_rate_150mVppd_Gbps", "max_rate_300mVppd_Gbps", "supply_current_mA",
            "delay_rise_FO1_ps", "delay_fall_FO1_ps", "delay_rise_FO4_ps", "delay_fall_FO4_ps",
            "inv1_delay_rise_FO1_ps", "inv1_delay_fall_FO1_ps", "inv1_delay_rise_FO4_ps", "inv1_delay_fall_FO4_ps",
            # the DC operating currents the EM gate holds the conductors to (exitswing/sim/rx_em.py)
            "reference_current_mA", "preamp1_current_mA", "preamp2_current_mA", "amplifier_current_mA")
TABLE_NAME = {"bit_errors": "bit_errors_bits"}
RX_HEADLINE = ("bit_errors_bits", "eye_width_Y_ps", "duty_cycle_distortion_UI", "min_swing_mVppd",
               "delay_rise_FO1_ps", "delay_fall_FO1_ps")


def rx_table_figures(figures: dict) -> dict:
    out = {}
    for k in RX_TABLE:
        v = figures[k]
        out[TABLE_NAME.get(k, k)] = v if isinstance(v, str) else float(v)
    return out


def characterise_rx_cell(cell: str, pex, sim_dir: Path, jobs: int = 4, independent: bool | str = True) -> dict:
    """Both netlist forms at every corner, all runs sharing `jobs` slots; the gates and misses.
    independent (rx_characterise.plan's modes): True (the build) every independent bench on both
    forms, the full worst-pattern searches included; "bracket" (the tests' fresh run of every
    committed figure) the sign-off form planned with rx_characterise.BRACKET (the history bench, the
    worst patterns at the corner's point, the bracket runs around each PRBS search result instead of
    the worst-pattern searches: every agreement key the build judges), the other form with False;
    False: neither form has the history and worst-pattern benches (only ALWAYS_COMPARED is judged)."""
    import shutil

    from exitswing.build import simulation_netlist
    from exitswing.not_met import compare, read_rows, rx_misses
    from exitswing.sim import rx_characterise as rxc
    from exitswing.sim.rx_deckcheck import rx_deck_problems
    from exitswing.sim.characterise import run_all, split
    from exitswing.sim.netlist import Dut
    from exitswing.sim.spec import load_spec

    spec = load_spec()
    if sim_dir.exists():
        shutil.rmtree(sim_dir)
    sim_dir.mkdir(parents=True)
    from exitswing.sim import rx_em
    from exitswing.sim.runner import run_many
    plans, em_benches = {}, {}
    netlists = {form: simulation_netlist(cell, pex, form, sim_dir) for form in spec.extraction.forms}
    modes = {form: rxc.form_mode(independent, form, spec) for form in netlists}
    for form, netlist in netlists.items():
        dut = Dut.from_netlist(netlist, cell)
        em_dut = rx_em.split_dut(netlist, cell, sim_dir / form)
        for corner in spec.corners:
            plans[form, corner] = rxc.plan(dut, corner, sim_dir / form, spec, modes[form])
            em_benches[form, corner] = rx_em.write_rx_em_bench(em_dut, spec, spec.corner(corner),
                                                               sim_dir / form / corner / "em_currents")
    seconds = run_all(list(plans.values()), jobs)
    seconds.update(zip([b.run_dir for b in em_benches.values()], run_many([b.run_dir for b in em_benches.values()], jobs)))
    flat = {key: rxc.measure_corner(p, spec, seconds) for key, p in plans.items()}
    for key, b in em_benches.items():
        flat[key].update({k: float(v) for k, v in rx_em.em_currents(b).items()})
    seconds.update(rxc.search_corners(plans, flat, spec, jobs))
    figures = {form: {c: flat[form, c] for c in spec.corners} for form in spec.extraction.forms}
    problems = [p for (form, corner) in plans
                for p in rxc.figure_problems(corner, figures[form][corner], spec, form, modes[form])]
    problems += rx_deck_problems(sim_dir, spec, cell, netlists, independent)     # every deck simulated, read back
    misses = [m for form in spec.extraction.forms
              for m in rx_misses(cell, {c: split(f)[0] for c, f in figures[form].items()}, spec, form)]
    problems += compare(misses, read_rows(), cell)
    return {"figures": figures, "misses": misses, "problems": problems, "sim_seconds": sum(seconds.values()),
            "netlists": netlists,
            "table": {form: {c: rx_table_figures(split(f)[0]) for c, f in by_corner.items()}
                      for form, by_corner in figures.items()},
            "stimulus": {}, "eye_png": {}}


RX_BENCH_TEXT = ("ngspice 45 with the kit's .spiceinit and cornerMOSlv/cornerRES, one thread per run. PRBS 2^7-1 "
                 "from an ideal differential source as the reference link delivers it: each leg behind 50 ohm "
                 "into the pin, which carries 100 fF and the 50 ohm termination to VDD (the pin swings between "
                 "VDD and VDD - swing/2), 30 ps edges; at typical and fast 10 Gb/s from 150 mVppd, at slow 8 Gb/s "
                 "from 300 mVppd. Y drives one kit sg13g2_inv_1 (FO1) or four (FO4), one DUT copy each; beside "
                 "them a chain of kit sg13g2_inv_1 at FO1 and FO4 for the delay of one kit stage. Bit errors: "
                 "the received bits (Y at its centre after the latency found by correlation) against the sent "
                 "ones over two PRBS periods; delays: the input differential's zero crossing to Y at VDD/2 over "
                 "settled edges; duty-cycle distortion: (mean fall delay - mean rise delay) / UI; smallest "
                 "error-free swing and maximum error-free rates: bisected PRBS runs. Every figure is checked at "
                 "every corner by a bench of its own (DC sense, history replay of each settled edge, the PRBS "
                 "half a period on for the current, PRBS7's worst patterns for the error-free points).")


def measured_from(char: dict, area_um2: float) -> dict:
    """The measured table (both forms, every corner) of a characterisation, as the JSON holds it
    (a CMOS-input cell's adds its stimulus eye: exitswing.build.measured_from)."""
    from exitswing.sim.spec import load_spec
    spec = load_spec()
    return {"signoff_form": spec.extraction.signoff_form, "area_um2": area_um2,
            **{form: char["table"][form] for form in spec.extraction.forms}}


def write_rx_views_from(cell: str, measured: dict, out_dir: Path) -> dict[str, str]:
    """The measured table (Markdown and JSON) and the datasheet of `measured` into out_dir; returns
    file name -> text (exitswing.freshness compares the committed files with these)."""
    from exitswing.build import EXTRACTION_TEXT, cell_spec
    from exitswing.datasheet import write_measured_views
    return write_measured_views(cell, cell_spec(cell), measured, out_dir, headline=RX_HEADLINE, eye_png=None,
                                bench=RX_BENCH_TEXT, extraction=EXTRACTION_TEXT)


def write_rx_views(cell: str, area_um2: float, char: dict) -> dict:
    """The measured table (Markdown and JSON, both forms) and the datasheet; returns the table."""
    from exitswing.build import cell_dir
    measured = measured_from(char, area_um2)
    write_rx_views_from(cell, measured, cell_dir(cell))
    return measured


# ---- the link ------------------------------------------------------------------------------------

LINK_REPORT = "CML2CMOS_X1_link.md"


def run_link(tx_netlists: dict[str, Path], rx_netlists: dict[str, Path], out_dir: Path, jobs: int = 4) -> dict:
    """Both cells' sign-off netlists (as their characterisations simulated them) in the link at every
    corner: figures, bench failures, the agreement with the independent link bench, the misses
    (compared with NOT_MET.md)."""
    import shutil

    from exitswing.not_met import compare, link_misses, read_rows
    from exitswing.sim import link, link_independent
    from exitswing.sim.link_deckcheck import link_deck_problems, link_independent_deck_problems
    from exitswing.sim.characterise import run_all_dirs
    from exitswing.sim.spec import load_spec

    spec = load_spec()
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    form = spec.extraction.signoff_form
    tx, rx_dut = link.link_duts(tx_netlists[form], rx_netlists[form], out_dir)
    figures = link.characterise_link(tx, rx_dut, list(spec.corners), out_dir / "runs", jobs, spec=spec)
    problems = [p for c, f in figures.items() for p in link.link_problems(c, f, spec)]
    problems += link_deck_problems(out_dir / "runs", spec, tx, rx_dut)     # every link deck read back
    # every figure against a bench and code of their own (exitswing/sim/link_independent.py)
    runs = link_independent.plan(tx, rx_dut, spec, figures, out_dir / "independent")
    run_all_dirs([r.bench.run_dir for r in runs.values()], jobs)
    independent = link_independent.measure_runs(runs, spec)
    problems += link_independent.agreement_problems(figures, independent, spec)
    problems += link_independent_deck_problems(out_dir / "independent", spec, tx, rx_dut, figures)
    misses = link_misses(figures, spec)
    problems += compare(misses, read_rows(), link.LINK_NAME)
    return {"figures": figures, "problems": problems, "misses": misses, "independent": independent}


def report_value(v) -> str:
    """A figure as the link report prints it: 4 significant digits, or the word (closed)."""
    if v == CLOSED or isinstance(v, str):
        return str(v)
    return f"{v:.4g}"


def number_or_word(text: str):
    """A report cell read back: a number, or a word (closed)."""
    try:
        return float(text)
    except ValueError:
        return text.strip()


# The link report's rows: (label, figure of exitswing/sim/link.py)
LINK_ROWS = (("rate (Gb/s)", "rate_Gbps"), ("bit errors at that rate", "link_bit_errors"),
             ("maximum error-free rate (Gb/s)", "max_error_free_rate_Gbps"),
             ("eye at the RX input, height (mV)", "rx_eye_height_mV"), ("eye at the RX input, width (ps)", "rx_eye_width_ps"),
             ("eye at Y, height (x VDD)", "eye_height_Y_fraction"), ("eye at Y, width (ps)", "eye_width_Y_ps"),
             ("latency, source to Y (ps)", "link_latency_ps"), ("stimulus eye at A (x VDD)", "stimulus_eye_A_fraction"))


def link_report(figures: dict) -> str:
    """A short Markdown report of the link at every corner (measured only)."""
    from exitswing.sim.spec import load_spec
    spec = load_spec()
    corners = list(figures)
    lines = ["# The link: CMOS2CML_X1 -> reference line -> CML2CMOS_X1",
             "",
             "Written by `make` (exitswing/rx_build.py): PRBS 2^7-1 from the ideal source through the kit",
             "inverters into the extracted CMOS2CML_X1 (sign-off form, VBN from the bench mirror), TX caps, an",
             f"ideal lossless {spec.link.z0_ohm:g} ohm line of {spec.link.delay_ns:g} ns, RX caps, {spec.link.rx_term_ohm:g} "
             "ohm to VDD, the extracted CML2CMOS_X1, Y into one kit sg13g2_inv_1. The received bits against the",
             "sent ones after the measured latency; the maximum error-free rate bisected to 0.5 Gb/s.",
             "",
             "| figure | " + " | ".join(corners) + " |",
             "|---|" + "---:|" * len(corners)]
    for label, key in LINK_ROWS:
        lines.append(f"| {label} | " + " | ".join(report_value(figures[c][key]) for c in corners) + " |")
    return "\n".join(lines) + "\n"


class LinkReportError(ValueError):
    """A link report that cannot be read back: a missing or unknown row, or a short row."""


def read_link_report(text: str) -> dict[str, dict]:
    """The link report's table back: corner -> figure -> number or word. Every row of LINK_ROWS must
    be there once, each with a value for every corner of the header; anything else is an error."""
    lines = [ln.strip() for ln in text.splitlines() if ln.strip().startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| figure |"):
        raise LinkReportError("no table with a '| figure |' header")
    corners = [c.strip() for c in lines[0].strip("|").split("|")][1:]
    by_label = dict(LINK_ROWS)
    out: dict[str, dict] = {c: {} for c in corners}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        label, values = cells[0], cells[1:]
        if label not in by_label:
            raise LinkReportError(f"unknown row {label!r}")
        if len(values) != len(corners):
            raise LinkReportError(f"row {label!r} has {len(values)} values for {len(corners)} corners")
        key = by_label[label]
        if key in out[corners[0]]:
            raise LinkReportError(f"row {label!r} twice")
        for c, v in zip(corners, values):
            out[c][key] = number_or_word(v)
    missing = [label for label, key in LINK_ROWS if key not in out[corners[0]]]
    if missing:
        raise LinkReportError(f"rows missing: {missing}")
    return out
