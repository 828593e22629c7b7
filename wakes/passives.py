# ------------------------------------------------------------------
# passives.py
# Kit sheets, cuts and metal width bias at a corner
# ------------------------------------------------------------------

import re

from wakes import kit
from wakes.values import CheckError, read_text

TNOM = 27.0
SUFFIX = {"typical": "nom", "high": "high", "low": "low"}

# corner parameter and temperature coefficients of each element
ELEMENTS = {
    "poly":  ("sw_rp1",    "tc1rsgpu", "tc2rsgpu"),
    "li1":   ("sw_rl1",    "tc1rl1",   "tc2rl1"),
    "licon": ("sw_rcp1",   "tc1rcgp",  "tc2rcgp"),
    "mcon":  ("sw_rcl1",   "tc1rcl1",  "tc2rcl1"),
    "via":   ("sw_rcvia",  "tc1rvia",  "tc2rvia"),
    "via2":  ("sw_rcvia2", "tc1rvia2", "tc2rvia2"),
    "via3":  ("sw_rcvia3", "tc1rvia3", "tc2rvia3"),
    "met3":  ("sw_sky130_fd_pr__res_generic_m3_rs", "tc1sky130_fd_pr__res_generic_m3",
              "tc2sky130_fd_pr__res_generic_m3"),
    "met4":  ("sw_sky130_fd_pr__res_generic_m4_rs", "tc1sky130_fd_pr__res_generic_m4",
              "tc2sky130_fd_pr__res_generic_m4"),
}

# width bias of each metal, the kit's model dw = -sw_mX_dw/2 - mX_dw/2
BIAS = {"met3": ("sw_m3_dw", "m3_dw"), "met4": ("sw_m4_dw", "m4_dw")}

CORNER = re.compile(r"^\.param\s+(sw_\w+)\s*=\s*\{\s*([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                    r"([-+\d.eE]+)\s*\}", re.MULTILINE)
COEFFICIENT = re.compile(r"^\.param\s+(tc[12]\w+)\s*=\s*([-+\d.eE]+)\s*$", re.MULTILINE)
DRAWN_BIAS = re.compile(r"^\+\s*(m\d_dw)\s*=\s*([-+\d.eE]+)u\s*$", re.MULTILINE)


class PassiveError(Exception):
    pass


def kit_text(name, kit_name=kit.KIT):
    try:
        return read_text(kit.combined_dir(kit_name) / "continuous" / name)
    except (kit.KitError, CheckError) as error:
        raise PassiveError(str(error)) from error


def corner_parameters(res, kit_name=kit.KIT):
    """Every sw_ figure of the kit at one resistor corner (ohm, ohm/sq or m)."""
    if res not in SUFFIX:
        raise PassiveError(f"unknown resistor corner {res}")
    text = kit_text(f"parameters_res_{SUFFIX[res]}.spice", kit_name)
    return {name: float(base) + float(step) for name, base, step in CORNER.findall(text)}


def coefficients(kit_name=kit.KIT):
    found = {}
    for name, value in COEFFICIENT.findall(kit_text("models_resistors.spice", kit_name)):
        if name in found:
            raise PassiveError(f"models_resistors.spice sets {name} twice")
        found[name] = float(value)
    return found


def temperature_factor(element, temp, kit_name=kit.KIT):
    """Resistance at temp over that at 27 C.

    ngspice refers the coefficients to its own 27 C and ignores the
    model's tref of 30 C, which also gives the larger figure at 0 and
    125 C for these positive coefficients.
    """
    _, first, second = element_names(element)
    found = coefficients(kit_name)
    if first not in found or second not in found:
        raise PassiveError(f"the kit has no temperature coefficients {first} and {second}")
    delta = temp - TNOM
    return 1 + found[first] * delta + found[second] * delta ** 2


def element_names(element):
    if element not in ELEMENTS:
        raise PassiveError(f"unknown element {element}")
    return ELEMENTS[element]


def figure(element, res, temp, kit_name=kit.KIT):
    """Sheet (ohm/sq) or cut (ohm) of an element at a resistor corner and temperature."""
    parameter, _, _ = element_names(element)
    found = corner_parameters(res, kit_name)
    if parameter not in found:
        raise PassiveError(f"the kit has no {parameter} at res {res}")
    value = found[parameter] * temperature_factor(element, temp, kit_name)
    if not value > 0:
        raise PassiveError(f"{element} at res {res} {temp:g} C is {value!r} ohm")
    return value


def factor(element, res, temp, kit_name=kit.KIT):
    """An element at a corner and temperature over its nominal figure at 27 C."""
    return figure(element, res, temp, kit_name) / figure(element, "typical", TNOM, kit_name)


def width_bias(metal, res, kit_name=kit.KIT):
    """dw of the kit's metal resistor model in um, taken off each edge."""
    if metal not in BIAS:
        raise PassiveError(f"no width bias for {metal}")
    corner_name, drawn_name = BIAS[metal]
    corner = corner_parameters(res, kit_name)
    drawn = dict(DRAWN_BIAS.findall(kit_text("models_resistors.spice", kit_name)))
    if corner_name not in corner or drawn_name not in drawn:
        raise PassiveError(f"the kit has no {corner_name} at res {res} or no {drawn_name}")
    return -corner[corner_name] * 1e6 / 2 - float(drawn[drawn_name]) / 2


def rail_ohms(metal, length, width, res, temp, kit_name=kit.KIT):
    """A straight rail of the kit metal, with its width bias, in ohm."""
    effective = width - 2 * width_bias(metal, res, kit_name)
    if not (length > 0 and effective > 0):
        raise PassiveError(f"{metal} rail {length!r} by {width!r} um has no resistance")
    return figure(metal, res, temp, kit_name) * length / effective
