# ----------------------------------------------------------------------------
# sizing.py  device sizes read from gonlay size's JSON
# ----------------------------------------------------------------------------
import json
from pathlib import Path

from .. import units
from ..errors import GonlayError

COMMAND = "gonlay size integrator"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise GonlayError(f"sizing file {path} not found; run `{COMMAND}` first (make build does)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GonlayError(f"sizing file {path} is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise GonlayError(f"sizing file {path} holds no object")
    data["_path"] = str(path)
    return data


def value(data, *keys):
    """The value at devices.ROLE.KEY...; a missing key is named with its path."""
    node = data
    for depth, key in enumerate(keys):
        if not isinstance(node, dict) or key not in node:
            name = ".".join(keys[:depth + 1])
            raise GonlayError(f"sizing file {data.get('_path', '')} has no key {name}; rerun `{COMMAND}`")
        node = node[key]
    return node


def number(data, *keys):
    return units.positive(value(data, *keys), f"sizing key {'.'.join(keys)}")
