# ------------------------------------------------------------------
# kit.py   device models and reduced includes of each corner
# ------------------------------------------------------------------

import os
from dataclasses import dataclass, replace
from pathlib import Path

from pesad.netlist import NetlistError
from pesad.spice import file_body, load_statement, loaded_files, stamp


class KitError(NetlistError):
    pass


@dataclass(frozen=True)
class Statement:
    """One statement of a corner's section, as the deck carries it."""
    line:  int
    text:  str
    files: tuple = ()
    names: frozenset = frozenset()

    @property
    def parameters(self):
        """A .param line, or a parameter file: one whose whole include tree defines no
        .subckt or .model, such as models_global.spice with its options and switches.
        Every one is kept, because the device models read them."""
        return not self.names


KIT_MODELS = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")

# the kit's other model set, which only the kit study reads, each deck loading a whole
# section of it (architecture, section 7)
MODEL_SETS = {"combined": KIT_MODELS,
              "ngspice": Path("sky130A", "libs.tech", "ngspice", "sky130.lib.spice")}

_sections = {}


# ------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------

def read_names(path, section=None):
    """Top-level .subckt and .model names of a model file, or of one .lib section of it.

    Names inside a .subckt are local to it (the binned models of each FET wrapper),
    so only the outermost level counts.
    """
    names = set()
    opened = []
    for number, line in file_body(path, section):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head in (".subckt", ".model"):
            if len(words) < 2:
                raise KitError(path, number, f"{head} without a name")
            if not opened:
                names.add(words[1].lower())
            if head == ".subckt":
                opened.append((words[1], number))
        elif head == ".ends":
            if not opened:
                raise KitError(path, number, ".ends without .subckt")
            opened.pop()

    if opened:
        name, number = opened[-1]
        raise KitError(path, number, f".subckt {name} has no .ends, model file truncated")
    return names


def stamps(files):
    try:
        return tuple((str(path), *stamp(path)) for path in files)
    except OSError:
        return None


def read_section(models, section):
    """Statements of the section in order, each with the files it loads and their devices.

    A section holds .param lines, which the deck copies, and .include and .lib lines,
    which the deck loads by absolute name. Any other statement would be lost from a deck
    that does not load the whole section, so it fails.
    """
    statements = []
    for number, line in file_body(models, section):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()

        # parameters, with their continuation lines
        if head == ".param":
            statements.append(Statement(number, line.strip()))
            continue
        if head.startswith("+"):
            if not statements or not statements[-1].text.lower().startswith(".param"):
                raise KitError(models, number, f"section {section} continues a line that "
                                               f"is not a .param")
            last = statements[-1]
            statements[-1] = replace(last, text=f"{last.text}\n{line.strip()}")
            continue

        # loaded files
        loaded = load_statement(line, models, number)
        if loaded is None:
            raise KitError(models, number, f"section {section} holds '{words[0]}', which "
                                           f"pesad cannot carry into a deck")
        target, child_section = loaded
        child = (models.parent / target).absolute()
        files = tuple(loaded_files(child, child_section, (models, number)))
        names = frozenset().union(*(read_names(path, part) for path, part in files))
        text = (f'.include "{child}"' if child_section is None
                else f'.lib "{child}" {child_section}')
        statements.append(Statement(number, text, files, names))

    if not statements:
        raise KitError(models, None, f"section {section} is empty")
    return statements


def section_statements(models, section):
    """Statements and defined names of a section, parsed once per file stamps."""
    models = Path(models)
    key = (str(models), section.lower())
    if key in _sections:
        files, known, statements, defined = _sections[key]
        if known is not None and stamps(files) == known:
            return statements, defined

    statements = read_section(models, section)
    files = [models] + [path for statement in statements for path, _ in statement.files]
    defined = frozenset().union(*(statement.names for statement in statements))
    _sections[key] = (files, stamps(files), statements, defined)
    return statements, defined


def defined_models(models, section):
    """Names that the section of the combined models defines."""
    _, defined = section_statements(models, section)
    if not defined:
        raise KitError(models, None, f"section {section} defines no device model")
    return defined


# ------------------------------------------------------------------
# Reduced includes
# ------------------------------------------------------------------

def includes(models, section, cell):
    """Deck lines that load the section's parameters and the cell's device models.

    The section's .param lines and parameter files are kept in its order, and of its
    model files only those that define a device type of the cell. The legacy discrete
    models take most of the load time, and no standard cell uses them.
    """
    statements, _ = section_statements(models, section)
    used = {device.model.lower() for device in cell.devices}
    lines = []
    covered = set()
    for statement in statements:
        if statement.parameters or statement.names & used:
            lines.append(statement.text)
            covered |= statement.names & used
    for device in cell.devices:
        if device.model.lower() not in covered:
            raise KitError(cell.path, device.line,
                           f"{device.name}: device model {device.model} is defined by no file "
                           f"of section {section} of {models}")
    return lines


# ------------------------------------------------------------------
# Netlist check
# ------------------------------------------------------------------

def corner_models(models, corners):
    """Defined names by corner, for every corner of the run."""
    if not corners:
        raise KitError(models, None, "no corner to check the device models against")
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


def check_section(cell, models, section):
    """Every device model of the cell must be defined in one section of the models."""
    defined = defined_models(models, section)
    for device in cell.devices:
        if device.model.lower() not in defined:
            raise NetlistError(cell.path, device.line,
                               f"{device.name}: device model {device.model} is not defined in "
                               f"section {section} of {models}")


def kit_models():
    """The combined models of the kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT", None, "not set, so the kit's device models cannot be found")
    models = Path(root) / KIT_MODELS
    if not models.is_file():
        raise KitError(models, None, "device models not found")
    return models
