import tomllib
from pathlib import Path

from lomtide import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def read_config(path):
    """A signoff configuration with its included files merged, lists joined."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: configuration missing")
    try:
        with path.open("rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    includes = config.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = read_config(ROOT / name)
        for key, value in included.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config
