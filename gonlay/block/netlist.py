# ----------------------------------------------------------------------------
# netlist.py  sized subcircuits and their role lines
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import GonlayError

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
ROLE_LINE = re.compile(r"^\*\s*gonlay:\s*role\s+(.*)$")
SIZE = re.compile(r"^([0-9.eE+-]+)u$")
ROLE_KEYS = ("kind", "w", "l", "ng", "units", "order")


@dataclass
class Device:
    name: str
    nodes: list             # drain, gate, source, bulk
    model: str
    w_um: float
    l_um: float
    ng: int
    unit: str               # the role's unit name, for example tail
    line: int


@dataclass
class Role:
    name: str
    kind: str
    w_um: float
    l_um: float
    ng: int
    units: dict             # unit name -> count
    order: str
    line: int
    devices: list = field(default_factory=list)


@dataclass
class Subcircuit:
    name: str
    ports: list
    roles: dict             # name -> Role, in netlist order
    source: str

    @property
    def devices(self):
        return [device for role in self.roles.values() for device in role.devices]


# ----------------------------------------------------------------------------
# parsing
# ----------------------------------------------------------------------------
def _number(text, what, where):
    try:
        return float(text)
    except ValueError:
        raise GonlayError(f"{where}: {what} {text!r} is not a number") from None


def _role(text, where):
    words = text.split()
    if not words:
        raise GonlayError(f"{where}: role line without a name")
    name, pairs, key = words[0], {}, None
    for word in words[1:]:
        if word in ROLE_KEYS:
            if word in pairs:
                raise GonlayError(f"{where}: role line of {name} gives {word} twice")
            key = word
            pairs[key] = []
        elif key is None or (key != "units" and pairs[key]):
            raise GonlayError(f"{where}: role line of {name} has {word!r} where a key belongs")
        else:
            pairs[key].append(word)
    pairs = {key: " ".join(values) or None for key, values in pairs.items()}
    missing = [key for key in ROLE_KEYS if pairs.get(key) is None]
    if missing:
        raise GonlayError(f"{where}: role line of {name} lacks {', '.join(missing)}")
    if pairs["kind"] not in MODELS.values():
        raise GonlayError(f"{where}: role {name} has kind {pairs['kind']!r}, not nmos or pmos")
    units = {}
    for part in pairs["units"].split():
        unit, _, count = part.partition(":")
        if not unit or not count.isdigit() or int(count) < 1:
            raise GonlayError(f"{where}: role {name} has unit entry {part!r}, not NAME:COUNT")
        units[unit] = int(count)
    ng = _number(pairs["ng"], "ng", where)
    if ng != int(ng) or ng < 1:
        raise GonlayError(f"{where}: role {name} has ng {pairs['ng']}, not a whole number of fingers")
    return Role(name=name, kind=pairs["kind"], w_um=_number(pairs["w"], "w", where),
                l_um=_number(pairs["l"], "l", where), ng=int(ng), units=units, order=pairs["order"],
                line=int(where.rsplit(" ", 1)[-1]))


def _device(words, role, where):
    name, nodes, model, params = words[0], words[1:5], words[5], words[6:]
    if len(words) < 6:
        raise GonlayError(f"{where}: instance {name} needs four nodes and a model")
    if model not in MODELS:
        raise GonlayError(f"{where}: instance {name} uses model {model!r}; gonlay draws "
                          f"{', '.join(MODELS)}")
    values = {}
    for param in params:
        key, _, value = param.partition("=")
        values[key.lower()] = value
    if "m" in values:
        raise GonlayError(f"{where}: instance {name} has m=, which ngspice can drop on a subcircuit; "
                          f"repeat the instance instead")
    unknown = sorted(set(values) - {"w", "l", "ng"})
    if unknown or set(values) != {"w", "l", "ng"}:
        raise GonlayError(f"{where}: instance {name} must give exactly w, l and ng, not {sorted(values)}")
    sizes = {}
    for key in ("w", "l"):
        found = SIZE.match(values[key])
        if not found:
            raise GonlayError(f"{where}: instance {name} has {key}={values[key]}, not a length in um")
        sizes[key] = float(found.group(1))
    if not values["ng"].isdigit():
        raise GonlayError(f"{where}: instance {name} has ng={values['ng']}, not a whole number")
    if role is None:
        raise GonlayError(f"{where}: device {name} has no role line above it")
    if MODELS[model] != role.kind:
        raise GonlayError(f"{where}: instance {name} is {MODELS[model]}, its role {role.name} {role.kind}")
    prefix = f"x{role.name}_"
    unit = name[len(prefix):].rpartition("_")[0] if name.startswith(prefix) else ""
    if unit not in role.units:
        raise GonlayError(f"{where}: instance {name} names no unit of role {role.name} "
                          f"({', '.join(role.units)})")
    if (sizes["w"], sizes["l"], int(values["ng"])) != (role.w_um, role.l_um, role.ng):
        raise GonlayError(f"{where}: instance {name} is w {sizes['w']:g} l {sizes['l']:g} ng {values['ng']}, "
                          f"its role line w {role.w_um:g} l {role.l_um:g} ng {role.ng}")
    return Device(name=name, nodes=nodes, model=model, w_um=sizes["w"], l_um=sizes["l"], ng=int(values["ng"]),
                  unit=unit, line=int(where.rsplit(" ", 1)[-1]))


