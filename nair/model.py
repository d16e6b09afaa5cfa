# Verilog-A model of nair against the extracted transistors

import argparse
import dataclasses
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from nair import sim, trim
from nair.boxtc import MeasurementError, temperature_grid

SOURCE = sim.ROOT / "model/nair.va"
BINARY = sim.ROOT / "build/model/nair.osdi"
MODULE = "nair"

# constants of model/nair.va
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TNOM = 27.0
XTI = 2.3

CODES = range(sim.CODE_MAX + 1)
FIT_SWEEP = (0.0, 70.0, 5.0)
FINE_SWEEP = (0.0, 70.0, 1.0)
SUPPLY_RANGE = (3.0, 3.6)
AC_FREQUENCIES = (1.0, 1e9, 10)
PSRR_HZ = 100.0
LOADS = (-20e-9, 0.0, 20e-9)
NODES = ("xdut.vbe", "xdut.vraw", "xdut.vtap", "vref", "vref2")
RECORDED = ("vbe", "vraw", "vtap", "vref", "vref2")

INSTANCES = 1000
INSTANCE_SEED = 1

# kit mismatch: sg13g2_moshv_mismatch.lib and npn13G2's qarea in sg13g2_hbt_mod_mismatch.lib
AVT = {"sg13_hv_nmos": 7e-3, "sg13_hv_pmos": 4.5e-3}
ABETA = {"sg13_hv_nmos": 5e-3, "sg13_hv_pmos": 4e-3}
DW = DL = 3e-9
NPN_AREA_SIGMA = 0.1


class ModelError(RuntimeError):
    pass


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def thermal_voltage(kelvin):
    return BOLTZMANN * np.asarray(kelvin, dtype=float) / CHARGE


# model equations, as in model/nair.va

@dataclasses.dataclass
class Parameters:
    nf: float = 1.018
    eg: float = 1.056
    log_ratio: float = 13.0
    m: float = 0.5
    w: float = 5.0
    vptat0: float = 0.5
    ptat_tc: float = 0.0
    ptat_offset: float = 0.0
    ptat_vbe: float = 0.0
    vos0: float = 0.0
    vos_tc: float = 0.0
    vnom: float = 3.3
    line: float = 4e-5
    fz1: float = 10.0
    fz2: float = 1e5
    fp1: float = 1e4
    fp2: float = 1e4
    rout: float = 3e5
    cff: float = 1e-14
    idd: float = 7e-7
    tap_div: float = 0.45
    tap_div_tc: float = 0.0
    tap_step0: float = 0.01
    tap_curve: float = 0.0
    tap_offset: float = 0.0
    tap_vos0: float = 0.0
    tap_vos_tc: float = 0.0
    tap_line: float = 5e-4
    tap_fz1: float = 100.0
    tap_fz2: float = 1e5
    tap_fp1: float = 1e4
    tap_fp2: float = 1e4
    tap_rout: float = 3e5
    tap_cff: float = 1e-14

    def card(self, name=MODULE + "_fitted"):
        values = " ".join(f"{key}={value:.10g}" for key, value in dataclasses.asdict(self).items())
        return f".model {name} {MODULE} tnom={TNOM:g} xti={XTI:g} {values}"


def leg_units(params, code, errors=None):
    errors = errors or {}
    code = np.asarray(code)
    units = params.w * (1 + errors.get("e_main", 0.0))
    for bit in range(4):
        units = units + ((code >> bit) & 1) * 2**bit * (1 + errors.get(f"e_bit{bit}", 0.0))
    return units


def vbe(params, temp_c, code, errors=None):
    errors = errors or {}
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    ratio = kelvin / (TNOM + KELVIN)
    vt = thermal_voltage(kelvin)
    area = errors.get("area", 1.0)
    return (params.nf * vt * (params.log_ratio + np.log(leg_units(params, code, errors) / area) + params.m * np.log(ratio))
            - XTI * vt * np.log(ratio) + params.eg * (1 - ratio))


def vptat(params, temp_c, base, errors=None):
    errors = errors or {}
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    t0 = TNOM + KELVIN
    return params.ptat_offset + params.vptat0 * (kelvin / t0) * (1 + params.ptat_tc * (kelvin - t0)) + params.ptat_vbe * base \
        + thermal_voltage(kelvin) * errors.get("d_ptat", 0.0)


def vfollow(params, temp_c, errors=None):
    errors = errors or {}
    return params.vos0 + params.vos_tc * (np.asarray(temp_c, dtype=float) - TNOM) + errors.get("offset", 0.0)


def vraw(params, temp_c, code, errors=None):
    base = vbe(params, temp_c, code, errors)
    return base + vptat(params, temp_c, base, errors)


