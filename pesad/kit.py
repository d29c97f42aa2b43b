# ------------------------------------------------------------------
# kit.py   device models that each corner's section defines
# ------------------------------------------------------------------

from pathlib import Path

from pesad.netlist import NetlistError
from pesad.plan import ConfigError
from pesad.spice import model_files


class KitError(ConfigError):
    pass


_defined = {}


# ------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------

def read_names(path, section=None):
    """Top-level .subckt and .model names of a model file, or of one .lib section of it.

    Names inside a .subckt are local to it (the binned models of each FET wrapper),
    so only the outermost level counts.
    """
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{path}: cannot read model file ({error.strerror})") from error

    names = set()
    inside = section is None
    opened = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()

        # section bounds
        if head == ".lib" and len(words) == 2:
            # an included file is read whole, so a section in it would add every section's names
            if section is None:
                raise KitError(f"{path}:{number}: .lib section in an included model file, "
                               f"which pesad does not read")
            inside = words[1].lower() == section
            continue
        if head == ".endl" and section is not None:
            inside = False
            continue
        if not inside:
            continue

        # definitions
        if head in (".subckt", ".model"):
            if len(words) < 2:
                raise KitError(f"{path}:{number}: {head} without a name")
            if not opened:
                names.add(words[1].lower())
            if head == ".subckt":
                opened.append((words[1], number))
        elif head == ".ends":
            if not opened:
                raise KitError(f"{path}:{number}: .ends without .subckt")
            opened.pop()

    if opened:
        name, number = opened[-1]
        raise KitError(f"{path}:{number}: .subckt {name} has no .ends, model file truncated")
    return names


def defined_models(models, section):
    """Names that the section of the combined models defines, parsed once per file stamps."""
    models = Path(models)
    try:
        files = model_files(models, section)
        stamps = tuple((str(path), path.stat().st_mtime_ns, path.stat().st_size)
                       for path in files)
    except OSError as error:
        reason = f"{error.filename}: cannot read model file ({error.strerror})"
        if Path(error.filename) != models:
            reason += f", loaded by section {section} of {models}"
        raise KitError(reason) from error

    key = (str(models), section, stamps)
    if key not in _defined:
        names = read_names(models, section)
        seen = {models.resolve()}
        for path in files[1:]:
            if path.resolve() not in seen:
                seen.add(path.resolve())
                names |= read_names(path)
        if not names:
            raise KitError(f"{models}: section {section} defines no device model")
        _defined[key] = frozenset(names)
    return _defined[key]


# ------------------------------------------------------------------
# Netlist check
# ------------------------------------------------------------------

def corner_models(models, corners):
    """Defined names by corner, for every corner of the run."""
    if not corners:
        raise KitError(f"{models}: no corner to check the device models against")
    return {corner: defined_models(models, corner.process) for corner in corners}


def check_models(cell, defined, models):
    """Every device model of the cell must be defined at every corner of the run."""
    for device in cell.devices:
        missing = [corner for corner, names in defined.items()
                   if device.model.lower() not in names]
        if not missing:
            continue
        places = ", ".join(f"{corner.name} (section {corner.process})" for corner in missing)
        plural = "s" if len(missing) > 1 else ""
        raise NetlistError(cell.path, device.line,
                           f"{device.name}: device model {device.model} is not defined in "
                           f"{models} at corner{plural} {places}")
