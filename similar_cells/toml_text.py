import tomllib
from pathlib import Path

from .kit import SizingError


def read(path, tables, hint):
    """A TOML file that must hold every key of tables ({table: [keys]}, or a top-level key with an empty list)."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing; {hint}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from None
    for table, keys in tables.items():
        if table not in data:
            raise SizingError(f"{path} has no {table}; {hint}")
        for key in keys:
            if not isinstance(data[table], dict) or key not in data[table]:
                raise SizingError(f"{path} has no {table}.{key}; {hint}")
    return data


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise TypeError(f"can't write {value!r} as TOML")


def dump(data, prefix=""):
    """TOML text of nested dictionaries: plain keys first, then one table for each dictionary."""
    lines, tables = [], []
    for key, value in data.items():
        if isinstance(value, dict):
            tables.append((key, value))
        else:
            lines.append(f"{key} = {_value(value)}")
    text = "\n".join(lines) + ("\n" if lines else "")
    for key, value in tables:
        name = f"{prefix}.{key}" if prefix else key
        inner = dump(value, name)
        if any(not isinstance(item, dict) for item in value.values()):
            text += f"\n[{name}]\n"
        text += inner
    return text