def vref(params, temp_c, code, vdd=None, errors=None):
    vdd = params.vnom if vdd is None else vdd
    return vraw(params, temp_c, code, errors) + vfollow(params, temp_c, errors) \
        + params.line * (np.asarray(vdd, dtype=float) - params.vnom)


def vtap(params, temp_c, top):
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    t0 = TNOM + KELVIN
    return params.tap_div * (1 + params.tap_div_tc * (kelvin - t0)) * top + params.tap_step0 * kelvin / t0 \
        + params.tap_curve * (kelvin - t0) ** 2 + params.tap_offset


def vfollow2(params, temp_c):
    return params.tap_vos0 + params.tap_vos_tc * (np.asarray(temp_c, dtype=float) - TNOM)


def vref2(params, temp_c, code, vdd=None, errors=None):
    vdd = params.vnom if vdd is None else vdd
    return vtap(params, temp_c, vraw(params, temp_c, code, errors)) + vfollow2(params, temp_c) \
        + params.tap_line * (np.asarray(vdd, dtype=float) - params.vnom)


def path_gain(frequency, line, fz1, fz2, fp1, fp2, rout, cff, load):
    """An output over AVDD: the filtered supply through rout, and cff, into the load."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    filtered = line * (1 + s / (2 * math.pi * fz1)) * (1 + s / (2 * math.pi * fz2)) \
        / ((1 + s / (2 * math.pi * fp1)) * (1 + s / (2 * math.pi * fp2)))
    return (filtered / rout + s * cff) / (1 / rout + s * (cff + load))


def supply_gain(params, frequency, load=sim.LOAD_FARADS):
    """VREF over AVDD of the model with its load, as the AC of model/nair.va gives it."""
    return path_gain(frequency, params.line, params.fz1, params.fz2, params.fp1, params.fp2, params.rout, params.cff, load)


def tap_supply_gain(params, frequency, load=sim.LOAD_FARADS):
    """VREF2 over AVDD of the model with its load."""
    return path_gain(frequency, params.tap_line, params.tap_fz1, params.tap_fz2, params.tap_fp1, params.tap_fp2,
                     params.tap_rout, params.tap_cff, load)


# transistor record

def check_array(values, where, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0 or (length is not None and array.size != length):
        raise ModelError(f"{where} holds {array.size} values{'' if length is None else f', not {length}'}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{where} holds a value that is not finite")
    return array


def read_record(path):
    """Read and check the transistor record that the model bench writes."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path} does not exist") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not a transistor record: {error}") from None
    if not isinstance(record, dict):
        raise ModelError(f"{path} is not a transistor record")
    try:
        vdd, temperature = float(record["vdd"]), float(record["temperature"])
        sweeps = []
        for number, sweep in enumerate(record["sweeps"]):
            where = f"{path}: sweep {number}"
            temperatures = check_array(sweep["temperatures"], f"{where} temperatures")
            code = sweep["code"]
            if not (isinstance(code, int) and 0 <= code <= sim.CODE_MAX):
                raise ModelError(f"{where} has code {code!r}")
            sweeps.append({"code": code, "vdd": float(sweep["vdd"]), "temperatures": temperatures,
                           **{node: check_array(sweep[node], f"{where} {node}", temperatures.size) for node in RECORDED}})
        supply = record["supply"]
        frequency = check_array(supply["frequency"], f"{path}: supply frequency")
        gain, gain2 = (check_array(supply[f"real{suffix}"], f"{path}: supply real{suffix}", frequency.size)
                       + 1j * check_array(supply[f"imag{suffix}"], f"{path}: supply imag{suffix}", frequency.size) for suffix in ("", "2"))
        loads = check_array(record["load"]["current"], f"{path}: load current")
        loaded, loaded2 = (check_array(record["load"][output], f"{path}: load {output}", loads.size) for output in ("vref", "vref2"))
        idd = float(record["idd"])
        trimmed = record["trimmed"]
        trimmed_temperatures = check_array(trimmed["temperatures"], f"{path}: trimmed temperatures")
        trimmed = {"code": int(trimmed["code"]), "temperatures": trimmed_temperatures,
                   **{output: check_array(trimmed[output], f"{path}: trimmed {output}", trimmed_temperatures.size) for output in ("vref", "vref2")}}
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path} lacks or garbles {error}") from None
    nominal = {sweep["code"] for sweep in sweeps if math.isclose(sweep["vdd"], vdd)}
    if nominal != set(CODES):
        raise ModelError(f"{path} has sweeps at {vdd:g} V for codes {sorted(nominal)}, not every code")
    if not (math.isfinite(idd) and idd > 0):
        raise ModelError(f"{path} has a supply current of {idd}")
    return {"vdd": vdd, "temperature": temperature, "sweeps": sweeps, "frequency": frequency, "gain": gain, "gain2": gain2,
            "loads": loads, "loaded": loaded, "loaded2": loaded2, "idd": idd, "trimmed": trimmed}


