"""The model's parameter file: one "name = value" a line in SI units, '#' starting a comment line."""

import math

# every name of the file, in its order, with its unit
NAMES = (
    ("temp_c", "C"),
    ("vdd", "V"),
    ("gm", "S"),
    ("gm_lag", "s"),
    ("cin", "F"),
    ("rout", "Ohm"),
    ("gm_aux", "S"),
    ("dac_lsb", "V"),
    ("dac_zero_search", "code"),
    ("dac_zero", "code"),
    ("dac_ripple_gain", "V/V"),
    ("ch1_charge", "C"),
    ("int_gain", "V/V"),
    ("int_gbw", "Hz"),
    ("c_int", "F"),
    ("int_swing", "V"),
    ("c_sense", "F"),
    ("c_fast", "F"),
    ("c_int2", "F"),
    ("rip_gain", "V/V"),
    ("rip_offset", "V"),
    ("ch3_charge", "C"),
    ("sum_leak", "A"),
    ("rip_swing", "V"),
    ("cmp_offset", "V"),
    ("cmp_noise", "V"),
    ("noise_white", "V/rtHz"),
    ("noise_flicker", "V^2"),
    ("drive_delay", "s"),
    ("chopper_delay", "s"),
    ("chopper_cross", "s"),
)

UNITS = dict(NAMES)


class ParameterError(Exception):
    pass


def format_parameters(values, comments=()):
    """The file's text: the comment lines, then every name in order."""
    missing = [name for name, _ in NAMES if name not in values]
    if missing:
        raise ParameterError(f"missing: {', '.join(missing)}")
    unknown = sorted(set(values) - set(UNITS))
    if unknown:
        raise ParameterError(f"unknown: {', '.join(unknown)}")
    lines = [f"# {comment}" if comment else "#" for comment in comments]
    for name, unit in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise ParameterError(f"{name} is {value}")
        lines.append(f"{name} = {value:.10g}")
    return "\n".join(lines) + "\n"


def write_parameters(path, values, comments=()):
    text = format_parameters(values, comments)
    with open(path, "w") as handle:
        handle.write(text)


def parse_parameters(text, source="parameters"):
    """Every name exactly once, each a finite number; anything else is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        name, equals, value = stripped.partition("=")
        name = name.strip()
        if not equals or not name:
            raise ParameterError(f"{source}:{number}: not a 'name = value' line: {stripped[:60]}")
        if name not in UNITS:
            raise ParameterError(f"{source}:{number}: unknown name {name}")
        if name in values:
            raise ParameterError(f"{source}:{number}: {name} given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{source}:{number}: {name} is not a number: {value.strip()[:30]}")
        if not math.isfinite(number_value):
            raise ParameterError(f"{source}:{number}: {name} is {value.strip()}")
        values[name] = number_value
    missing = [name for name, _ in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{source}: missing {', '.join(missing)}")
    return values


def read_parameters(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}")
    return parse_parameters(text, path)
