"""Figures read from the sky130A model files under PDK_ROOT."""

import ast
import operator
import os
import re
from dataclasses import dataclass
from pathlib import Path

PROCESS = "sky130A"
PASSIVES = ("nom", "high", "low")


class KitError(RuntimeError):
    """The kit, a model file or a parameter in it is missing or unreadable."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / PROCESS
    if not path.is_dir():
        raise KitError(f"{path} is not a folder: PDK_ROOT must hold {PROCESS}")
    return path


def model_dir():
    return pdk_root() / "libs.tech" / "combined" / "continuous"


def read_model_file(name):
    path = model_dir() / name
    if not path.is_file():
        raise KitError(f"model file {path} is missing")
    return path.read_text()


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub,
              ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, names):
    """Arithmetic of numbers and named parameters, nothing else."""

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise KitError(f"cannot evaluate {expression!r}")

    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError as error:
        raise KitError(f"cannot parse {expression!r}") from error
    return walk(tree)


def _corner_param(text, name, source):
    # the nominal part sits in braces, the process spread follows it
    match = re.search(r"^\.param\s+" + name + r"\s*=\s*\{([^}]*)\}", text, re.MULTILINE)
    if not match:
        raise KitError(f"{name} is not in {source}")
    return evaluate(match.group(1), {"corner_factor": 1.0})


@dataclass(frozen=True)
class Mim:
    """sky130_fd_pr__cap_mim_m3_1: C = ca (w + dw)(l + dw), sigma = mismatch / sqrt(area)."""

    ca_f_per_um2: float
    dw_um: float
    mismatch: float
    passives: str

    def capacitance(self, w, l):
        """Capacitance in F of a w by l um plate."""
        return self.ca_f_per_um2 * (w + self.dw_um) * (l + self.dw_um)

    def sigma(self, w, l):
        """Relative standard deviation of one plate's capacitance."""
        return self.mismatch / ((w + self.dw_um) * (l + self.dw_um)) ** 0.5


def mim(passives="nom"):
    if passives not in PASSIVES:
        raise KitError(f"passive corner {passives!r} is not one of {PASSIVES}")
    source = f"parameters_cap_{passives}.spice"
    text = read_model_file(source)
    ca = _corner_param(text, "sw_cap_mim_ca", source)
    dw = _corner_param(text, "sw_cap_mim_dw", source)

    text = read_model_file("models_global.spice")
    match = re.search(r"\bsw_mm_cmim\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise KitError("sw_mm_cmim is not in models_global.spice")
    try:
        mismatch = float(match.group(1))
    except ValueError as error:
        raise KitError(f"sw_mm_cmim = {match.group(1)!r} is not a number") from error

    # the model takes w and l in um, so ca is in F per um2 and dw in m
    return Mim(ca_f_per_um2=ca, dw_um=dw * 1e6, mismatch=mismatch, passives=passives)


EPSILON_OX = 3.9 * 8.854e-12

# parameters that the hand figures use; each may carry l, w and p binning terms
BINNED = ("u0", "vth0", "k1", "rdsw")
# process offsets of lint and wint, zero at the typical corner, and the oxide
# ratio that scales the overlaps, one there
TYPICAL = {"sw_polycd": 0.0, "sw_activecd": 0.0, "sw_func_tox_lv_ratio": 1.0}
# overlap and fringe capacitance per width, F/m, not binned
OVERLAPS = ("cgso", "cgdo", "cf")


@dataclass(frozen=True)
class MosBin:
    """One bin of a kit transistor model, its parameters binned at one size, in SI units."""

    name: str
    u0: float
    vth0: float
    toxe: float
    k1: float
    rdsw: float
    leff: float
    weff: float
    cgso: float
    cgdo: float
    cf: float

    @property
    def cox(self):
        return EPSILON_OX / self.toxe


def _model_value(model, name, default=None):
    found = re.search(r"\b" + name + r"\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)(?=\s|$)", model)
    if not found:
        if default is None:
            raise KitError(f"{name} is missing from model {model.split()[0]}")
        return default
    text = found.group(1)
    if text.startswith("{"):
        return evaluate(text[1:-1], TYPICAL)
    return float(text)


def mos_bin(device, w_finger, l):
    """The model bin of device for one finger of w_finger by l um, binned at that size.

    Each parameter P is P0 + lP / Leff + wP / Weff + pP / (Leff Weff) with
    Leff = l - 2 lint and Weff = w - 2 wint in metres (binunit = 2), at the
    typical corner.
    """
    text = read_model_file("models_fet.spice")
    match = re.search(r"^\.subckt\s+" + device + r"\s", text, re.MULTILINE)
    if not match:
        raise KitError(f"{device} is not in models_fet.spice")
    end = text.find(".ends", match.end())
    if end < 0:
        raise KitError(f"{device} has no .ends in models_fet.spice")
    body = text[match.end():end]
    width_nm, length_nm = round(w_finger * 1000), round(l * 1000)
    for model in re.split(r"\n\.model\s+", body)[1:]:
        limits = [round(_model_value(model, name) * 1e9) for name in ("lmin", "lmax", "wmin", "wmax")]
        if not (limits[0] <= length_nm < limits[1] and limits[2] <= width_nm < limits[3]):
            continue
        if _model_value(model, "binunit", 1.0) != 2:
            raise KitError(f"model {model.split()[0]} of {device} does not bin in metres")
        leff = l * 1e-6 - 2 * _model_value(model, "lint", 0.0)
        weff = w_finger * 1e-6 - 2 * _model_value(model, "wint", 0.0)
        values = {}
        for name in BINNED:
            values[name] = (_model_value(model, name) + _model_value(model, "l" + name, 0.0) / leff
                            + _model_value(model, "w" + name, 0.0) / weff
                            + _model_value(model, "p" + name, 0.0) / (leff * weff))
        if values["u0"] <= 0:
            raise KitError(f"model {model.split()[0]} of {device} bins u0 to {values['u0']:.4g} at this size")
        return MosBin(model.split()[0], values["u0"], values["vth0"], _model_value(model, "toxe"),
                      values["k1"], values["rdsw"], leff, weff,
                      *(_model_value(model, name) for name in OVERLAPS))
    raise KitError(f"no bin of {device} holds w = {w_finger} um, l = {l} um")
