from __future__ import annotations

from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from ..check.shift import describe, is_number
from ..errors import CheckError
from ..shift import defect

GENERATOR = "make check (python -m udalshift report shift)"
PLOT = "shift_cdf.png"
GATE_SOURCE = ("model", "nfin", "shift_v", "worst_ratio", "playback_pass", "vth_moved_v", "vth_pass",
               "pass")
PAPER = ('"Evaluation of Parameter Dependence of Random Telegraph Noise Using Circuit-level '
         'Simulations" (in translation), Sec. 3.2 to 3.5')


def verdict(passed: bool) -> str:
    return "PASS" if passed else "FAIL"


def plotted(cases: list[dict]) -> dict:
    """The case of least NT, whose atom at zero is the largest step on the plot."""
    if not cases:
        raise CheckError("no sampler case to plot")
    return min(cases, key=lambda c: c["traps"])


def plot(case: dict, path: Path, run: str) -> None:
    """The case's sample as an empirical CDF against the closed form, as a 500 x 350 PNG."""
    sample = np.sort(np.asarray(case["sample"], dtype=float))
    if sample.size == 0:
        raise CheckError("the plotted case holds no sample")
    empirical = np.arange(1, sample.size + 1) / sample.size
    top = float(sample[-1])
    grid = np.linspace(0.0, top, 400)
    closed = defect.cdf(grid, case["traps"], case["eta_v"])

    figure = Figure(figsize=(5.0, 3.5), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.step(np.r_[-0.02 * top, sample] * 1e3, np.r_[0.0, empirical], where="post",
              label=f"sample ({sample.size})", linewidth=1.0)
    axes.plot(np.r_[-0.02 * top, 0.0, grid] * 1e3, np.r_[0.0, 0.0, closed], "--",
              label="closed form", linewidth=1.0)
    axes.set_xlabel("threshold shift (mV)")
    axes.set_ylabel("P(shift <= x)")
    axes.set_title(f"{case['polarity']}, {case['nfin']} fins, p = {case['area_power']:g}, "
                   f"NT = {case['traps']:.3g}", fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": f"udalshift, {GENERATOR}", "Source": run})


def inputs_section(numbers: dict) -> list[str]:
    stated = numbers["inputs"]
    lines = ["## Inputs", "",
             f"The model is the defect-centric one of {PAPER}. A transistor of gate area A holds a "
             f"Poisson number of traps of mean NT = Not*A, and each trap moves Vth by an exponential "
             f"amount of mean eta = eta_ref*(A_ref/A)^p, so the mean shift is eta*NT and its sigma "
             f"eta*sqrt(2*NT).", "",
             "Not and eta_ref are ASSUMED, the client's end-of-life inputs, not fitted to any kit or "
             "measurement. The worked numbers are of the committed inputs below, and the check holds "
             "the model cards to the geometry they state.", "",
             "| polarity | Not (cm^-2) | eta_ref (mV) |", "|---|---|---|"]
    for polarity in ("nmos", "pmos"):
        lines.append(f"| {polarity} | {stated[f'{polarity}_not_per_cm2']:g} | "
                     f"{stated[f'{polarity}_eta_ref_mv']:g} |")
    lines += ["", f"The reference device is {stated['ref_nfin']:g} fin at L = {stated['ref_l_nm']:g} nm, "
              f"with hfin = {stated['hfin_nm']:g} nm and tfin = {stated['tfin_nm']:g} nm, and every "
              f"transistor of {numbers['cell']} has L = {stated['l_nm']:g} nm. The configuration "
              f"takes p = {numbers['config_power']:g}. We check both p = 0.5, the brief's law and eq. (3) "
              f"of the paper, and p = 1.", ""]
    if numbers["differ"]:
        lines += [f"In this run {describe(numbers['differ'])}.", ""]
    return lines


def numbers_section(numbers: dict) -> list[str]:
    worst = numbers["worst"]
    lines = ["## Transistor figures", "",
             f"Every transistor of {numbers['cell']} under both laws, from udalshift's own functions, "
             f"against the figures written out in tests/cases/shift_numbers.csv for its polarity, fin "
             f"count and law. Each figure must agree to {numbers['relative']:.0e} relative, and the error "
             f"is the largest of the row's four.", "",
             "| transistor | model | fins | p | NT | worked | eta (mV) | worked | mean (mV) | worked | "
             "sigma (mV) | worked | error | verdict |", "|---" * 14 + "|"]
    for row in numbers["rows"]:
        pairs = " | ".join(f"{row['computed'][f]:.6g} | {row['worked'][f]:.6g}"
                           for f in ("traps", "eta_mv", "mean_mv", "sigma_mv"))
        lines.append(f"| {row['transistor']} | {row['model']} | {row['nfin']} | {row['area_power']:g} | "
                     f"{pairs} | {row['error']:.1e} | {verdict(row['passed'])} |")
    lines += ["", f"The largest error is {numbers['worst_error']:.1e}, on {worst['transistor']} at "
              f"p = {worst['area_power']:g}.", ""]
    return lines


def sampler_section(sampler: dict, shown: dict, listed: tuple = ()) -> list[str]:
    lines = ["## Sampler against the closed form", "",
             f"Each case draws {sampler['samples']} shifts with the model's sampler, seeded from the "
             f"project's root seed ({sampler['root']}) and the case's own seed. The draws above zero "
             f"are tested against the closed-form CDF conditioned on a shift above zero "
             f"(Kolmogorov-Smirnov), and the count at zero against exp(-NT) by a two-sided binomial "
             f"test. The sample mean is compared with eta*NT in standard errors of "
             f"eta*sqrt(2*NT)/sqrt({sampler['samples']}). A case passes with both p-values at least "
             f"{sampler['p_min']:g} and the mean within {sampler['mean_se']:g} standard errors. A "
             f"failing case is not drawn again with another seed: it stays as a listed miss on "
             f"signoff/pending.", "",
             "| seed | polarity | fins | p | Not (cm^-2) | NT | eta (mV) | zeros | expected | KS p | "
             "zero-count p | mean (mV) | eta*NT (mV) | error (SE) | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for case in sampler["cases"]:
        density = f"{case['not_per_cm2']:g}" + (" (case)" if case["not_from_case"] else "")
        lines.append(f"| {case['seed']} | {case['polarity']} | {case['nfin']} | {case['area_power']:g} | "
                     f"{density} | {case['traps']:.4g} | {case['eta_v'] * 1e3:.4g} | {case['zeros']} | "
                     f"{case['expected_zeros']:.1f} | {case['ks_p']:.3g} | {case['zero_p']:.3g} | "
                     f"{case['mean_v'] * 1e3:.4g} | {case['expected_mean_v'] * 1e3:.4g} | "
                     f"{case['mean_error_se']:+.2f} | {verdict(case['passed'])}"
                     + (", listed" if case["seed"] in listed else "") + " |")
    lines += ["", f"The least KS p-value is {sampler['least_ks']['ks_p']:.3g} (seed "
              f"{sampler['least_ks']['seed']}), the least zero-count p-value "
              f"{sampler['least_zero']['zero_p']:.3g} (seed {sampler['least_zero']['seed']}), and the "
              f"largest mean error {sampler['largest_mean_error']['mean_error_se']:+.2f} standard errors "
              f"(seed {sampler['largest_mean_error']['seed']}).", "",
              f"The case of seed {shown['seed']} is plotted, the one of least NT, so that the atom at "
              f"zero shows as the first step.", "", f"![Empirical CDF against the closed form]({PLOT})", ""]
    return lines


def gate_source_section(rows: list[dict] | None) -> list[str]:
    lines = ["## Gate-source playback", ""]
    if rows is None:
        return lines + ["The gate-source playback was not run, so it has no rows here.", ""]
    if not rows:
        raise CheckError("the gate-source playback gave no rows")
    lines += ["| model | polarity | fins | shift (mV) | worst ratio | playback | Vth move (mV) | Vth | "
              "verdict |", "|---" * 9 + "|"]
    for row in rows:
        if missing := [k for k in GATE_SOURCE if k not in row]:
            raise CheckError(f"a gate-source row lacks {', '.join(missing)}: {row!r}")
        figures = [row["shift_v"], row["worst_ratio"], row["vth_moved_v"]]
        verdicts = [row["playback_pass"], row["vth_pass"], row["pass"]]
        if not (all(is_number(f) for f in figures) and all(isinstance(v, bool) for v in verdicts)):
            raise CheckError(f"a gate-source row is garbled: {row!r}")
        lines.append(f"| {row['model']} | {row['model'].split('_')[0]} | {row['nfin']} | "
                     f"{row['shift_v'] * 1e3:g} | {row['worst_ratio']:.3f} | "
                     f"{verdict(row['playback_pass'])} | {row['vth_moved_v'] * 1e3:.2f} | "
                     f"{verdict(row['vth_pass'])} | {verdict(row['pass'])} |")
    return lines + [""]


def report(numbers: dict, sampler: dict, gate_source: list[dict] | None, folder: Path, date: str,
           commit: str, generator: str = GENERATOR, listed: tuple = ()) -> str:
    """The shift check as markdown, with its plot written into folder beside it."""
    run = f"the run of {date} at commit {commit}"
    shown = plotted(sampler["cases"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plot(shown, folder / PLOT, run)
    gate_lines = gate_source_section(gate_source)

    # summary
    lines = ["# Threshold shift check", "",
             f"Generated by {generator} from {run}.", "",
             "| part | verdict |", "|---|---|",
             f"| transistor figures against the worked numbers | {verdict(numbers['pass'])} |",
             f"| sampler against the closed form | {verdict(sampler['pass'])}"
             + (f", seed{'s' if len(listed) > 1 else ''} {', '.join(str(seed) for seed in listed)} "
                f"listed on signoff/pending"
                if listed else "") + " |"]
    if gate_source is None:
        lines.append("| gate-source playback | not run |")
    else:
        played = all(row["pass"] is True for row in gate_source)
        lines.append(f"| gate-source playback | {verdict(played)} |")
    lines.append("")

    lines += inputs_section(numbers)
    lines += numbers_section(numbers)
    lines += sampler_section(sampler, shown, listed)
    lines += gate_lines
    return "\n".join(lines) + "\n"
