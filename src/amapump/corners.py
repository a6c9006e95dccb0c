"""Sign-off corners and the kit's model cards for each of them."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .design import DesignError

PASSIVE_SETTINGS = ("typ", "low", "high")
MODEL_LIB = Path("libs.tech") / "combined" / "sky130.lib.spice"


class KitError(DesignError):
    """A corner or kit file that can't be used; the message says why."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{where} must be a number, not {value!r}")
    return value


def read_limits(limits_path):
    """The limits file as parsed TOML."""
    path = Path(limits_path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"limits file {path} not found") from None
    except OSError as error:
        raise KitError(f"limits file {path} can't be read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"limits file {path} is not valid TOML: {error}") from None


def locked_corners(limits_path, data=None):
    """The [[corner]] tables of a limits file; data is the file already parsed, if it is."""
    path = Path(limits_path)
    if data is None:
        data = read_limits(path)
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise KitError(f"limits file {path} has no [[corner]] tables")
    corners = []
    for index, table in enumerate(tables, start=1):
        where = f"{path}: corner {table.get('name', index)!s}"
        missing = [key for key in ("name", "process", "temp", "vdd") if key not in table]
        if missing:
            raise KitError(f"{where} lacks {', '.join(missing)}")
        if not isinstance(table["name"], str) or not isinstance(table["process"], str):
            raise KitError(f"{where}: name and process must be names")
        settings = {}
        for key in ("res", "cap"):
            value = table.get(key, "typ")
            if value not in PASSIVE_SETTINGS:
                raise KitError(f"{where}: {key} {value!r} is not one of {', '.join(PASSIVE_SETTINGS)}")
            settings[key] = value
        corners.append(Corner(table["name"], table["process"], _number(f"{where}: temp", table["temp"]),
                              _number(f"{where}: vdd", table["vdd"]), **settings))

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise KitError(f"limits file {path} names a corner twice")
    return corners


def model_lib(kit="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so no process kit can be found")
    lib = Path(root).absolute() / kit / MODEL_LIB
    if not lib.is_file():
        raise KitError(f"kit '{kit}' has no model library {lib}")
    return lib


def _sections(lib):
    sections = {}
    current = None
    for line in lib.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            current = words[1]
            sections[current] = []
        elif words and words[0].lower() == ".endl":
            current = None
        elif current is not None and words and not words[0].startswith("*"):
            sections[current].append(line.strip())
    return sections


def model_lines(process, res="typ", cap="typ", kit="sky130A"):
    for key, value in (("res", res), ("cap", cap)):
        if value not in PASSIVE_SETTINGS:
            raise KitError(f"{key} {value!r} is not one of {', '.join(PASSIVE_SETTINGS)}")
    if (res == "typ") != (cap == "typ"):
        raise KitError(f"res {res} with cap {cap}: the kit pairs a typical resistor only with a typical "
                       "capacitor, so both must be typ or neither")
    lib = model_lib(kit)
    sections = _sections(lib)
    if process not in sections:
        raise KitError(f"{lib} has no section for process '{process}' (it has {', '.join(sections)})")
    if res == "typ":
        return [f".lib {lib} {process}"]

    # The kit's sections pair each transistor corner with nominal passives, so
    # the section is written out with the passive files swapped.
    swaps = {
        "parameters_res_nom": f"parameters_res_{res}",
        "parameters_cap_nom": f"parameters_cap_{cap}",
        "res_typical__cap_typical": f"res_{res}__cap_{cap}",
    }
    found = set()
    lines = []
    for card in sections[process]:
        include = re.fullmatch(r"\.include\s+(\S+)", card, flags=re.IGNORECASE)
        if not include:
            lines.append(card)
            continue
        name = include.group(1).strip("'\"")
        for nominal, wanted in swaps.items():
            stem = Path(name).stem
            if stem == nominal or stem.startswith(nominal + "__"):
                name = str(Path(name).with_name(wanted + stem[len(nominal):] + Path(name).suffix))
                found.add(nominal)
        path = lib.parent / name
        if not path.is_file():
            raise KitError(f"{lib}: section {process} needs {path}, which is not in the kit")
        lines.append(f".include {path}")
    if found != set(swaps):
        missing = ", ".join(sorted(set(swaps) - found))
        raise KitError(f"{lib}: section {process} does not include {missing}, so res {res} and cap {cap} "
                       "can't be set in it")
    return lines
