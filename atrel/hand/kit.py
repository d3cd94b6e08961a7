import ast
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from atrel import corners, pdk


HBT_FILE = "sg13g2_hbt_mod.lib"
RES_FILE = "resistors_mod.lib"
CAP_FILE = "capacitors_mod.lib"
CORNER_FILES = {"hbt": "cornerHBT.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}

# every VBIC parameter the hand model reads; a card without one of them is refused
HBT_KEYS = (
    "tnom", "is", "nf", "nr", "ibei", "nei", "iben", "nen", "ibci", "nci", "ibcn", "ncn", "ikf",
    "vef", "ver", "re", "rcx", "rci", "rbx", "rbi", "rbp", "rs", "cje", "pe", "me", "aje", "cjc",
    "pc", "mc", "ajc", "cjep", "cjcp", "ps", "ms", "fc", "cbeo", "cbco", "tf", "xtf", "vtf", "itf",
    "ibeip", "ibenp", "rth", "ea", "eaie", "eane", "xis", "xii", "xin", "xre", "xrb", "xrc", "tnf",
)

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpfa])?(?![\w])", re.I)


class KitError(Exception):
    pass


def folder():
    try:
        return pdk.path("libs.tech", "ngspice", "models")
    except pdk.KitMissing as error:
        raise KitError(str(error))


def _spice_numbers(text):
    def replace(match):
        value = float(match.group(1) + (match.group(2) or ""))
        if match.group(3):
            value *= SUFFIX[match.group(3).lower()]
        return repr(value)
    return NUMBER.sub(replace, text)


def evaluate(expression, names, source):
    """Evaluate a SPICE parameter expression with numbers, names and + - * / **."""
    text = _spice_numbers(expression.strip().strip("'{}").strip())
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise KitError(f"{source}: cannot read the expression '{expression}'")

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in names:
                raise KitError(f"{source}: unknown name '{node.id}' in '{expression}'")
            return names[key]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        raise KitError(f"{source}: unsupported term in '{expression}'")

    return value(tree)


def _logical_lines(path):
    try:
        raw = Path(path).read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise KitError(f"{path}: no such file")
    lines = []
    for line in raw:
        stripped = line.split(";")[0].rstrip()
        if not stripped.strip() or stripped.lstrip().startswith("*"):
            continue
        if stripped.lstrip().startswith("+") and lines:
            lines[-1] += " " + stripped.lstrip()[1:]
        else:
            lines.append(stripped.strip())
    return lines