# fit

def stacked(sweeps, vdd):
    rows = [sweep for sweep in sweeps if math.isclose(sweep["vdd"], vdd)]
    join = lambda key: np.concatenate([np.asarray(sweep[key], dtype=float) if key != "code" else
                                       np.full(sweep["temperatures"].size, sweep["code"]) for sweep in rows])
    return {key: join(key) for key in ("code", "temperatures", *RECORDED)}


def fit_vbe(temp_c, code, volts, start=None):
    """nf, eg, log_ratio, m and w of the V_BE law from V_BE over temperature and code."""
    start = start or Parameters()
    kelvin0 = TNOM + KELVIN
    middle = np.argmin(np.abs(temp_c - TNOM) + np.abs(code - 8))
    guess_ratio = volts[middle] / (start.nf * thermal_voltage(kelvin0)) - math.log(start.w + 8)

    def residual(x):
        params = dataclasses.replace(start, nf=x[0], eg=x[1], log_ratio=x[2], m=x[3], w=x[4])
        return vbe(params, temp_c, code) - volts

    found = optimize.least_squares(residual, [start.nf, start.eg, guess_ratio, start.m, start.w],
                                   bounds=([0.5, 0.3, -100, -10, 0.05], [2.0, 2.5, 100, 10, 200]), x_scale="jac",
                                   xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not found.success:
        raise ModelError(f"the V_BE fit did not converge: {found.message}")
    nf, eg, log_ratio, m, w = found.x
    return dict(nf=nf, eg=eg, log_ratio=log_ratio, m=m, w=w)


def fit_ptat(temp_c, base, volts):
    """PTAT terms of the stack from its voltage over temperature and the V_BE it sits on."""
    kelvin = temp_c + KELVIN
    t0 = TNOM + KELVIN
    basis = np.column_stack([np.ones_like(kelvin), kelvin / t0, kelvin / t0 * (kelvin - t0), base])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ModelError("the stack's sweeps do not separate temperature from V_BE")
    (offset, vptat0, curvature, share), *_ = np.linalg.lstsq(basis, volts, rcond=None)
    return dict(ptat_offset=offset, vptat0=vptat0, ptat_tc=curvature / vptat0, ptat_vbe=share)


def fit_follower(temp_c, volts):
    basis = np.column_stack([np.ones_like(temp_c), temp_c - TNOM])
    (vos0, vos_tc), *_ = np.linalg.lstsq(basis, volts, rcond=None)
    return dict(vos0=vos0, vos_tc=vos_tc)


def fit_tap(temp_c, top, volts):
    """Divider and cell step of the tap from vtap over temperature and the stack top it divides."""
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    t0 = TNOM + KELVIN
    basis = np.column_stack([top, top * (kelvin - t0), kelvin / t0, (kelvin - t0) ** 2, np.ones_like(kelvin)])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ModelError("the tap's sweeps do not separate temperature from the stack top")
    (ratio, drift, step, curve, offset), *_ = np.linalg.lstsq(basis, volts, rcond=None)
    if not 0 < ratio < 1:
        raise ModelError(f"the tap divides the stack top by {ratio:g}, so the record is wrong")
    return dict(tap_div=ratio, tap_div_tc=drift / ratio, tap_step0=step, tap_curve=curve, tap_offset=offset)


def fit_tap_follower(temp_c, volts):
    return {f"tap_{key}": value for key, value in fit_follower(temp_c, volts).items()}


def fit_rout(loads, volts, output="VREF"):
    """Output resistance from an output's voltage against the DC current drawn out of it."""
    if loads.size < 2 or np.ptp(loads) <= 0:
        raise ModelError("the load record needs at least two different currents")
    slope = np.polyfit(loads, volts, 1)[0]
    if not slope < 0:
        raise ModelError(f"{output} rises by {slope:g} V/A with the current drawn, so the record is wrong")
    return -slope


def fit_supply(frequency, gain, rout, cff_start=None, load=sim.LOAD_FARADS):
    """line, fz1, fz2, fp1, fp2 and cff from VREF over AVDD in AC."""
    line0 = gain[0].real
    if line0 == 0:
        raise ModelError("the supply gain at the lowest frequency is zero")
    sign = math.copysign(1.0, line0)
    high = abs(gain[-1])
    cff0 = cff_start or max(high * load / max(1 - high, 1e-3), 1e-18)
    peak = frequency[np.argmax(np.abs(gain))]
    rising = frequency[np.argmax(np.abs(gain) > math.sqrt(2) * abs(gain[0]))]
    start = np.log([abs(line0), rising, 10 * peak, peak, peak, cff0])
    target = np.log(gain)

    def residual(x):
        line, fz1, fz2, fp1, fp2, cff = np.exp(x)
        model = supply_gain(Parameters(line=sign * line, fz1=fz1, fz2=fz2, fp1=fp1, fp2=fp2, rout=rout, cff=cff), frequency, load)
        difference = np.log(model) - target
        difference = difference.real + 1j * np.angle(np.exp(1j * difference.imag))
        return np.concatenate([difference.real, difference.imag])

    found = optimize.least_squares(residual, start, xtol=1e-12, ftol=1e-12, max_nfev=5000)
    if not found.success:
        raise ModelError(f"the supply fit did not converge: {found.message}")
    line, fz1, fz2, fp1, fp2, cff = np.exp(found.x)
    return dict(line=sign * line, fz1=fz1, fz2=fz2, fp1=fp1, fp2=fp2, cff=cff)


def fit(record):
    """Fit every parameter of the model to a transistor record."""
    data = stacked(record["sweeps"], record["vdd"])
    params = Parameters(vnom=record["vdd"], idd=record["idd"])
    params = dataclasses.replace(params, **fit_vbe(data["temperatures"], data["code"], data["vbe"]))
    params = dataclasses.replace(params, **fit_ptat(data["temperatures"], data["vbe"], data["vraw"] - data["vbe"]))
    params = dataclasses.replace(params, **fit_follower(data["temperatures"], data["vref"] - data["vraw"]))
    params = dataclasses.replace(params, rout=fit_rout(record["loads"], record["loaded"]))
    params = dataclasses.replace(params, **fit_supply(record["frequency"], record["gain"], params.rout))

    # VREF2 on the model's own stack top, so that the tap takes up what the stack's fit leaves
    top = vraw(params, data["temperatures"], data["code"])
    params = dataclasses.replace(params, **fit_tap(data["temperatures"], top, data["vtap"]))
    params = dataclasses.replace(params, **fit_tap_follower(data["temperatures"], data["vref2"] - data["vtap"]))
    params = dataclasses.replace(params, tap_rout=fit_rout(record["loads"], record["loaded2"], "VREF2"))
    tap = fit_supply(record["frequency"], record["gain2"], params.tap_rout)
    return dataclasses.replace(params, **{f"tap_{key}": value for key, value in tap.items()})


def psrr_db(frequency, gain, at=PSRR_HZ):
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"{at:g} Hz is outside the AC sweep")
    return -float(np.interp(math.log10(at), np.log10(frequency), 20 * np.log10(np.abs(gain))))


