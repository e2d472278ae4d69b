import math
import os
import re
from pathlib import Path


class KitError(Exception):
    pass


# corner names of the kit's continuous model files
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "high", "low")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])\b")
ASSIGNMENT = re.compile(r"([a-z_][\w.]*)\s*=\s*")


def model_folder(kit="sky130A", root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root) / kit / "libs.tech" / "combined" / "continuous"
    if not folder.is_dir():
        raise KitError(f"kit {kit}: no model folder {folder}")
    return folder


def logical_lines(path):
    try:
        text = Path(path).read_text().lower()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def assignments(text):
    # name = value pairs, a value running up to the next name =
    marks = list(ASSIGNMENT.finditer(text))
    pairs = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        pairs[mark.group(1)] = text[mark.end():end].strip()
    return pairs


class Scope(dict):
    """Parameter expressions, evaluated on first use."""

    FUNCTIONS = {
        "exp": math.exp, "sqrt": math.sqrt, "log": math.log, "abs": abs,
        "min": min, "max": max, "pow": math.pow,
        # statistical draws at their mean, since the switches that scale them are zero
        "agauss": lambda mean, *rest: mean, "gauss": lambda mean, *rest: mean,
    }

    def __init__(self, expressions, parent=None, where=""):
        super().__init__()
        self.expressions = expressions
        self.parent = parent
        self.where = where
        self.busy = set()

    def __missing__(self, name):
        if name in self.FUNCTIONS:
            return self.FUNCTIONS[name]
        if name in self.expressions:
            if name in self.busy:
                raise KitError(f"{self.where}: {name} refers to itself")
            self.busy.add(name)
            value = evaluate(self.expressions[name], self)
            self.busy.discard(name)
            self[name] = value
            return value
        if self.parent is not None:
            return self.parent[name]
        raise KitError(f"{self.where}: parameter {name} is not defined in the kit")


def evaluate(expression, scope):
    text = expression.strip().replace("{", "(").replace("}", ")").replace("^", "**")
    text = NUMBER.sub(lambda match: f"({match.group(1)}*{SUFFIX[match.group(2)]!r})", text)
    try:
        return float(eval(text, {"__builtins__": {}}, scope))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{scope.where}: cannot evaluate {expression!r} ({error})") from None


def corner_scope(process, passives="nom", kit="sky130A", root=None):
    if process not in PROCESSES:
        raise KitError(f"unknown process corner {process}")
    if passives not in PASSIVES:
        raise KitError(f"unknown passive corner {passives}")
    folder = model_folder(kit, root)
    expressions = {"mc_mm_switch": "0", "mc_pr_switch": "0", "corner_factor": "1",
                   "process_mc_factor": "1", "mismatch_factor": "1"}
    for name in (f"parameters_fet_{process}", f"parameters_cap_{passives}",
                 f"parameters_res_{passives}", "models_global"):
        for line in logical_lines(folder / f"{name}.spice"):
            if line.startswith(".param"):
                expressions.update(assignments(line[len(".param"):]))
    return Scope(expressions, where=f"{kit} {process}/{passives}")


def subcircuit(folder, file_name, name):
    lines = logical_lines(folder / file_name)
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", name]:
            body = []
            for inner in lines[index + 1:]:
                if inner.startswith(".ends"):
                    return line, body
                body.append(inner)
    raise KitError(f"{file_name}: no subcircuit {name}")


def model_cards(folder, file_name, stem):
    cards = []
    for line in logical_lines(folder / file_name):
        words = line.split()
        if len(words) >= 3 and words[0] == ".model" and re.fullmatch(re.escape(stem) + r"(\.\d+)?", words[1]):
            cards.append((words[1], words[2], assignments(" ".join(words[3:]))))
    if not cards:
        raise KitError(f"{file_name}: no model {stem}")
    return cards


class Card(dict):
    """One model card with its values evaluated, in SI units."""

    def __init__(self, name, kind, values, where):
        super().__init__(values)
        self.name = name
        self.kind = kind
        self.where = where

    def __missing__(self, key):
        raise KitError(f"{self.where}: {key} not found in {self.name}")

    def get_default(self, key, default_key):
        # bsim4 takes a drain value from the source one when the card leaves it out
        return self[key] if key in self else self[default_key]


def mosfet(device, l_um, w_um, nf, scope, kit="sky130A", root=None):
    """The bin of a MOSFET that ngspice picks for this instance, with its binned parameters."""
    folder = model_folder(kit, root)
    header, body = subcircuit(folder, "models_fet.spice", device)
    local = assignments(header)
    for line in body:
        if line.startswith(".param"):
            local.update(assignments(line[len(".param"):]))
    local.update(l=repr(l_um), w=repr(w_um), nf=repr(nf))
    instance = Scope(local, parent=scope, where=device)
    element = next((line for line in body if line.startswith("m")), None)
    if element is None:
        raise KitError(f"{device}: no MOSFET element in its subcircuit")
    stem = element.split()[5]
    extra = assignments(element.split(None, 6)[6])

    length, width = l_um * 1e-6, w_um * 1e-6 / nf
    chosen = None
    for name, kind, values in model_cards(folder, "models_fet.spice", stem):
        limits = Scope(values, parent=instance, where=name)
        if (limits["lmin"] * (1 - 1e-9) <= length < limits["lmax"] * (1 - 1e-9)
                and limits["wmin"] * (1 - 1e-9) <= width < limits["wmax"] * (1 - 1e-9)):
            chosen = (name, kind, limits)
            break
    if chosen is None:
        raise KitError(f"{device}: no bin holds l={l_um} um, w/nf={w_um / nf} um")
    name, kind, limits = chosen
    values = {key: limits[key] for key in limits.expressions}
    values["delvto"] = evaluate(extra["delvto"], instance) if "delvto" in extra else 0.0
    card = Card(name, kind, values, f"{device} ({name})")

    # binned values as bsim4 forms them
    card["l_drawn"], card["w_finger"], card["nf"] = length, width, nf
    card["leff"] = length - 2 * card["lint"]
    card["weff"] = width - 2 * card["wint"]
    scale = 1e-6 if card.get("binunit", 1) == 1 else 1.0
    inverse_l, inverse_w = scale / card["leff"], scale / card["weff"]
    for key in list(values):
        if key in ("lmin", "lmax", "wmin", "wmax") or key[0] in "lwp" and key[1:] in values:
            continue
        card[key] = (values[key] + values.get("l" + key, 0.0) * inverse_l
                     + values.get("w" + key, 0.0) * inverse_w
                     + values.get("p" + key, 0.0) * inverse_l * inverse_w)
    card["type"] = 1.0 if kind == "nmos" else -1.0
    return card


def diode(device, scope, kit="sky130A", root=None):
    folder = model_folder(kit, root)
    header, body = subcircuit(folder, "models_diodes.spice", device)
    card = next((line.split() for line in body if line.startswith(".model")), None)
    if card is None:
        raise KitError(f"{device}: no diode model in its subcircuit")
    values = assignments(" ".join(card[3:]))
    evaluated = Scope(values, parent=scope, where=device)
    return Card(card[1], card[2], {key: evaluated[key] for key in values}, device)


def mim_capacitance(w_um, l_um, scope):
    # area capacitance on the drawn size grown by the kit's edge bias
    grow = scope["sw_cap_mim_dw"] * 1e6
    return scope["sw_cap_mim_ca"] * (w_um + grow) * (l_um + grow)