def _assignments(text):
    # "a = 1 b='x*y'" -> {"a": "1", "b": "'x*y'"}
    pairs = re.findall(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=']+)", text)
    return {name.lower(): expression for name, expression in pairs}


@lru_cache(maxsize=None)
def corner_section(path, section):
    """The .param values of one .LIB section of a corner file."""
    lines = _logical_lines(path)
    params, inside, found = {}, False, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".lib" and len(words) == 2 and words[1].lower() == section:
            inside = found = True
        elif head == ".endl" and inside:
            inside = False
        elif inside and head == ".param":
            for name, expression in _assignments(line[len(words[0]):]).items():
                params[name] = evaluate(expression, params, path)
    if not found:
        raise KitError(f"{path}: no section {section}")
    return params


@lru_cache(maxsize=None)
def _subcircuit(path, name):
    lines = _logical_lines(path)
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise KitError(f"{path}: no subcircuit {name}")
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return tuple(body)
        body.append(line)
    raise KitError(f"{path}: subcircuit {name} has no .ends")


def _parameters(body, path):
    params = {}
    for line in body:
        if line.lower().startswith(".param"):
            params.update(_assignments(line[6:]))
    return params


@lru_cache(maxsize=None)
def hbt_card(path):
    body = _subcircuit(path, "npn13G2")
    model = next((line for line in body if line.lower().startswith(".model npn13g2_nx_vbic")), None)
    if model is None:
        raise KitError(f"{path}: npn13G2 has no model card npn13G2_NX_vbic")
    card = _assignments(model.split(None, 3)[3] if len(model.split(None, 3)) > 3 else "")
    missing = [key for key in HBT_KEYS if key not in card]
    if missing:
        raise KitError(f"{path}: model card npn13G2_NX_vbic lacks {', '.join(missing)}")
    elements = {}
    for line in body:
        words = line.split()
        if words[0].lower() in ("rsub", "csub"):
            elements[words[0].lower()] = _assignments(line)
    if set(elements) != {"rsub", "csub"}:
        raise KitError(f"{path}: npn13G2 lacks its substrate network Rsub, Csub")
    return _parameters(body, path), card, elements


@dataclass(frozen=True)
class Hbt:
    nx: int
    values: dict

    def __getitem__(self, key):
        return self.values[key]


@lru_cache(maxsize=256)
def hbt(nx, section="typ", models=None, temperature=27.0):
    models = Path(models) if models else folder()
    path = models / HBT_FILE
    subckt, card, elements = hbt_card(str(path))
    names = dict(corner_section(str(models / CORNER_FILES["hbt"]), f"hbt_{section}"))
    names["temper"] = temperature
    for key, expression in subckt.items():
        if key == "nx":
            continue
        names[key] = evaluate(expression, names, path)
    names["nx"] = float(nx)
    values = {key: evaluate(expression, names, path) for key, expression in card.items()}
    values["rsub"] = evaluate(elements["rsub"]["r"], names, path)
    values["csub"] = evaluate(elements["csub"]["c"], names, path)
    return Hbt(int(nx), values)


@dataclass(frozen=True)
class RppdModel:
    rsh: float
    width_growth: float
    head: float

    def ohms(self, w_um, l_um):
        w = w_um * 1e-6
        return self.rsh * l_um * 1e-6 / (w + self.width_growth) + 2 * self.head / w


@lru_cache(maxsize=16)
def rppd(section="typ", models=None):
    models = Path(models) if models else folder()
    path = models / RES_FILE
    params = _parameters(_subcircuit(str(path), "rppd"), path)
    rsh = corner_section(str(models / CORNER_FILES["res"]), f"res_{section}").get("rsh_rppd")
    if rsh is None:
        raise KitError(f"{models / CORNER_FILES['res']}: res_{section} has no rsh_rppd")
    for key in ("weff", "rzspec"):
        if key not in params:
            raise KitError(f"{path}: rppd has no parameter {key}")
    growth = evaluate(params["weff"], {"w": 0.0}, path)
    head = evaluate(params["rzspec"], {}, path)
    return RppdModel(rsh, growth, head)


@dataclass(frozen=True)
class CmimModel:
    area: float
    side: float
    series: float

    def farads(self, w_um, l_um):
        return self.area * w_um * l_um + self.side * 2 * (w_um + l_um)


@lru_cache(maxsize=16)
def cmim(section="typ", models=None):
    models = Path(models) if models else folder()
    path = models / CAP_FILE
    area = corner_section(str(models / CORNER_FILES["cap"]), f"cap_{section}").get("cap_carea")
    if area is None:
        raise KitError(f"{models / CORNER_FILES['cap']}: cap_{section} has no cap_carea")
    core = next((line for line in _logical_lines(path)
                 if line.lower().startswith(".model cmim_core")), None)
    if core is None:
        raise KitError(f"{path}: no model cmim_core")
    side = _assignments(core.replace("(", " ").replace(")", " ")).get("cjsw")
    series = next((line for line in _subcircuit(str(path), "cap_cmim")
                   if line.split()[0].lower() == "r1"), None)
    if side is None or series is None:
        raise KitError(f"{path}: cap_cmim lacks CJSW or its series resistor")
    return CmimModel(area, evaluate(side, {}, path),
                     evaluate(_assignments(series)["r"], {}, path))


def sections(corner):
    try:
        chosen = corners.sections(corner)
    except corners.CornerError as error:
        raise KitError(str(error))
    return {key: chosen[key] for key in ("hbt", "res", "cap")}


def thermal_voltage(celsius):
    return 1.380662e-23 * (celsius + 273.15) / 1.602189e-19


def depletion(v, potential, grading, fc):
    """Normalised depletion charge and capacitance of VBIC for aj <= 0, linear above fc."""
    v = np.asarray(v, dtype=float)
    dv0 = -potential * fc
    dvh = v + dv0
    above = dvh > 0
    pwq = (1 - fc) ** (-1 - grading)
    low = np.where(above, 0.0, v)
    safe = 1 - low / potential
    q_lo = potential * (1 - safe ** (1 - grading)) / (1 - grading)
    c_lo = safe ** (-grading)
    q_hi = potential * (1 - pwq * (1 - fc) ** 2) / (1 - grading) + dvh * (
        1 - fc + 0.5 * grading * dvh / potential) * pwq
    c_hi = (1 - fc + grading * dvh / potential) * pwq
    return np.where(above, q_hi, q_lo), np.where(above, c_hi, c_lo)


def junction_potential(potential, ratio, gap, vt):
    """VBIC temperature mapping of a built-in potential."""
    psiio = 2 * (vt / ratio) * np.log(np.exp(0.5 * potential * ratio / vt)
                                       - np.exp(-0.5 * potential * ratio / vt))
    psiin = psiio * ratio - 3 * vt * np.log(ratio) - gap * (ratio - 1)
    return psiin + 2 * vt * np.log(0.5 * (1 + np.sqrt(1 + 4 * np.exp(-psiin / vt))))
