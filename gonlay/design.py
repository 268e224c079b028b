# ----------------------------------------------------------------------------
# design.py  reading the designer's choices
# ----------------------------------------------------------------------------
from pathlib import Path

import yaml

from .errors import GonlayError


def load(path, what="design file"):
    """The mapping in the YAML file at path; what names the file in the errors."""
    path = Path(path)
    if not path.is_file():
        raise GonlayError(f"{what} {path} not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise GonlayError(f"{what} {path} is not valid YAML: {error}") from error
    if not isinstance(data, dict):
        raise GonlayError(f"{what} {path} holds no mapping")
    return data


def number(data, *keys, source="design"):
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise GonlayError(f"{source} has no {'.'.join(keys)}")
        value = value[key]
    try:
        return float(value)
    except (TypeError, ValueError) as error:
        raise GonlayError(f"{source} {'.'.join(keys)} = {value!r} is not a number") from error
