"""Edge records to fine step, DNL and INL.

A record file holds one line per measured edge, `label code t_in t_out`, with the
times in seconds. Lines starting with # are comments. The label names a path or a
supply, so one file can carry several delay curves.
"""

import math
import re

CODES = 64
LAST = CODES - 1
LABEL = re.compile(r"[A-Za-z][\w.+-]*$")


class ExtractionError(Exception):
    pass


def read_edges(path):
    """{label: {code: delay in seconds}}, in the order the labels first appear."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise ExtractionError(f"cannot read the edge record {path}: {error.strerror}") from None

    curves = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        where = f"{path}, line {number}"
        if len(words) != 4:
            raise ExtractionError(f"{where}: expected 'label code t_in t_out', found {text!r}")
        label, code_word, in_word, out_word = words
        if not LABEL.match(label):
            raise ExtractionError(f"{where}: {label!r} is not a label")
        try:
            code = int(code_word)
            t_in, t_out = float(in_word), float(out_word)
        except ValueError:
            raise ExtractionError(f"{where}: unreadable number in {text!r}") from None
        if not 0 <= code <= LAST:
            raise ExtractionError(f"{where}: code {code} is outside 0 to {LAST}")
        if not (math.isfinite(t_in) and math.isfinite(t_out)):
            raise ExtractionError(f"{where}: a time is not finite")
        # A swapped or missed edge shows up as an output before its input.
        if t_out <= t_in:
            raise ExtractionError(f"{where}: the output edge ({t_out:g} s) is not after the input edge ({t_in:g} s)")
        curve = curves.setdefault(label, {})
        if code in curve:
            raise ExtractionError(f"{where}: code {code} of {label} is recorded twice")
        curve[code] = t_out - t_in

    if not curves:
        raise ExtractionError(f"{path} holds no edge record")
    return curves


def endpoint_step(delays):
    """T_R = (d63 - d0) / 63 in seconds. It must be positive."""
    missing = [code for code in (0, LAST) if code not in delays]
    if missing:
        raise ExtractionError(f"the end-point step needs codes 0 and {LAST}; code {missing[0]} is missing")
    step = (delays[LAST] - delays[0]) / LAST
    if step <= 0:
        raise ExtractionError(f"the delay does not grow from code 0 to {LAST} (step {step * 1e12:.3f} ps)")
    return step


def linearity(delays):
    """(step, dnl, inl) over every code, in seconds and LSB of the end-point step."""
    missing = [code for code in range(CODES) if code not in delays]
    if missing:
        raise ExtractionError(f"linearity needs all {CODES} codes; {len(missing)} missing, first {missing[0]}")
    step = endpoint_step(delays)
    dnl = [(delays[code + 1] - delays[code]) / step - 1 for code in range(LAST)]
    inl = [(delays[code] - delays[0]) / step - code for code in range(CODES)]
    return step, dnl, inl


def supply_shift(steps, reference):
    """100 x (largest - smallest step) / step at the reference label, in percent."""
    if reference not in steps:
        raise ExtractionError(f"no step at the reference {reference}; labels are {', '.join(steps)}")
    if len(steps) < 2:
        raise ExtractionError("a supply shift needs steps at two supplies or more")
    values = list(steps.values())
    return 100 * (max(values) - min(values)) / steps[reference]
