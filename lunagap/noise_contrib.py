# ------------------------------------------------------------------------------
# noise_contrib.py   noise contributions of the typical noise run
# ------------------------------------------------------------------------------
"""List the output noise of every block and noise kind, 10 Hz to 100 kHz.

Reruns the deck that `signoff sim signoff/lunagap.toml noise --corner tt`
left, with one summary point, and sums each source in quadrature. ngspice
prints a wrong total for each OSDI device (rppd, rhigh, MOS), so only their
named sources are summed; the npn13G2 totals are its own.

    python3 -m lunagap.noise_contrib [--run build/signoff/lunagap.sim.noise/spec/noise/tt]
"""

import argparse
import collections
import math
import pathlib
import re
import shutil
import subprocess
import sys

CONTROL = """.control
option temp = $corner_temp
noise v(vref) vsup dec 10 10 100k 1
setplot
print all > contributions.txt
.endc
.end
"""

LINE = re.compile(r"onoise_total_(\S+?)(?: (.*?))? = (\S+)$")


def rerun(run):
    deck = run / "run.sp"
    if not deck.is_file():
        raise SystemExit(f"noise_contrib: error: no noise deck in {run}; run make typ first")
    text = deck.read_text()
    start = text.rfind(".control")
    if start < 0:
        raise SystemExit(f"noise_contrib: error: {deck} has no control block")
    work = run / "contributions"
    work.mkdir(exist_ok=True)
    for name in ("cells.spice",):
        shutil.copy(run / name, work / name)
    init = run.parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise SystemExit(f"noise_contrib: error: no {init}")
    shutil.copy(init, work / ".spiceinit")
    (work / "run.sp").write_text(text[:start] + CONTROL)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                            text=True, timeout=1800)
    table = work / "contributions.txt"
    if result.returncode != 0 or not table.is_file():
        raise SystemExit(f"noise_contrib: error: ngspice failed in {work}")
    return table


def group(table):
    total = None
    blocks = collections.defaultdict(float)
    kinds = collections.defaultdict(float)
    for raw in table.read_text().splitlines():
        match = LINE.match(raw.strip())
        if not match:
            continue
        name, source, value = match.group(1), match.group(2), float(match.group(3))
        if name == "" or raw.startswith("onoise_total ="):
            continue
        parts = name.split(".")
        if parts[0] == "n" and len(parts) >= 4 and parts[1] == "xdut":
            device = parts[-1]
            suffix = re.sub(r"^(nr1|nsg13_hv_[np]mos)", "", device)
            if source is None and suffix == "":
                continue
            kind = (suffix + " " + (source or "")).strip(" _")
        elif parts[0] == "q" and len(parts) >= 4 and parts[1] == "xdut":
            if not parts[-1].startswith("qnpn13g2_"):
                continue
            kind = "npn13G2 " + parts[-1][len("qnpn13g2_"):]
        else:
            continue
        block = parts[2] + ("." + parts[3] if parts[2] == "xcore" else "")
        blocks[block] += value * value
        kinds[(block, kind)] += value * value
    for raw in table.read_text().splitlines():
        if raw.startswith("onoise_total ="):
            total = float(raw.split("=")[1])
    if total is None or not blocks:
        raise SystemExit(f"noise_contrib: error: no noise totals in {table}")
    return total, blocks, kinds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/lunagap.sim.noise/spec/noise/tt")
    run = pathlib.Path(parser.parse_args(argv).run)
    total, blocks, kinds = group(rerun(run))
    summed = math.sqrt(sum(blocks.values()))
    print(f"output noise, 10 Hz to 100 kHz: {1e6 * total:.2f} uVrms "
          f"(sum of the sources below {1e6 * summed:.2f} uVrms)")
    print("\nby block")
    for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"  {block:<14}{1e6 * math.sqrt(value):8.2f} uVrms")
    print("\nby block and source")
    for (block, kind), value in sorted(kinds.items(), key=lambda item: -item[1])[:20]:
        print(f"  {block:<14}{kind:<34}{1e6 * math.sqrt(value):8.2f} uVrms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