# mismatch of one part

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    w: float
    l: float

    def channel(self):
        return {self.drain, self.source}


SIZE = re.compile(r"(?i)\b([wl])=([0-9.eE+-]+)(u|n|m|p)?\b")
SCALE = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12, None: 1.0}


def read_devices(text):
    """MOS devices and npn13G2 of the subcircuit nair_core of a flat netlist."""
    devices, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "nair_core"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        if any(word.lower() == "npn13g2" for word in words):
            nets = [word.lower() for word in words[1:4]]
            devices.append(Device(words[0], "npn13g2", nets[0], nets[1], nets[2], 0.0, 0.0))
            continue
        model = words[5].lower() if len(words) > 5 else ""
        if model not in AVT:
            continue
        sizes = {key.lower(): float(value) * SCALE[unit.lower() if unit else None] for key, value, unit in SIZE.findall(line)}
        if "w" not in sizes or "l" not in sizes:
            raise ModelError(f"{words[0]} gives no w and l: {line.strip()}")
        devices.append(Device(words[0], model, words[1].lower(), words[2].lower(), words[3].lower(), sizes["w"], sizes["l"]))
    return devices


def groups(devices):
    """The devices whose mismatch moves VREF, by their place in the circuit."""
    found = {"npn": [], "main": [], **{f"bit{bit}": [] for bit in range(4)}, "pair_plus": [], "pair_minus": [],
             "mirror_in": [], "mirror_out": []}
    for cell in range(1, 7):
        found[f"leg{cell}"], found[f"upper{cell}"], found[f"lower{cell}"] = [], [], []
    for device in devices:
        channel = device.channel()
        if device.model == "npn13g2":
            if device.drain == device.gate == "vbe":
                found["npn"].append(device)
        elif device.model == "sg13_hv_pmos" and channel == {"xbias_nb", "avdd"}:
            if device.gate == "pgate":
                found["main"].append(device)
            elif match := re.fullmatch(r"xbias_lg([0-3])", device.gate):
                found[f"bit{match.group(1)}"].append(device)
        elif device.model == "sg13_hv_pmos" and device.gate == "pgate" and (match := re.fullmatch(r"xptat_c([1-6])", device.drain if device.source == "avdd" else device.source)) and "avdd" in channel:
            found[f"leg{match.group(1)}"].append(device)
        elif device.model == "sg13_hv_nmos" and (match := re.fullmatch(r"xptat_g([1-6])", device.gate)):
            found[f"{'upper' if device.gate in channel else 'lower'}{match.group(1)}"].append(device)
        elif device.model == "sg13_hv_pmos" and "xbuffer_tail" in channel and device.gate in ("vraw", "vref_s"):
            found["pair_plus" if device.gate == "vraw" else "pair_minus"].append(device)
        elif device.model == "sg13_hv_nmos" and device.gate == "xbuffer_mir":
            found["mirror_in" if "xbuffer_mir" in channel else "mirror_out"].append(device)
    if empty := [name for name, members in found.items() if not members]:
        raise ModelError(f"the netlist has no device for {', '.join(empty)}, so it is not a flat nair_core")
    return found


