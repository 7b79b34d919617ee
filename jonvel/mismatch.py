# ---------------------------------------------------------------------
# mismatch.py    spread and extreme samples of signoff's mismatch runs
# ---------------------------------------------------------------------
"""python3 -m jonvel.mismatch OUT [OUT ...]

For each run that signoff sim left in OUT/spec/BENCH/ with its samples
beside it (NAME and NAME_sample_N), prints every figure that the deck
prints and the post gives: the nominal run's value, the samples' mean and sigma, and the
lowest and highest sample with their numbers, so that a row's worst
sample can be found and re-run. A sample with no post output, or with a
figure missing that the nominal run has, or fewer than two samples, stops
it with exit status 1.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

from jonvel.rawio import ResultError

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(?P<run>.+)_sample_(?P<n>\d+)$")


def figures(folder: Path) -> dict[str, float]:
    """{name: value} of one run: the deck's own prints (run.log, such as
    the stages' currents), then the post's figures (post.log)."""
    found = {}
    for name in ("run.log", "post.log"):
        log = folder / name
        if not log.is_file():
            raise ResultError(f"{log}: no such file")
        for line in log.read_text().splitlines():
            m = FIGURE.match(line.strip())
            if m:
                try:
                    found[m.group(1)] = float(m.group(2))
                except ValueError:
                    continue
    if not found:
        raise ResultError(f"{folder}: no figure")
    return found


def runs(out: Path) -> dict[Path, list[tuple[int, Path]]]:
    """{nominal run folder: [(sample number, sample folder)]} under out/spec."""
    found: dict[Path, list[tuple[int, Path]]] = {}
    for folder in sorted((out / "spec").glob("*/*")):
        m = SAMPLE.match(folder.name)
        if m and folder.is_dir():
            found.setdefault(folder.with_name(m.group("run")), []).append((int(m.group("n")), folder))
    if not found:
        raise ResultError(f"{out}/spec: no mismatch samples")
    return {k: sorted(v) for k, v in found.items()}


def spread(nominal: Path, samples: list[tuple[int, Path]]) -> list[str]:
    """One line a figure: nominal, mean, sigma, lowest and highest sample."""
    if len(samples) < 2:
        raise ResultError(f"{nominal}: {len(samples)} sample, no spread")
    base = figures(nominal)
    table = {n: figures(folder) for n, folder in samples}
    lines = [f"{nominal.parent.name} {nominal.name}: {len(samples)} samples"]
    for name, value in base.items():
        missing = [n for n, f in table.items() if name not in f]
        if missing:
            raise ResultError(f"{nominal}: {name} missing in sample {missing[0]}")
        got = np.array([table[n][name] for n, _ in samples])
        numbers = [n for n, _ in samples]
        lo, hi = int(np.argmin(got)), int(np.argmax(got))
        lines.append(f"  {name:18s} nominal {value:10.5g}  mean {got.mean():10.5g}  sigma {got.std(ddof=1):9.3g}  "
                     f"lowest {got[lo]:10.5g} (sample {numbers[lo]})  highest {got[hi]:10.5g} (sample {numbers[hi]})")
    return lines


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        for out in argv:
            for nominal, samples in runs(Path(out)).items():
                print("\n".join(spread(nominal, samples)))
    except ResultError as exc:
        print(f"jonvel.mismatch: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
