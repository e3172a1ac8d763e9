# Netlist rewriting for simulation
import re

VARACTOR = "sky130_fd_pr__cap_var"
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
FINGER_KEYS = {"w", "l", "ad", "as", "pd", "ps"}


class NetlistError(ValueError):
    """A netlist line that can't be read as the device it names."""


def _parameters(fields, start, kind):
    """The name=value fields from start on, by lower-case name."""
    params = {}
    for field in fields[start:]:
        match = PARAMETER.match(field)
        if not match:
            raise NetlistError(f"{kind} {fields[0]}: can't read '{field}'")
        params[match.group(1).lower()] = match.group(2)
    return params


def _varactor(fields):
    """Nets, model and w, l, vm of one varactor instance line, split into fields."""
    model = next((index for index, field in enumerate(fields) if field.startswith(VARACTOR)), None)
    if model is None:
        return None
    params = _parameters(fields, model + 1, "varactor")
    if set(params) - {"w", "l", "vm"} or not {"w", "l"} <= set(params):
        raise NetlistError(f"varactor {fields[0]}: parameters {sorted(params)}, w and l (and vm) expected")
    try:
        size = (float(params["w"]), float(params["l"]))
        fingers = int(params.get("vm", "1"))
    except ValueError as error:
        raise NetlistError(f"varactor {fields[0]}: {error}") from error
    return tuple(fields[1:model]), fields[model], size, fingers


def _instances(lines, cells):
    """Index, subcircuit serial and fields of each one-line subcircuit instance in the named cells."""
    scope, serial = None, 0
    for index, line in enumerate(lines):
        fields = line.split("$")[0].split()
        if not fields:
            continue
        head = fields[0].lower()
        if head in (".subckt", ".ends"):
            serial += 1
            scope = fields[1] if head == ".subckt" and len(fields) > 1 else None
            continue
        if cells is not None and scope not in cells:
            continue
        if not head.startswith("x") or (index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")):
            continue
        yield index, serial, fields


def merge_varactors(text, cells=None):
    """Write parallel kit varactors of equal size as one instance with the fingers in vm.

    The kit's varactor scales its charge by vm and its mismatch by 1/sqrt(vm), so one
    instance of vm fingers is the same device as that many instances of one, and it
    costs one evaluation of the model's charge expression instead of vm. Only the
    subcircuits named in cells are rewritten, or every one if cells is None. Returns
    the new text and the number of instances removed.
    """
    lines = text.split("\n")
    groups, order = {}, []
    for index, serial, fields in _instances(lines, cells):
        device = _varactor(fields)
        if device is None:
            continue
        nets, model, size, fingers = device
        key = (serial, nets, model, size)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((index, fields[0], fingers))
    removed = set()
    for key in order:
        members = groups[key]
        if len(members) < 2:
            continue
        _, nets, model, (width, length) = key
        first, name, _ = members[0]
        total = sum(fingers for _, _, fingers in members)
        lines[first] = f"{name} {' '.join(nets)} {model} w={width:g} l={length:g} vm={total}"
        removed.update(index for index, _, _ in members[1:])
    return "\n".join(line for index, line in enumerate(lines) if index not in removed), len(removed)


def _finger(fields):
    """Terminals, model and geometry of one single-finger kit transistor line."""
    model = next((index for index, field in enumerate(fields) if TRANSISTOR.match(field)), None)
    if model is None:
        return None
    if model != 5:
        raise NetlistError(f"transistor {fields[0]}: {model - 1} terminals, 4 expected")
    params = _parameters(fields, model + 1, "transistor")
    if set(params) != FINGER_KEYS:
        return "skip"
    try:
        values = {key: float(value) for key, value in params.items()}
    except ValueError as error:
        raise NetlistError(f"transistor {fields[0]}: {error}") from error
    return tuple(fields[1:5]), fields[model], values


def merge_fingers(text, cells=None):
    """Write parallel single-finger kit transistors of equal size as one device of nf fingers.

    Fingers share gate, bulk, model, w and l, and their drain and source in either
    order; a finger turned round gives its drain area and perimeter to the source.
    The device carries the total width, the finger count and the summed junctions,
    the form in which the schematic draws it. Only the subcircuits named in cells are
    rewritten, or every one if cells is None. Returns the new text and the number of
    instances removed.
    """
    lines = text.split("\n")
    groups, order = {}, []
    for index, serial, fields in _instances(lines, cells):
        finger = _finger(fields)
        if finger is None or finger == "skip":
            continue
        (drain, gate, source, bulk), model, values = finger
        key = (serial, gate, bulk, frozenset((drain, source)), model, values["w"], values["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((index, fields[0], drain, source, values))
    removed = set()
    for key in order:
        members = groups[key]
        if len(members) < 2:
            continue
        _, gate, bulk, _, model, width, length = key
        first, name, drain, source, _ = members[0]
        total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, _, finger_drain, _, values in members:
            turned = finger_drain != drain
            total["ad"] += values["as" if turned else "ad"]
            total["as"] += values["ad" if turned else "as"]
            total["pd"] += values["ps" if turned else "pd"]
            total["ps"] += values["pd" if turned else "ps"]
        count = len(members)
        lines[first] = (f"{name} {drain} {gate} {source} {bulk} {model} w={width * count:g} l={length:g} nf={count} "
                        + " ".join(f"{key}={value:.6g}" for key, value in total.items()))
        removed.update(index for index, _, _, _, _ in members[1:])
    return "\n".join(line for index, line in enumerate(lines) if index not in removed), len(removed)