def read(path, cell=None):
    """The subcircuit of a sized netlist, its devices grouped under their role lines."""
    path = Path(path)
    if not path.is_file():
        raise GonlayError(f"sized netlist {path} not found; `gonlay size integrator` writes it")
    lines = path.read_text().splitlines()
    found, role, roles = None, None, {}
    for number, text in enumerate(lines, start=1):
        where = f"{path} line {number}"
        stripped = text.strip()
        if not stripped:
            continue
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            words = stripped.split()
            if found is not None:
                raise GonlayError(f"{where}: a second .subckt; the block reads one subcircuit")
            if len(words) < 2:
                raise GonlayError(f"{where}: .subckt without a name")
            found = Subcircuit(name=words[1], ports=words[2:], roles=roles, source=str(path))
            continue
        if lower.startswith(".ends"):
            if found is None:
                raise GonlayError(f"{where}: .ends without .subckt")
            break
        if found is None:
            continue
        matched = ROLE_LINE.match(stripped)
        if matched:
            role = _role(matched.group(1), where)
            if role.name in roles:
                raise GonlayError(f"{where}: role {role.name} is given twice")
            roles[role.name] = role
            continue
        if stripped.startswith("*"):
            continue
        if stripped[0].lower() != "x":
            raise GonlayError(f"{where}: {stripped.split()[0]} is no subcircuit instance of a kit device")
        device = _device(stripped.split(), role, where)
        role.devices.append(device)
    else:
        if found is not None:
            raise GonlayError(f"{path}: .subckt {found.name} has no .ends")
    if found is None:
        raise GonlayError(f"{path} holds no .subckt")

    # ---- unit counts against the role lines
    for role in roles.values():
        counted = {}
        for device in role.devices:
            counted[device.unit] = counted.get(device.unit, 0) + 1
        for unit, count in role.units.items():
            if counted.get(unit, 0) != count:
                raise GonlayError(f"{path} line {role.line}: role {role.name} lists {unit}:{count} "
                                  f"but has {counted.get(unit, 0)} instances of it")
        if len(role.order) != sum(role.units.values()):
            raise GonlayError(f"{path} line {role.line}: role {role.name} has order {role.order} of "
                              f"{len(role.order)} units, not {sum(role.units.values())}")
    if cell is not None and found.name != cell:
        raise GonlayError(f"{path} holds .subckt {found.name}, not {cell}")
    return found


def check_devices(subcircuit, sizing_data, sizing_path):
    """Every role of the netlist in the sizing's devices section, with the same sizes."""
    devices = sizing_data.get("devices") if isinstance(sizing_data, dict) else None
    if not isinstance(devices, dict):
        raise GonlayError(f"sizing file {sizing_path} has no devices section; rerun `gonlay size integrator`")
    for role in subcircuit.roles.values():
        entry = devices.get(role.name)
        if not isinstance(entry, dict):
            raise GonlayError(f"sizing file {sizing_path} has no role devices.{role.name}, which "
                              f"{subcircuit.source} uses")
        for key, value in (("w_um", role.w_um), ("l_um", role.l_um), ("ng", role.ng)):
            if entry.get(key) != value:
                raise GonlayError(f"devices.{role.name}.{key} is {entry.get(key)!r} in {sizing_path}, "
                                  f"{value:g} in {subcircuit.source}; rerun `gonlay size integrator`")
        if dict(entry.get("units", {})) != role.units:
            raise GonlayError(f"devices.{role.name}.units is {entry.get('units')!r} in {sizing_path}, "
                              f"{role.units} in {subcircuit.source}")
