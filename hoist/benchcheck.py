"""Predictions held against the sign-off benches"""

import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import check

PREDICTIONS = check.PREDICTIONS
CONFIG = Path("signoff/buffer.toml")
OUT = Path("build/benchcheck")
CORNER = "tt"
TIMEOUT = 1800
SAMPLES = 40
NUMBER = r"-?[0-9.]+(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})$")
SIGMA = re.compile(rf"(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)$")

# Tolerances of the bench figures that check.py does not write
RELATIVE = {"offset_sigma_mv": 0.4, "offset_shift_mv": 0.5}


@dataclass(frozen=True)
class Comparison:
    """One bench figure against one prediction: the run that prints it and how to read it."""
    bench: str
    figure: str
    prediction: str
    at: str = ""
    statistic: str = ""
    worst: bool = False

    @property
    def key(self):
        return (f"{self.bench}.{self.figure}" + (f"@{self.at}" if self.at else "")
                + (f".{self.statistic}" if self.statistic else "") + (".worst" if self.worst else ""))

    def corner(self, record):
        """The corner of this comparison: tt, or the worst corner that the predictions name."""
        if not self.worst:
            return CORNER
        try:
            return record["worst_corner"]
        except KeyError:
            raise BenchCheckError("the predictions name no worst corner") from None


COMPARISONS = [
    Comparison("quiescent", "iq_ua", "iq_ua"),
    Comparison("openloop", "gain_db", "gain_db"),
    Comparison("loopgain", "pm_deg", "pm_deg_100p", at="cload=100p"),
    Comparison("loopgain", "pm_deg", "pm_deg_10p", at="cload=10p"),
    Comparison("loopgain", "ugf_khz", "ugf_khz", at="cload=100p"),
    Comparison("offset", "vos_mv", "offset_sigma_mv", statistic="sigma"),
    Comparison("offset_range", "shift_mv", "offset_shift_mv"),
    Comparison("noise", "onoise_1k_uv", "noise_1k_uv"),
    Comparison("psrr", "psrr_db", "psrr_db"),

    # Both edges against the engine's step, which has no sense
    Comparison("step", "settle_rise_us", "settle_boost_us", at="cload=100p"),
    Comparison("step", "settle_fall_us", "settle_boost_us", at="cload=100p"),
    Comparison("step", "settle_rise_noboost_us", "settle_noboost_us", at="cload=100p"),
    Comparison("step", "settle_rise_us", "settle_boost_us", at="cload=100p", worst=True),
    Comparison("step", "settle_fall_us", "settle_boost_us", at="cload=100p", worst=True),
    Comparison("step", "settle_rise_noboost_us", "settle_noboost_us", at="cload=100p", worst=True),
]


class BenchCheckError(RuntimeError):
    """A comparison that can't be made."""


def tolerance(prediction):
    """The written tolerance of a predicted figure, relative or absolute."""
    if prediction in RELATIVE:
        return "relative", RELATIVE[prediction]
    if prediction in check.RELATIVE:
        return "relative", check.RELATIVE[prediction]
    if prediction in check.ABSOLUTE:
        return "absolute", check.ABSOLUTE[prediction]
    raise BenchCheckError(f"no tolerance is written for {prediction}")


def within(prediction, predicted, measured):
    kind, band = tolerance(prediction)
    if kind == "relative":
        if not predicted > 0:
            raise BenchCheckError(f"{prediction} predicted as {predicted}, which no relative tolerance can judge")
        return abs(measured / predicted - 1) <= band
    return abs(measured - predicted) <= band


def parse(text, comparison, corner=CORNER):
    """The figure of one comparison from the lines that 'signoff sim' printed."""
    head = f"{comparison.bench} {corner}" + (f" {comparison.at}" if comparison.at else "")
    head += " mismatch:" if comparison.statistic else ":"
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise BenchCheckError(f"expected one line starting {head!r} from signoff sim, found {len(lines)}")
    for part in lines[0][len(head):].split(", "):
        part = part.strip()
        if not part.startswith(f"{comparison.figure}="):
            continue
        if comparison.statistic:
            match = SIGMA.fullmatch(part)
            if match is None:
                raise BenchCheckError(f"can't read a sigma in {part!r}")
            return float(match[4])
        match = FIGURE.fullmatch(part)
        if match is None:
            raise BenchCheckError(f"can't read {part!r}")
        return float(match[2])
    raise BenchCheckError(f"{head} printed no {comparison.figure}")