def draw_devices(members, rng, vt):
    """Threshold and current errors of a group drawn as the kit draws each device.

    The current error at a fixed gate voltage takes gm/I_D at its weak-inversion value 1/U_T,
    the largest it can be, so the moderate-inversion units are not given too little spread.
    """
    area = np.array([device.w * device.l * 1e12 for device in members])
    widths = np.array([device.w for device in members])
    lengths = np.array([device.l for device in members])
    model = members[0].model
    threshold = rng.normal(0.0, AVT[model] / np.sqrt(area))
    beta = rng.normal(0.0, ABETA[model] / np.sqrt(area)) + rng.normal(0.0, DW, area.size) / widths \
        - rng.normal(0.0, DL, area.size) / lengths
    weight = widths / lengths
    mean_threshold = float(np.sum(weight * threshold) / np.sum(weight))
    mean_beta = float(np.sum(weight * beta) / np.sum(weight))
    return mean_threshold, mean_beta, mean_beta - mean_threshold / vt, float(np.sum(weight))


def draw_part(found, rng, vt=float(thermal_voltage(TNOM + KELVIN))):
    """Instance parameters of model/nair.va for one part."""
    errors = {"area": float(np.mean(rng.normal(1.0, NPN_AREA_SIGMA, len(found["npn"]))))}

    # npn leg: the main leg and the six stack legs feed the npn together
    legs = {cell: draw_devices(found[f"leg{cell}"], rng, vt) for cell in range(1, 7)}
    main = draw_devices(found["main"], rng, vt)
    feeds = [main] + list(legs.values())
    errors["e_main"] = sum(current * weight for *_, current, weight in feeds) / sum(weight for *_, weight in feeds)
    for bit in range(4):
        errors[f"e_bit{bit}"] = draw_devices(found[f"bit{bit}"], rng, vt)[2]

    # stack: each cell reads the ratio of its lower current to its upper one, and the two thresholds
    d_ptat = offset = 0.0
    for cell in range(1, 7):
        lower_weight = sum(legs[k][3] for k in range(cell, 7))
        lower_current = sum(legs[k][2] * legs[k][3] for k in range(cell, 7)) / lower_weight
        upper_threshold, upper_beta, *_ = draw_devices(found[f"upper{cell}"], rng, vt)
        lower_threshold, lower_beta, *_ = draw_devices(found[f"lower{cell}"], rng, vt)
        d_ptat += lower_current - legs[cell][2] + upper_beta - lower_beta
        offset += upper_threshold - lower_threshold

    # follower: pair and mirror thresholds, mirror taken at the pair's gm/I_D
    plus_threshold, plus_beta, *_ = draw_devices(found["pair_plus"], rng, vt)
    minus_threshold, minus_beta, *_ = draw_devices(found["pair_minus"], rng, vt)
    in_threshold, in_beta, *_ = draw_devices(found["mirror_in"], rng, vt)
    out_threshold, out_beta, *_ = draw_devices(found["mirror_out"], rng, vt)
    offset += plus_threshold - minus_threshold + out_threshold - in_threshold
    offset += vt * (minus_beta - plus_beta + in_beta - out_beta)
    errors.update(d_ptat=d_ptat, offset=offset)
    return errors


def draw_parts(netlist_text, count=INSTANCES, seed=INSTANCE_SEED):
    found = groups(read_devices(netlist_text))
    rng = np.random.default_rng(seed)
    return [draw_part(found, rng) for _ in range(count)]


# compiled model in ngspice

def compile_model(source=SOURCE, binary=BINARY):
    binary = Path(binary)
    binary.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(binary)], capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("openvaf is not on the PATH") from None
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"openvaf failed on {source}: {(done.stderr or done.stdout).strip()}")
    return binary


