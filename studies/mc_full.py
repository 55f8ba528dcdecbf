"""make mc-full [KIT=sg13g2]: the osc bench over 300 mismatch samples at tt on a kit's schematic.

Sign-off draws the samples with its fixed seeds (signoff sim --samples 300).
The study reads every sample's figures, writes doc/mc_full_KIT.rst, and
exits 1 when a sample did not oscillate or the spread passes the mc row's
3 % bound.
"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KITS = {"sky130": "SKY130", "sg13g2": "SG13G2"}
DEFAULT_KIT = "sky130"
SAMPLES = 300
ROW_SAMPLES = 30
LIMIT = 0.03
FIGURE = re.compile(r"^freq_khz = (\S+)$", re.M)


class StudyError(RuntimeError):
    pass


def config_path(kit):
    return f"signoff/wakeosc_{kit}.toml"


def read_tables(path, root=None, chain=()):
    """The TOML table at path, then the tables that it includes, depth first."""
    root, name = root or ROOT, str(path)
    if name in chain:
        raise StudyError(f"{name} includes itself through {' and '.join(chain[chain.index(name) + 1:])}")
    if not (root / name).is_file():
        raise StudyError(f"there is no {name}")
    table = tomllib.loads((root / name).read_text())
    include = table.get("include", [])
    tables = [table]
    for child in [include] if isinstance(include, str) else include:
        tables += read_tables(child, root, chain + (name,))
    return tables


def typical_corner(kit):
    found = [corner for table in read_tables(config_path(kit)) for corner in table.get("corner", [])
             if corner.get("name") == "tt"]
    if len(found) != 1:
        raise StudyError(f"{config_path(kit)} gives {len(found)} tt corners, not one")
    if not all(isinstance(found[0].get(key), (int, float)) for key in ("vdd", "temp")):
        raise StudyError(f"the tt corner of {config_path(kit)} gives no vdd or temp")
    return found[0]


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


def report(figures, command, commit, kit, corner, first=None):
    stopped = ", ".join(str(number) for number in figures["stopped"]) or "none"
    title = f"Monte Carlo over {SAMPLES} samples ({KITS[kit]} schematic)"
    target = "make mc-full" if kit == DEFAULT_KIT else f"make mc-full KIT={kit}"
    lines = [
        title,
        "=" * len(title),
        "",
        f"Run: ``{command}`` at commit {commit}, written by ``{target}`` (studies/mc_full.py). "
        f"Each sample is one of sign-off's fixed-seed mismatch draws on the osc bench at tt, {corner['vdd']:g} V "
        f"and {corner['temp']:g} C; the samples of the mc row are the first {ROW_SAMPLES} of these.",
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
        lines += [f"   * - Sigma / mean of samples 1 to {ROW_SAMPLES} alone",
                  f"     - {100 * first['spread']:.3f} %, to compare with the mc row of sign-off"]
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/mc_full.py")
    parser.add_argument("--kit", choices=KITS, default=DEFAULT_KIT)
    parser.add_argument("--jobs", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--out", help="default build/mc_full/KIT")
    parser.add_argument("--report", help="default doc/mc_full_KIT.rst")
    parser.add_argument("--reuse", action="store_true", help="read the samples of an earlier run in --out")
    args = parser.parse_args(argv)
    args.out = args.out or f"build/mc_full/{args.kit}"
    args.report = args.report or f"doc/mc_full_{args.kit}.rst"
    command = (f"signoff sim {config_path(args.kit)} osc --schematic --corner tt --samples {SAMPLES} "
               f"-j {args.jobs} --out {args.out}")
    out = Path(ROOT, args.out)
    try:
        corner = typical_corner(args.kit)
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
    except (StudyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"mc_full: {error}", file=sys.stderr)
        return 1
    Path(ROOT, args.report).write_text(report(figures, command, commit, args.kit, corner, first))
    print(f"sigma/mean {100 * figures['spread']:.3f} %, worst sample {figures['worst']} at "
          f"{figures['worst_khz']:.3f} kHz, {len(figures['stopped'])} did not oscillate")
    return 1 if figures["stopped"] or figures["spread"] > LIMIT else 0


if __name__ == "__main__":
    sys.exit(main())
