"""ENC of the enc bench split by noise source, from the integrated .noise contributions of each device."""

import os
import re

import numpy as np

from boctrim.waveform import MeasureError, run_post

# first match wins; paths are the instance paths that ngspice gives in its noise vectors
CORE = r"^xrig\.xch\.xcore\."
SOURCES = (
    ("input_flicker", CORE + r"xcsa\.xm_in\.1overf$"),
    ("input_white", CORE + r"xcsa\.xm_in\."),
    ("csa_load", CORE + r"xcsa\.xm_(load|casp)\."),
    ("csa_bias", CORE + r"xcsa\."),
    ("leakage", r"^xrig\.xsens\.xleak\."),
    ("neighbour", r"^xrig\.xsens\."),
    ("discharge", CORE + r"xkrum\.xpair\.xmk_dis\."),
    ("pair_tail", CORE + r"xkrum\.xpair\.xmk_(tail|tdiode|trep|tref\d)\."),
    ("pair", CORE + r"xkrum\.xpair\.xmk_(ref|out)\."),
    ("krum_bias", CORE + r"xkrum\.xpair\."),
    ("servo_source", CORE + r"xkrum\.xservo\.xms_src\d\."),
    ("servo", CORE + r"xkrum\."),
    ("bias", CORE + r"xbias\."),
    ("threshold", CORE + r"x(dac|rep|disc)\."),
)
OTHER = "other"
MOS = re.compile(r"^v\(onoise_total\.m\.(\S+?)\.msky130_fd_pr__\w+(\.1overf)?\)$")
ELEMENT = re.compile(r"^v\(onoise_total_(?:[a-z]\.)?(\S+?)(_1overf|_thermal)?\)$")


def read_raw(path):
    """Names and values of a one-point ascii raw file."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    head, found, values = text.partition("Values:")
    names = re.findall(r"^\t\d+\t(\S+)\t", head, re.M)
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    if not found or not count or len(names) != int(count[1]):
        raise MeasureError(f"{path}: not an ascii raw file with its variable list")
    try:
        numbers = [float(word) for word in values.split()[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if len(numbers) != len(names):
        raise MeasureError(f"{path}: {len(numbers)} values for {len(names)} variables")
    return dict(zip(names, numbers))


def contributions(values):
    """White and flicker output noise (V rms) of each device, keyed by its instance path and the kind."""
    parts = {}
    for name, value in values.items():
        mos = MOS.match(name)
        element = None if mos or name.startswith("v(onoise_total.") else ELEMENT.match(name)
        if mos:
            # a transistor's total holds its flicker part, which is split out below
            parts.setdefault(mos[1], {})["total" if mos[2] is None else "1overf"] = value
        elif element and element[2] != "_thermal":
            parts.setdefault(element[1], {})["total" if element[2] is None else "1overf"] = value
    noise = {}
    for path, kinds in parts.items():
        if "total" not in kinds:
            raise MeasureError(f"no total for {path}")
        flicker = kinds.get("1overf", 0.0)
        if flicker > kinds["total"] * (1 + 1e-9):
            raise MeasureError(f"flicker above the total for {path}")
        noise[f"{path}.1overf"] = flicker
        noise[f"{path}.white"] = np.sqrt(max(kinds["total"] ** 2 - flicker**2, 0.0))
    return noise


def split(values, enc_e):
    """ENC in electrons of each source group; their squares add up to enc_e squared."""
    total = values.get("v(onoise_total)")
    if not total or total <= 0 or not enc_e > 0:
        raise MeasureError("no total output noise or no ENC to scale it")
    squares = dict.fromkeys([name for name, _ in SOURCES] + [OTHER], 0.0)
    for path, value in contributions(values).items():
        group = next((name for name, pattern in SOURCES if re.search(pattern, path)), OTHER)
        squares[group] += value**2
    if abs(np.sqrt(sum(squares.values())) / total - 1) > 1e-3:
        raise MeasureError(f"the contributions add up to {np.sqrt(sum(squares.values())):.4g} V, not {total:.4g} V")
    return {name: enc_e * np.sqrt(square) / total for name, square in squares.items()}


def enc_from_log(path):
    try:
        found = re.findall(r"^enc_e\s*=\s*(\S+)", open(path).read(), re.M)
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} enc_e lines")
    return float(found[0])


def main(folder):
    values = read_raw(os.path.join(folder, "enc_noise.raw"))
    for name, value in split(values, enc_from_log(os.path.join(folder, "run.log"))).items():
        print(f"enc_{name}_e = {value:.1f}")


if __name__ == "__main__":
    run_post(main, "enc")