def trim_nets(code, high="vhigh"):
    return [high if (code >> bit) & 1 else "0" for bit in range(4)]


def model_deck(binary, params, parts, codes, vdd, analyses):
    lines = ["* nair model in ngspice", ".control", f"pre_osdi {Path(binary).resolve()}", ".endc",
             f"vsupply avdd 0 dc {vdd:g} ac 1", f"vhigh vhigh 0 dc {vdd:g}", params.card()]
    for number, (errors, code) in enumerate(zip(parts, codes)):
        settings = " ".join(f"{key}={value:.10g}" for key, value in errors.items())
        lines.append(f"nref{number} avdd 0 vref_{number} vref_{number} vref2_{number} vref2_{number} "
                     f"{' '.join(trim_nets(code))} {MODULE}_fitted {settings}")
        lines.append(f"cload{number} vref_{number} 0 {sim.LOAD_FARADS}")
        lines.append(f"cload2_{number} vref2_{number} 0 {sim.LOAD_FARADS}")
    return "\n".join(lines + [".control", *analyses, ".endc", ".end", ""])


def run_model_sweep(binary, params, parts, codes, vdd, sweep, folder, name, output="vref"):
    """One output of every model instance over temperature, one row a temperature."""
    vectors = [f"v({output}_{number})" for number in range(len(parts))]
    analyses = [f"dc temp {sweep[0]:g} {sweep[1]:g} {sweep[2]:g}", "set wr_singlescale", "set wr_vecnames"]
    for first in range(0, len(vectors), 100):
        analyses.append(f"wrdata {name}_{first}.txt {' '.join(vectors[first:first + 100])}")
    sim.run_deck(model_deck(binary, params, parts, codes, vdd, analyses), folder, name)
    temperatures = temperature_grid(*sweep)
    columns = []
    for first in range(0, len(vectors), 100):
        data = sim.read_wrdata(Path(folder) / f"{name}_{first}.txt", vectors[first:first + 100])
        scale = next(iter(data.values()))
        if scale.shape != temperatures.shape or not np.allclose(scale, temperatures, atol=1e-6):
            raise ModelError(f"the model sweep {name} holds temperatures {scale.tolist()}")
        columns.extend(data[vector] for vector in vectors[first:first + 100])
    return temperatures, np.column_stack(columns)


def run_model_ac(binary, params, code, vdd, temperature, folder, frequencies=AC_FREQUENCIES):
    """Both outputs of the model over AVDD, as frequencies and complex gains by output."""
    first, last, per_decade = frequencies
    vectors = [f"{part}(v({output}_0))" for output in ("vref", "vref2") for part in ("real", "imag")]
    analyses = [f"option temp = {temperature:g}", f"ac dec {per_decade:d} {first:g} {last:g}", "set wr_singlescale",
                "set wr_vecnames", f"wrdata model_ac.txt {' '.join(vectors)}"]
    sim.run_deck(model_deck(binary, params, [{}], [code], vdd, analyses), folder, "model_ac")
    data = sim.read_wrdata(Path(folder) / "model_ac.txt", vectors)
    return next(iter(data.values())), {output: data[f"real(v({output}_0))"] + 1j * data[f"imag(v({output}_0))"]
                                       for output in ("vref", "vref2")}


def trim_instances(binary, params, parts, vdd, folder, trim_map=trim.DESIGN_MAP):
    """Trim every instance by the production procedure and return its figures."""
    temperatures, untrimmed = run_model_sweep(binary, params, parts, [trim.CODE_READ] * len(parts), vdd, FINE_SWEEP, folder,
                                              "instances_untrimmed")
    readings = [trim.reading(temperatures, untrimmed[:, number]) for number in range(len(parts))]
    codes = [trim_map.code(d_mv) for _, d_mv in readings]
    _, trimmed = run_model_sweep(binary, params, parts, codes, vdd, FINE_SWEEP, folder, "instances_trimmed")
    return {
        "code": np.array(codes),
        "tc_untrimmed": np.array([trim.box(temperatures, untrimmed[:, n]) for n in range(len(parts))]),
        "tc": np.array([trim.box(temperatures, trimmed[:, n]) for n in range(len(parts))]),
        "vref_untrimmed": np.array([room for room, _ in readings]),
        "vref": np.array([trim.reading(temperatures, trimmed[:, n])[0] for n in range(len(parts))]),
    }


