"""Chosen sizes of the register-file cells."""

import tomllib
from pathlib import Path

from toksar import devices as legality

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "regfile_2w4r.toml"

FLAVOURS = ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt")
MIN_LENGTH = 0.35
AMPLIFIER_MIN_LENGTH = legality.KIT_MIN_LENGTH


class DesignError(ValueError):
    pass


def load(path=SIZES):
    """The sizes file as a dict, with every device's flavour, w and l checked."""
    path = Path(path)
    try:
        design = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None
    devices = design.get("device")
    if not devices:
        raise DesignError(f"{path}: no [device.*] tables")
    check_fields(devices, MIN_LENGTH, path.name)
    amplifier = design.get("amplifier")
    if amplifier is not None:
        if not amplifier.get("name") or not amplifier.get("device"):
            raise DesignError(f"{path}: [amplifier] needs a name and [amplifier.device.*] tables")
        check_fields(amplifier["device"], AMPLIFIER_MIN_LENGTH, path.name, "amplifier ")
        check_fingers(amplifier["device"], path.name, "amplifier ")
    tile = design.get("tile")
    if tile is not None:
        if not tile.get("name") or not tile.get("device"):
            raise DesignError(f"{path}: [tile] needs a name and [tile.device.*] tables")
        for key in ("words", "bits"):
            if not is_count(tile.get(key)):
                raise DesignError(f"{path.name}: tile {key} = {tile.get(key)!r}, not a whole number of 1 or more")
        check_fields(tile["device"], AMPLIFIER_MIN_LENGTH, path.name, "tile ")
        check_fingers(tile["device"], path.name, "tile ")
    check_devices(design, path.name)
    return design


def is_count(value):
    """Whether value is a whole number of 1 or more, which TOML's true is not"""
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def check_fields(devices, least_length, source, group=""):
    for role, device in devices.items():
        if device.get("flavour") not in FLAVOURS:
            raise DesignError(f"{source}: {group}{role} has flavour {device.get('flavour')!r}, not one of {', '.join(FLAVOURS)}")
        if not device.get("l", 0) >= least_length:
            raise DesignError(f"{source}: {group}{role} has l = {device.get('l')}, under {least_length} um")
        if not device.get("w", 0) >= 0.42:
            raise DesignError(f"{source}: {group}{role} has w = {device.get('w')}, under the kit's 0.42 um")


def check_fingers(devices, source, group):
    for role, device in devices.items():
        if not is_count(device.get("fingers")):
            raise DesignError(f"{source}: {group}{role} has fingers = {device.get('fingers')!r}, not a whole number of 1 or more")


def check_devices(design, source="the design"):
    """Raise DesignError unless every device is a legal point of the legality table."""
    groups = [("", design["device"])]
    if "amplifier" in design:
        groups.append(("amplifier ", design["amplifier"]["device"]))
    if "tile" in design:
        groups.append(("tile ", design["tile"]["device"]))
    for group, devices in groups:
        for role, device in devices.items():
            try:
                legality.check(device["flavour"], device["w"], device["l"])
            except legality.LegalityError as error:
                raise DesignError(f"{source}: {group}{role}: {error}") from None