def simulate(comparison, config=CONFIG, out=OUT, corner=CORNER):
    """Run one bench through signoff sim on the schematic at one corner, and return what it printed."""
    command = ["signoff", "sim", str(config), comparison.bench, "--schematic", "--corner", corner,
               "--samples", str(SAMPLES if comparison.statistic else 0), "--out", str(Path(out) / comparison.key)]
    if comparison.at:
        command += ["--at", comparison.at]
    print(f"check-benches: {' '.join(command)}", flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchCheckError("the signoff command is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchCheckError(f"signoff sim of {comparison.bench} did not finish in {TIMEOUT} s") from None
    # Take exit code 1 as a missed row, unless a run gave no value
    voided = [line for line in done.stdout.splitlines() if "not measured" in line]
    if done.returncode not in (0, 1) or (done.returncode == 1 and (voided or "missed" not in done.stdout)):
        raise BenchCheckError(f"signoff sim of {comparison.bench} failed with exit code {done.returncode}: "
                              f"{done.stdout[-400:]}{done.stderr[-400:]}")
    return done.stdout


def compare(record, printed, misses):
    """Each comparison judged from the printed text of its run; printed maps a comparison's key to that text."""
    results = []
    for comparison in COMPARISONS:
        corner = comparison.corner(record)
        try:
            predicted = record["corners"][corner]
        except KeyError:
            raise BenchCheckError(f"the predictions hold no corner {corner}") from None
        if comparison.prediction not in predicted:
            raise BenchCheckError(f"the predictions at {corner} hold no {comparison.prediction}")
        if comparison.key not in printed:
            raise BenchCheckError(f"no run of {comparison.key}")
        measured = parse(printed[comparison.key], comparison, corner)
        value = predicted[comparison.prediction]
        ok = within(comparison.prediction, value, measured)
        results.append((comparison, corner, value, measured, ok, "" if ok else misses.get((comparison.key, corner), "")))
    return results


def line(comparison, corner, predicted, measured, ok, listed):
    kind, band = tolerance(comparison.prediction)
    if kind == "relative":
        error, limit = f"{(measured / predicted - 1) * 100:+7.1f}%", f"within {band * 100:.0f}%"
    else:
        error, limit = f"{measured - predicted:+7.2f}", f"within {band:g}"
    verdict = "pass" if ok else ("listed miss" if listed else "FAIL")
    return (f"{comparison.key:46s} {corner:8s} predicted {predicted:10.4g} measured {measured:10.4g} error {error} ({limit}) "
            f"{verdict}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hoist.benchcheck", description="Hold the engine's predictions against the benches at tt and the worst corner")
    parser.add_argument("--predictions", default=str(PREDICTIONS))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--misses", default=str(check.MISSES))
    parser.add_argument("--out", default=str(OUT))
    arguments = parser.parse_args(argv)
    try:
        try:
            record = json.loads(Path(arguments.predictions).read_text())
        except FileNotFoundError:
            raise BenchCheckError(f"no predictions at {arguments.predictions}; run make predict") from None
        except json.JSONDecodeError as error:
            raise BenchCheckError(f"{arguments.predictions} is not valid JSON: {error}") from None
        misses = check.read_misses(arguments.misses)
        printed = {}
        runs = {}
        for comparison in COMPARISONS:
            corner = comparison.corner(record)
            run = (comparison.bench, comparison.at, comparison.statistic, corner)
            if run not in runs:
                runs[run] = simulate(comparison, arguments.config, arguments.out, corner)
            printed[comparison.key] = runs[run]
        results = compare(record, printed, misses)
    except (BenchCheckError, check.CheckError) as error:
        print(f"check-benches: FAIL {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"check-benches: {line(*result)}")
        if result[5]:
            print(f"check-benches:   listed: {result[5]}")
    failed = [result for result in results if not result[4] and not result[5]]
    print(f"check-benches: {'FAIL' if failed else 'PASS'} ({len(results)} figures, "
          f"{sum(1 for result in results if result[5])} listed misses, {len(failed)} unlisted)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
