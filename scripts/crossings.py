#!/usr/bin/env python3
# Crossed-corner results page

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ["slow_cold", "fast_hot", "ss_rclow", "ff_rchigh"]
PAGE = ROOT / "doc" / "crossings.md"
BEGIN = "<!-- crossings: begin -->"
END = "<!-- crossings: end -->"


class CrossingError(RuntimeError):
    pass


@dataclass
class Figure:
    block: str
    deck: str
    label: str
    unit: str
    low: float = None
    high: float = None

    def budget(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        if self.high is not None:
            return f"at most {self.high:g}{unit}"
        return "none, shown for its spread"

    def judge(self, values):
        if not values:
            return "no figure"
        if self.low is None and self.high is None:
            return "shown"
        inside = all((self.low is None or value >= self.low) and (self.high is None or value <= self.high) for value in values)
        return "met" if inside else "not met"


def last(name):
    """The last value printed as 'name = number'."""
    def read(text):
        found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        return [float(found[-1])] if found else []
    return read


def pattern(expression, count=1):
    """Numbers taken from the last line that matches a pattern."""
    def read(text):
        found = re.findall(expression, text, re.MULTILINE)
        if not found:
            return []
        groups = found[-1] if isinstance(found[-1], tuple) else (found[-1],)
        return [float(value) for value in groups[:count]]
    return read


def total(*names):
    def read(text):
        values = [last(name)(text) for name in names]
        return [sum(value[0] for value in values)] if all(values) else []
    return read


def margins(expression, channel):
    """How far a channel lies inside a band, in percent of the channel, from the band's low and high edges."""
    def read(text):
        edges = pattern(expression, 2)(text)
        if len(edges) != 2:
            return []
        return [100 * (channel - edges[0]) / channel, 100 * (edges[1] - channel) / channel]
    return read


def division_failures(text):
    results = re.findall(r"^divides = ([01])\s*$", text, re.MULTILINE)
    return [float(results.count("0"))] if results else []


# figure, its reader and its budget
FIGURES = [
    (Figure("bias", "bias_dev", "start-up from a 100 ns supply ramp", "ns", high=1000), last("t_start_ns")),
    (Figure("bias", "bias_dev", "supply", "mW", high=1), last("power_mw")),
    (Figure("bias", "bias_dev", "vmid impedance", "kΩ", high=5), last("zmid_k")),
    (Figure("bias", "bias_dev", "unit current from vbn", "µA"), last("in_ua")),
    (Figure("ref_buf", "tspc_dev", "worst edge, 10 to 90%", "ps", high=80), last("ref_edge_ps")),
    (Figure("ref_buf", "tspc_dev", "skew of ref and ref_b", "ps", high=10), last("ref_skew_ps")),
    (Figure("ref_buf", "tspc_dev", "supply", "mW", high=0.3), last("ref_buf_power_mw")),
    (Figure("tspc_div2", "tspc_dev", "supply", "mW", high=0.1), last("tspc_div2_power_mw")),
    (Figure("tspc_div", "tspc_dev", "highest toggle, ÷5 then ÷2", "GHz", low=2.35), last("fmax_mode0_ghz")),
    (Figure("tspc_div", "tspc_dev", "highest toggle, ÷6 then ÷2", "GHz", low=2.35), last("fmax_mode1_ghz")),
    (Figure("tspc_div", "tspc_dev", "supply at 1.875 GHz", "mW", high=1.5), last("tspc_div_power_mw")),
    (Figure("cml_div2", "cml_dev", "failed division checks, 2.85 to 4.1 GHz at 0.3 and 0.6 V", "", high=0), division_failures),
    (Figure("cml_div2", "cml_dev", "supply with div_dummy", "mW", high=3.5), total("div_power_mw", "dummy_power_mw")),
    (Figure("div_dummy", "cml_dev", "difference of tank loads", "%", high=2), last("tank_load_mismatch_pct")),
    (Figure("iq_buf", "cml_dev", "output, differential peak into 100 fF", "V", low=0.5), last("buf_i_peak_v")),
    (Figure("iq_buf", "cml_dev", "supply", "mW", high=9), last("buf_power_mw")),
    (Figure("dac", "dac_dev", "DNL", "LSB", low=-0.5, high=0.5), lambda text: last("dnl_min")(text) + last("dnl_max")(text)),
    (Figure("dac", "dac_dev", "INL", "LSB", low=-2, high=2), lambda text: last("inl_min")(text) + last("inl_max")(text)),
    (Figure("dac", "dac_dev", "filter pole in the deck", "kHz"), last("pole_khz")),
    (Figure("pll_ctrl link", "cosim_dev", "failed checks", "", high=0), pattern(r"^cosim_dev: failures (\d+)")),
    (Figure("bbpd, retime, prop_inj", "bbpd_dev", "failed checks", "", high=0), pattern(r"^bench: failures (\d+)")),
    (Figure("prop_inj", "bbpd_dev", "kick at the 0.1 ps setting", "ps", low=0.08, high=0.12),
     pattern(r"^bench: mean kick 01 (\S+) ps")),
    (Figure("prop_inj", "bbpd_dev", "kick at the 0.2 ps setting", "ps", low=0.16, high=0.24),
     pattern(r"^bench: mean kick 01 \S+ ps 10 (\S+) ps")),
    (Figure("qvco_core", "qvco_dev", "margin of 3.125 GHz to the band edges, below and above", "%", low=1.5),
     margins(r"^band 3\.125 GHz: (\S+) to (\S+) GHz", 3.125)),
    (Figure("qvco_core", "qvco_dev", "margin of 3.75 GHz to the band edges, below and above", "%", low=1.5),
     margins(r"^band 3\.75 GHz: (\S+) to (\S+) GHz", 3.75)),
    (Figure("qvco_core", "qvco_dev", "integral range at bank code 3, 3.75 GHz band, v_int 0.3 to 1.5 V", "bank steps", low=4.5),
     pattern(r"^integral range at code 3 \(3\.75 GHz band\): \S+ MHz over 0\.3 to 1\.5 V, (\S+) bank steps")),
    (Figure("qvco_core", "qvco_dev", "proportional gain", "MHz/V", low=10, high=50),
     pattern(r"^proportional varactor: (\S+) MHz/V")),
    (Figure("qvco_core", "qvco_dev", "I-to-Q phase, I leading", "°", low=87, high=93),
     pattern(r"^I-to-Q phase over all cases: (\S+) to (\S+) deg", 2)),
    (Figure("qvco_core", "qvco_dev", "highest voltage across an lvt device", "V", high=1.95),
     pattern(r"^worst voltage across an lvt device: (\S+) V")),
]


def commit_of(path, blob):
    """The newest commit that holds this content of the file, or None."""
    result = subprocess.run(["git", "log", "--format=%h", "--", path], cwd=ROOT, capture_output=True, text=True)
    for commit in result.stdout.split():
        held = subprocess.run(["git", "rev-parse", f"{commit}:{path}"], cwd=ROOT, capture_output=True, text=True)
        if held.stdout.strip() == blob:
            return commit
    return None


def commit_of_run(folder):
    """The commit whose blocks and deck the run simulated, or a note that some were not committed."""
    record = Path(folder) / "sources.txt"
    if not record.is_file():
        raise CrossingError(f"{record} is missing, so the run can't be tied to a commit")
    commits = []
    for line in record.read_text().split("\n"):
        if line.strip():
            blob, path = line.split(maxsplit=1)
            commit = commit_of(path, blob)
            if commit is None:
                return "uncommitted"
            commits.append(commit)
    result = subprocess.run(["git", "rev-list", "--no-walk", *set(commits)], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.split()[0][:7]


def number(value):
    return f"{value:.4g}"


def rows(out, decks):
    lines = ["| block | deck | crossing | figure | value | budget | commit | result |", "|---" * 8 + "|"]
    for deck in decks:
        for crossing in CROSSINGS:
            folder = Path(out) / deck / crossing
            log = folder / f"{deck}.log"
            if not log.is_file():
                continue
            text = log.read_text(errors="replace")
            commit = commit_of_run(folder)
            for figure, read in FIGURES:
                if figure.deck != deck:
                    continue
                values = read(text)
                shown = " to ".join(number(value) for value in values) if values else "none"
                unit = f" {figure.unit}" if figure.unit and values else ""
                lines.append(f"| {figure.block} | `{deck}` | {crossing} | {figure.label} | {shown}{unit} | {figure.budget()} "
                             f"| {commit} | {figure.judge(values)} |")
    return lines


def rewrite(page, lines):
    text = page.read_text()
    if BEGIN not in text or END not in text:
        raise CrossingError(f"{page} has no {BEGIN} and {END} markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    page.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the table of crossed-corner runs into doc/crossings.md")
    parser.add_argument("--out", default=str(ROOT / "build" / "dev"))
    parser.add_argument("--decks", nargs="+",
                        default=["bias_dev", "tspc_dev", "cml_dev", "dac_dev", "cosim_dev", "bbpd_dev", "qvco_dev"])
    parser.add_argument("--page", default=str(PAGE))
    args = parser.parse_args(argv)
    try:
        lines = rows(args.out, args.decks)
        rewrite(Path(args.page), lines)
    except (CrossingError, OSError) as error:
        print(f"crossings: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"crossings: {len(lines) - 2} figures written to {args.page}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