def largest_difference_mv(model_volts, transistor_volts):
    model_volts, transistor_volts = np.asarray(model_volts, dtype=float), np.asarray(transistor_volts, dtype=float)
    if model_volts.shape != transistor_volts.shape or model_volts.size == 0:
        raise ModelError(f"{model_volts.size} model values against {transistor_volts.size} transistor values")
    if not (np.all(np.isfinite(model_volts)) and np.all(np.isfinite(transistor_volts))):
        raise ModelError("a value to compare is not finite")
    return float(np.max(np.abs(model_volts - transistor_volts))) * 1e3


def mean_plus_two_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError("mean + 2 sigma needs at least two finite values")
    return float(np.mean(values) + 2 * np.std(values, ddof=1))


# transistor runs

def load_points(simulator, temperature, loads=LOADS):
    """Both outputs at each DC load on their own output, and the supply current unloaded."""
    unloaded, idd = simulator.settled_point(trim.CODE_READ, temperature, ("vref", "vref2"))
    loaded = [unloaded["vref"] if load == 0 else simulator.settled_point(trim.CODE_READ, temperature, ("vref",), load)[0]["vref"]
              for load in loads]
    loaded2 = [unloaded["vref2"] if load == 0
               else simulator.settled_point(trim.CODE_READ, temperature, ("vref2",), load, output="vref2")[0]["vref2"] for load in loads]
    return loaded, loaded2, idd


def simulate(simulator, temperature, report=progress):
    """Run the extracted transistors and return the record that the fit reads."""
    sweeps = []
    for code in CODES:
        temperatures, nodes = simulator.sweep_nodes(code, FIT_SWEEP, NODES)
        sweeps.append({"code": code, "vdd": simulator.vdd, "temperatures": temperatures.tolist(),
                       **{key: nodes[node].tolist() for key, node in zip(RECORDED, NODES)}})
        report(f"code {code:2d}: VREF {nodes['vref'][0]:.5f} to {nodes['vref'][-1]:.5f} V, "
               f"VREF2 {nodes['vref2'][0]:.5f} to {nodes['vref2'][-1]:.5f} V from 0 to 70 C")
    for vdd in SUPPLY_RANGE:
        if not math.isclose(vdd, simulator.vdd):
            temperatures, nodes = simulator.sweep_nodes(trim.CODE_READ, FIT_SWEEP, NODES, vdd=vdd)
            sweeps.append({"code": trim.CODE_READ, "vdd": vdd, "temperatures": temperatures.tolist(),
                           **{key: nodes[node].tolist() for key, node in zip(RECORDED, NODES)}})
            report(f"code {trim.CODE_READ} at {vdd:g} V: VREF {nodes['vref'][0]:.5f} to {nodes['vref'][-1]:.5f} V, "
                   f"VREF2 {nodes['vref2'][0]:.5f} to {nodes['vref2'][-1]:.5f} V")

    # production trim of this part, both outputs at its code
    figures = trim.trim_part(simulator, report=lambda text: report(f"trim, {text}"))
    temperatures, volts = simulator.sweep_nodes(figures["code"], FINE_SWEEP, ("vref", "vref2"))

    # supply path, loads and supply current
    frequency, gains = simulator.supply_responses(trim.CODE_READ, temperature, AC_FREQUENCIES, ("vref", "vref2"))
    loaded, loaded2, idd = load_points(simulator, temperature)
    report(f"supply rejection {psrr_db(frequency, gains['vref']):.2f} dB (VREF2 {psrr_db(frequency, gains['vref2']):.2f} dB) "
           f"at {PSRR_HZ:g} Hz, supply current {idd * 1e6:.3f} uA")
    return {"vdd": simulator.vdd, "temperature": temperature, "sweeps": sweeps,
            "supply": {"frequency": frequency.tolist(), "real": gains["vref"].real.tolist(), "imag": gains["vref"].imag.tolist(),
                       "real2": gains["vref2"].real.tolist(), "imag2": gains["vref2"].imag.tolist()},
            "load": {"current": list(LOADS), "vref": loaded, "vref2": loaded2}, "idd": idd,
            "trimmed": {"code": figures["code"], "temperatures": temperatures.tolist(), "vref": volts["vref"].tolist(),
                        "vref2": volts["vref2"].tolist()}}


