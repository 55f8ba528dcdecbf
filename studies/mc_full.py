"""make mc-full: the osc bench over 300 mismatch samples at tt on the SKY130 schematic.

Sign-off draws the samples with its fixed seeds (signoff sim --samples 300).
The study reads every sample's figures, writes doc/mc_full_sky130.rst, and
exits 1 when a sample did not oscillate or the spread passes the mc row's
3 % bound.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/wakeosc_sky130.toml"
SAMPLES = 300
ROW_SAMPLES = 30
LIMIT = 0.03
FIGURE = re.compile(r"^freq_khz = (\S+)$", re.M)


class StudyError(RuntimeError):
    pass


def sample_frequency(log):
    """The frequency that one sample's post printed, or None when it printed none."""
    found = FIGURE.findall(log)
    if len(found) > 1:
        raise StudyError(f"{len(found)} frequencies in one sample's output")
    if not found:
        return None
    try:
        value = float(found[0])
    except ValueError:
        raise StudyError(f"the frequency {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"the frequency {found[0]} is not a positive number")
    return value


def statistics(samples):
    """Mean, sigma, sigma/mean, the sample farthest from the mean and the samples that gave no frequency.

    samples maps a sample number to its frequency, or to None.
    """
    if not samples:
        raise StudyError("no sample was run")
    values = {number: value for number, value in samples.items() if value is not None}
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples gave a frequency; the spread needs two")
    mean = sum(values.values()) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values.values()) / (len(values) - 1))
    worst = max(values, key=lambda number: abs(values[number] - mean))
    return {"mean": mean, "sigma": sigma, "spread": sigma / mean, "worst": worst,
            "worst_khz": values[worst], "stopped": sorted(number for number, value in samples.items()
                                                          if value is None), "count": len(samples)}


def read_run(folder, samples=SAMPLES):
    found = {}
    for number in range(1, samples + 1):
        log = Path(folder, f"tt_sample_{number}", "post.log")
        found[number] = sample_frequency(log.read_text()) if log.exists() else None
    return found


def source_commit():
    """The checked-out commit, marked when tracked files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                      capture_output=True, text=True).stdout.strip():
        commit += " with uncommitted changes"
    return commit


def report(figures, command, commit, first=None):
    stopped = ", ".join(str(number) for number in figures["stopped"]) or "none"
    lines = [
        "Monte Carlo over 300 samples (SKY130 schematic)",
        "===============================================",
        "",
        f"Run: ``{command}`` at commit {commit}, written by ``make mc-full`` (studies/mc_full.py). "
        "Each sample is one of sign-off's fixed-seed mismatch draws on the osc bench at tt, 1.8 V and 27 C; "
        "the samples of the mc row are the first 30 of these.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Value",
        "   * - Samples run",
        f"     - {figures['count']}",
        "   * - Mean frequency",
        f"     - {figures['mean']:.3f} kHz",
        "   * - Sigma",
        f"     - {figures['sigma']:.3f} kHz",
        "   * - Sigma / mean",
        f"     - {100 * figures['spread']:.3f} % (the mc row allows {100 * LIMIT:g} %)",
        "   * - Sample farthest from the mean",
        f"     - sample {figures['worst']}, {figures['worst_khz']:.3f} kHz "
        f"({100 * (figures['worst_khz'] / figures['mean'] - 1):+.2f} %)",
        "   * - Samples that did not oscillate",
        f"     - {len(figures['stopped'])} ({stopped})",
    ]
    if first is not None:
        lines += ["   * - Sigma / mean of samples 1 to 30 alone",
                  f"     - {100 * first['spread']:.3f} %, to compare with the mc row of sign-off"]
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/mc_full.py")
    parser.add_argument("--jobs", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--out", default="build/mc_full/sky130")
    parser.add_argument("--report", default="doc/mc_full_sky130.rst")
    parser.add_argument("--reuse", action="store_true", help="read the samples of an earlier run in --out")
    args = parser.parse_args(argv)
    command = (f"signoff sim {CONFIG} osc --schematic --corner tt --samples {SAMPLES} "
               f"-j {args.jobs} --out {args.out}")
    out = Path(ROOT, args.out)
    try:
        # the commit is read before the run, so that work done meanwhile does not stamp it
        if not args.reuse:
            commit = source_commit()
            result = subprocess.run(command.split(), cwd=ROOT)
            if result.returncode != 0:
                raise StudyError(f"signoff sim exited with {result.returncode}")
            (out / "commit.txt").write_text(commit + "\n")
        commit = (out / "commit.txt").read_text().strip()
        found = read_run(out / "spec" / "osc")
        figures = statistics(found)
        first = statistics({number: found[number] for number in range(1, ROW_SAMPLES + 1)})
    except (StudyError, OSError) as error:
        print(f"mc_full: {error}", file=sys.stderr)
        return 1
    Path(ROOT, args.report).write_text(report(figures, command, commit, first))
    print(f"sigma/mean {100 * figures['spread']:.3f} %, worst sample {figures['worst']} at "
          f"{figures['worst_khz']:.3f} kHz, {len(figures['stopped'])} did not oscillate")
    return 1 if figures["stopped"] or figures["spread"] > LIMIT else 0


if __name__ == "__main__":
    sys.exit(main())
