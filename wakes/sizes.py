# ------------------------------------------------------------------
# sizes.py
# Reader and writer of the cell sizes file
# ------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

CELLS       = ("efuse_bit", "wl_driver", "sl_driver", "bl_sense")
DEVICE_KEYS = ("w", "l", "fingers")
DEVICE_NAME = re.compile(r"[a-z][a-z0-9]*")
BARE_KEY    = re.compile(r"[A-Za-z0-9_-]+")
RULE        = "# " + "-" * 66


class SizesError(Exception):
    pass


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizesError(f"{path}: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise SizesError(f"{path}: not a text file") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: unreadable TOML ({error})") from error
    return checked(data, str(path))


def checked(data, where="sizes"):
    """The sizes with each cell validated and fingers filled in."""
    missing = [cell for cell in CELLS if cell not in data]
    if missing:
        raise SizesError(f"{where}: no table for {', '.join(missing)}")
    result = dict(data)
    for cell in CELLS:
        result[cell] = cell_devices(data[cell], f"{where}: [{cell}]")
    return result


def cell_devices(table, where):
    if not isinstance(table, dict):
        raise SizesError(f"{where} is not a table")
    if not table:
        raise SizesError(f"{where} has no devices")
    devices = {}
    for name, entry in table.items():
        if not DEVICE_NAME.fullmatch(name):
            raise SizesError(f"{where}: device name {name!r} is not lower-case letters and digits")
        devices[name] = device_size(entry, f"{where} {name}")
    return devices


def device_size(entry, where):
    if not isinstance(entry, dict):
        raise SizesError(f"{where} is not a table of w, l and fingers")
    unknown = [key for key in entry if key not in DEVICE_KEYS]
    if unknown:
        raise SizesError(f"{where}: unknown key {', '.join(unknown)}")
    size = {}
    for key in ("w", "l"):
        if key not in entry:
            raise SizesError(f"{where}: no {key}")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise SizesError(f"{where}: {key} = {value!r} is not a positive number of um")
        size[key] = float(value)
    fingers = entry.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizesError(f"{where}: fingers = {fingers!r} is not a positive integer")
    size["fingers"] = fingers
    return size


# ------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------

def dump(sizes, header_lines, name="otp16_sizes.toml"):
    sizes = checked(sizes)
    lines = [RULE, f"# {name}", "# Device sizes of the otp16 cells", RULE]
    lines += [f"# {line}".rstrip() for line in header_lines]

    plain = {key: value for key, value in sizes.items() if not isinstance(value, dict)}
    if plain:
        lines.append("")
        lines += aligned([(toml_key(key), toml_value(value, key)) for key, value in plain.items()])

    for key, table in sizes.items():
        if key in CELLS or not isinstance(table, dict):
            continue
        lines += table_lines([key], table)

    for cell in CELLS:
        rows = []
        for device, size in sizes[cell].items():
            rows.append((device, number(size["w"]), number(size["l"]), str(size["fingers"])))
        widths = [max(len(row[column]) for row in rows) for column in range(3)]
        lines += ["", f"[{cell}]"]
        for device, w, l, fingers in rows:
            lines.append(f"{device:<{widths[0]}} = {{ w = {w + ',':<{widths[1] + 1}} "
                         f"l = {l + ',':<{widths[2] + 1}} fingers = {fingers} }}")
    return "\n".join(lines) + "\n"


def table_lines(path, table):
    values = [(key, value) for key, value in table.items() if not isinstance(value, dict)]
    inner = [(key, value) for key, value in table.items() if isinstance(value, dict)]
    if len(path) > 1 and inner:
        raise SizesError(f"[{'.'.join(path)}] nests tables deeper than one level")
    lines = ["", f"[{'.'.join(toml_key(part) for part in path)}]"]
    lines += aligned([(toml_key(key), toml_value(value, key)) for key, value in values])
    for key, value in inner:
        lines += table_lines(path + [key], value)
    return lines


def aligned(pairs):
    width = max((len(key) for key, _ in pairs), default=0)
    return [f"{key:<{width}} = {value}" for key, value in pairs]


def toml_key(key):
    return key if BARE_KEY.fullmatch(key) else toml_string(key)


def toml_value(value, key):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, str):
        return toml_string(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item, key) for item in value) + "]"
    raise SizesError(f"{key}: can't write a {type(value).__name__} value")


def toml_string(text):
    escaped = []
    for character in text:
        if character in '"\\':
            escaped.append("\\" + character)
        elif ord(character) < 0x20 or ord(character) == 0x7f:
            escaped.append(f"\\u{ord(character):04x}")
        else:
            escaped.append(character)
    return '"' + "".join(escaped) + '"'


def number(value):
    """Shortest text of a size in um: 10.0 is written 10."""
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text