def judge(record, params, binary, netlist_text, folder, instances, report=progress):
    """Run the fitted model in ngspice against the record and over mismatch instances."""
    folder = Path(folder)
    trimmed = record["trimmed"]
    code = trimmed["code"]

    # agreement of both outputs at the trimmed code
    errors = {}
    for output in ("vref", "vref2"):
        temperatures, model_volts = run_model_sweep(binary, params, [{}], [code], record["vdd"], FINE_SWEEP, folder / "agreement",
                                                    f"model_trimmed_{output}", output)
        if not np.allclose(temperatures, trimmed["temperatures"], atol=1e-6):
            raise ModelError("the trimmed sweep of the record is not on the 1 C grid from 0 to 70 C")
        errors[output] = largest_difference_mv(model_volts[:, 0], trimmed[output])

    # agreement over every code and supply of the fit
    fit_error_mv = fit_error2_mv = 0.0
    for sweep in record["sweeps"]:
        predicted = vref(params, sweep["temperatures"], sweep["code"], sweep["vdd"])
        fit_error_mv = max(fit_error_mv, largest_difference_mv(predicted, sweep["vref"]))
        predicted = vref2(params, sweep["temperatures"], sweep["code"], sweep["vdd"])
        fit_error2_mv = max(fit_error2_mv, largest_difference_mv(predicted, sweep["vref2"]))

    # supply rejection of both
    frequency, gains = run_model_ac(binary, params, trim.CODE_READ, record["vdd"], record["temperature"], folder / "agreement")
    figures = {"error_mv": errors["vref"], "fit_error_mv": fit_error_mv, "error2_mv": errors["vref2"], "fit_error2_mv": fit_error2_mv,
               "code": code, "psrr_transistors_db": psrr_db(record["frequency"], record["gain"]),
               "psrr_model_db": psrr_db(frequency, gains["vref"]), "psrr2_transistors_db": psrr_db(record["frequency"], record["gain2"]),
               "psrr2_model_db": psrr_db(frequency, gains["vref2"])}
    report(f"model against transistors: VREF {errors['vref']:.3f} mV at code {code}, {fit_error_mv:.3f} mV over every fitted sweep; "
           f"VREF2 {errors['vref2']:.3f} mV, {fit_error2_mv:.3f} mV")

    # mismatch instances
    parts = draw_parts(netlist_text, instances)
    result = trim_instances(binary, params, parts, record["vdd"], folder / "instances")
    at_end = int(np.sum((result["code"] == 0) | (result["code"] == sim.CODE_MAX)))
    figures.update(
        tc_m2s_ppm=mean_plus_two_sigma(result["tc"]), tc_mean_ppm=float(np.mean(result["tc"])),
        tc_sigma_ppm=float(np.std(result["tc"], ddof=1)), tc_untrimmed_m2s_ppm=mean_plus_two_sigma(result["tc_untrimmed"]),
        spread_pct=float(np.std(result["vref"], ddof=1) / np.mean(result["vref"]) * 100),
        spread_untrimmed_pct=float(np.std(result["vref_untrimmed"], ddof=1) / np.mean(result["vref_untrimmed"]) * 100),
        instances=len(parts), codes_at_end=at_end)
    counts = np.bincount(result["code"], minlength=sim.CODE_MAX + 1)
    report(f"{len(parts)} instances trimmed, codes {' '.join(str(count) for count in counts)}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nair.model", description="Fit the Verilog-A model of nair to the transistors and judge it.")
    parser.add_argument("--header", help="models, corner and seed (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="working folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--temp", type=float, help="corner temperature in C (default: $SIGNOFF_TEMP)")
    parser.add_argument("--record", help="fit this transistor record instead of simulating")
    parser.add_argument("--osdi", default=str(BINARY), help="compiled model (default: build/model/nair.osdi)")
    parser.add_argument("--instances", type=int, default=INSTANCES, help="mismatch instances of the model")
    args = parser.parse_args(argv)

    try:
        netlist = Path(trim.setting(args.netlist, "SIGNOFF_NETLIST"))
        folder = Path(trim.setting(args.dir, "SIGNOFF_DIR"))
        binary = Path(args.osdi)
        if not binary.is_file():
            raise ModelError(f"{binary} does not exist (make model builds it)")
        if args.instances < 2:
            raise ModelError("at least two instances are needed")
        netlist_text = netlist.read_text()
        folder.mkdir(parents=True, exist_ok=True)

        # transistors
        if args.record:
            record_path = Path(args.record)
        else:
            header = trim.setting(args.header, "SIGNOFF_HEADER")
            vdd = float(trim.setting(args.vdd, "SIGNOFF_VDD"))
            temperature = float(trim.setting(args.temp, "SIGNOFF_TEMP"))
            with sim.Simulator(header, netlist, vdd, folder / "transistors") as simulator:
                record = simulate(simulator, temperature)
            record_path = folder / "transistors.json"
            record_path.write_text(json.dumps(record))
        record = read_record(record_path)

        # fit and judge
        params = fit(record)
        (folder / "nair_fitted.sp").write_text(f"* nair model fitted to {netlist.name}\n{params.card()}\n")
        progress(f"fitted {params.card()}")
        figures = judge(record, params, binary, netlist_text, folder, args.instances)
    except (ModelError, sim.SimulationError, MeasurementError, OSError, ValueError) as failure:
        progress(f"failed, {failure}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
