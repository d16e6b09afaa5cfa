# Model fit, transistor record and mismatch draws

import dataclasses
import json
import math
import shutil

import numpy as np
import pytest

from nair import model, sim

# near the fit at tt on the extracted layout, with the poles split so that each is found
KNOWN = model.Parameters(nf=1.025, eg=0.919, log_ratio=18.59, m=-2.78, w=4.74, vptat0=0.5127, ptat_tc=-5.2e-5,
                         ptat_offset=-0.0203, ptat_vbe=0.0135, vos0=-2.3e-4, vos_tc=-7.3e-7, vnom=3.3, line=4.1e-5,
                         fz1=11.8, fz2=8.1e4, fp1=1.2e4, fp2=1.8e4, rout=3.03e5, cff=1.44e-14, idd=6.86e-7,
                         tap_div=0.4538, tap_div_tc=-3.18e-5, tap_step0=5.75e-3, tap_curve=-7.25e-8, tap_offset=-0.01673,
                         tap_vos0=9.92e-5, tap_vos_tc=-4.79e-7, tap_line=4.78e-4, tap_fz1=155.0, tap_fz2=2.05e5,
                         tap_fp1=1.08e4, tap_fp2=3.36e4, tap_rout=1.38e6, tap_cff=1.26e-14)
TEMPERATURES = np.arange(0.0, 75.0, 5.0)
FREQUENCIES = np.logspace(0, 9, 91)


def synthetic_record(params=KNOWN):
    """A transistor record made by the model's own equations."""
    sweeps = []
    for code in model.CODES:
        base = model.vbe(params, TEMPERATURES, code)
        raw = base + model.vptat(params, TEMPERATURES, base)
        tap = model.vtap(params, TEMPERATURES, raw)
        sweeps.append({"code": code, "vdd": params.vnom, "temperatures": TEMPERATURES.tolist(), "vbe": base.tolist(),
                       "vraw": raw.tolist(), "vtap": tap.tolist(), "vref": (raw + model.vfollow(params, TEMPERATURES)).tolist(),
                       "vref2": (tap + model.vfollow2(params, TEMPERATURES)).tolist()})
    gain, gain2 = model.supply_gain(params, FREQUENCIES), model.tap_supply_gain(params, FREQUENCIES)
    loads = np.array([-2e-8, 0.0, 2e-8])
    fine = np.arange(0.0, 71.0, 1.0)
    return {"vdd": params.vnom, "temperature": 27.0, "sweeps": sweeps,
            "supply": {"frequency": FREQUENCIES.tolist(), "real": gain.real.tolist(), "imag": gain.imag.tolist(),
                       "real2": gain2.real.tolist(), "imag2": gain2.imag.tolist()},
            "load": {"current": loads.tolist(), "vref": (1.06 - params.rout * loads).tolist(),
                     "vref2": (0.47 - params.tap_rout * loads).tolist()}, "idd": params.idd,
            "trimmed": {"code": 7, "temperatures": fine.tolist(), "vref": model.vref(params, fine, 7).tolist(),
                        "vref2": model.vref2(params, fine, 7).tolist()}}


def write_record(path, record):
    path.write_text(json.dumps(record))
    return path


def test_vbe_fit_recovers_known_parameters():
    print("fitting V_BE made by the model's equations")
    codes = np.repeat(np.arange(16), TEMPERATURES.size)
    temperatures = np.tile(TEMPERATURES, 16)
    fitted = model.fit_vbe(temperatures, codes, model.vbe(KNOWN, temperatures, codes))
    for name in ("nf", "eg", "log_ratio", "m", "w"):
        assert fitted[name] == pytest.approx(getattr(KNOWN, name), rel=1e-3), name


def test_vbe_rises_with_code_and_falls_with_temperature():
    assert model.vbe(KNOWN, 27.0, 15) > model.vbe(KNOWN, 27.0, 0)
    assert model.vbe(KNOWN, 70.0, 8) < model.vbe(KNOWN, 0.0, 8)

    # one code step moves V_BE by nf U_T ln((w + 9)/(w + 8))
    step = model.vbe(KNOWN, 27.0, 9) - model.vbe(KNOWN, 27.0, 8)
    expected = KNOWN.nf * model.thermal_voltage(300.15) * math.log((KNOWN.w + 9) / (KNOWN.w + 8))
    assert step == pytest.approx(expected, rel=1e-9)


def test_ptat_and_follower_fits_recover_known_parameters():
    base = model.vbe(KNOWN, np.tile(TEMPERATURES, 2), np.repeat([0, 15], TEMPERATURES.size))
    temperatures = np.tile(TEMPERATURES, 2)
    fitted = model.fit_ptat(temperatures, base, model.vptat(KNOWN, temperatures, base))
    for name in ("ptat_offset", "vptat0", "ptat_tc", "ptat_vbe"):
        assert fitted[name] == pytest.approx(getattr(KNOWN, name), rel=1e-6), name
    fitted = model.fit_follower(TEMPERATURES, model.vfollow(KNOWN, TEMPERATURES))
    assert fitted["vos0"] == pytest.approx(KNOWN.vos0, rel=1e-6)
    assert fitted["vos_tc"] == pytest.approx(KNOWN.vos_tc, rel=1e-6)


def test_tap_fits_recover_known_parameters():
    print("fitting the tap and its follower on the model's own stack top")
    temperatures = np.tile(TEMPERATURES, 16)
    top = model.vraw(KNOWN, temperatures, np.repeat(np.arange(16), TEMPERATURES.size))
    fitted = model.fit_tap(temperatures, top, model.vtap(KNOWN, temperatures, top))
    for name in ("tap_div", "tap_div_tc", "tap_step0", "tap_curve", "tap_offset"):
        assert fitted[name] == pytest.approx(getattr(KNOWN, name), rel=1e-6), name
    fitted = model.fit_tap_follower(TEMPERATURES, model.vfollow2(KNOWN, TEMPERATURES))
    assert fitted == pytest.approx({"tap_vos0": KNOWN.tap_vos0, "tap_vos_tc": KNOWN.tap_vos_tc}, rel=1e-6)


def test_tap_fit_needs_more_than_one_code_and_a_divider():
    top = np.full(TEMPERATURES.size, 1.06)
    with pytest.raises(model.ModelError):
        model.fit_tap(TEMPERATURES, top, model.vtap(KNOWN, TEMPERATURES, top))

    # a tap that falls as the stack top rises is no divider
    temperatures = np.tile(TEMPERATURES, 2)
    top = model.vraw(KNOWN, temperatures, np.repeat([0, 15], TEMPERATURES.size))
    with pytest.raises(model.ModelError, match="divides"):
        model.fit_tap(temperatures, top, 0.9 - model.vtap(KNOWN, temperatures, top))


def test_vref2_takes_the_divided_share_of_a_code_step():
    # one code step moves VREF2 by tap_div (1 + tap_div_tc (T - T0)) of the stack top's step, at 70 C too
    for temperature in (27.0, 70.0):
        step_top = model.vraw(KNOWN, temperature, 9) - model.vraw(KNOWN, temperature, 8)
        share = KNOWN.tap_div * (1 + KNOWN.tap_div_tc * (temperature - model.TNOM))
        step = model.vref2(KNOWN, temperature, 9) - model.vref2(KNOWN, temperature, 8)
        assert step == pytest.approx(share * step_top, rel=1e-9)
        assert 0.4 * step_top < step < 0.5 * step_top

    # the supply moves VREF2 by its own line, not VREF's
    lifted = model.vref2(KNOWN, 27.0, 8, KNOWN.vnom + 0.3) - model.vref2(KNOWN, 27.0, 8)
    assert lifted == pytest.approx(0.3 * KNOWN.tap_line, rel=1e-9)


def test_ptat_fit_needs_more_than_one_code():
    base = model.vbe(KNOWN, TEMPERATURES, 8)
    with pytest.raises(model.ModelError):
        model.fit_ptat(TEMPERATURES, np.full_like(TEMPERATURES, 0.56), model.vptat(KNOWN, TEMPERATURES, base))


@pytest.mark.parametrize("line", [4.78e-4, -4.78e-4])
def test_tap_supply_fit_recovers_poles_zeros_and_sign(line):
    known = dataclasses.replace(KNOWN, tap_line=line)
    fitted = model.fit_supply(FREQUENCIES, model.tap_supply_gain(known, FREQUENCIES), known.tap_rout)
    assert fitted["line"] == pytest.approx(line, rel=1e-3)
    assert sorted([fitted["fz1"], fitted["fz2"]]) == pytest.approx([known.tap_fz1, known.tap_fz2], rel=1e-3)
    assert sorted([fitted["fp1"], fitted["fp2"]]) == pytest.approx([known.tap_fp1, known.tap_fp2], rel=1e-3)
    assert fitted["cff"] == pytest.approx(known.tap_cff, rel=1e-3)


def test_output_resistance_and_its_sign():
    loads = np.array([-2e-8, 0.0, 2e-8])
    assert model.fit_rout(loads, 1.06 - 3e5 * loads) == pytest.approx(3e5, rel=1e-9)
    assert model.fit_rout(loads[::-1], (1.06 - 1.5e5 * loads)[::-1]) == pytest.approx(1.5e5, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.fit_rout(loads, 1.06 + 3e5 * loads)
    with pytest.raises(model.ModelError):
        model.fit_rout(np.zeros(3), np.ones(3))
    with pytest.raises(model.ModelError, match="VREF2"):
        model.fit_rout(loads, 0.47 + 1.4e6 * loads, "VREF2")


@pytest.mark.parametrize("line", [4e-5, -4e-5])
def test_supply_fit_recovers_poles_zeros_and_sign(line):
    known = dataclasses.replace(KNOWN, line=line)
    fitted = model.fit_supply(FREQUENCIES, model.supply_gain(known, FREQUENCIES), known.rout)
    assert fitted["line"] == pytest.approx(line, rel=1e-3)
    assert fitted["fz1"] == pytest.approx(known.fz1, rel=1e-3)
    assert fitted["fz2"] == pytest.approx(known.fz2, rel=1e-3)
    assert sorted([fitted["fp1"], fitted["fp2"]]) == pytest.approx([known.fp1, known.fp2], rel=1e-3)
    assert fitted["cff"] == pytest.approx(known.cff, rel=1e-3)


def test_supply_rejection_reading():
    assert model.psrr_db(FREQUENCIES, np.full(FREQUENCIES.size, 1e-3 + 0j)) == pytest.approx(60.0)
    gain = model.supply_gain(KNOWN, FREQUENCIES)
    direct = -20 * math.log10(abs(model.supply_gain(KNOWN, [100.0])[0]))
    assert model.psrr_db(FREQUENCIES, gain) == pytest.approx(direct, abs=0.05)
    with pytest.raises(model.ModelError):
        model.psrr_db(FREQUENCIES[30:], gain[30:])


def test_fit_of_a_whole_record(tmp_path):
    print("fitting a whole record made by the model's equations")
    fitted = model.fit(model.read_record(write_record(tmp_path / "record.json", synthetic_record())))
    for name, value in dataclasses.asdict(KNOWN).items():
        if name in ("fp1", "fp2", "tap_fp1", "tap_fp2"):
            continue
        assert getattr(fitted, name) == pytest.approx(value, rel=2e-3), name
    assert sorted([fitted.fp1, fitted.fp2]) == pytest.approx([KNOWN.fp1, KNOWN.fp2], rel=2e-3)
    assert sorted([fitted.tap_fp1, fitted.tap_fp2]) == pytest.approx([KNOWN.tap_fp1, KNOWN.tap_fp2], rel=2e-3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.read_record(tmp_path / "absent.json")


@pytest.mark.parametrize("garble", ["truncated", "no_supply", "nan", "short", "missing_code", "bad_code", "not_object",
                                    "no_vtap", "nan_vref2", "no_supply2", "no_load2", "short_trimmed2"])
def test_garbled_record_fails(tmp_path, garble):
    record = synthetic_record()
    if garble == "truncated":
        (tmp_path / "record.json").write_text(json.dumps(record)[:500])
    else:
        if garble == "no_supply":
            del record["supply"]
        elif garble == "nan":
            record["sweeps"][3]["vbe"][2] = float("nan")
        elif garble == "short":
            record["sweeps"][3]["vref"] = record["sweeps"][3]["vref"][:-1]
        elif garble == "missing_code":
            del record["sweeps"][5]
        elif garble == "bad_code":
            record["sweeps"][5]["code"] = 16
        elif garble == "not_object":
            record = [record]
        elif garble == "no_vtap":
            del record["sweeps"][4]["vtap"]
        elif garble == "nan_vref2":
            record["sweeps"][9]["vref2"][0] = float("nan")
        elif garble == "no_supply2":
            del record["supply"]["imag2"]
        elif garble == "no_load2":
            del record["load"]["vref2"]
        elif garble == "short_trimmed2":
            record["trimmed"]["vref2"] = record["trimmed"]["vref2"][1:]
        write_record(tmp_path / "record.json", record)
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "record.json")


def flat_core():
    """A flat nair_core with one group of every device that the mismatch draw reads."""
    lines = [".subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3"]
    lines += [f"X{n} vbe vbe AVSS AVSS npn13g2 nx=1" for n in range(8)]
    lines += ["X20 AVSS AVSS AVSS AVSS npn13g2 nx=1"]
    lines += [f"X3{n} xbias_nb pgate AVDD AVDD sg13_hv_pmos w=1u l=10u" for n in range(2)]
    for bit in range(4):
        lines += [f"X4{bit}{n} AVDD xbias_lg{bit} xbias_nb AVDD sg13_hv_pmos w=1u l=10u" for n in range(2**bit)]
    for cell in range(1, 7):
        below = "vbe" if cell == 1 else f"xptat_n{cell - 1}"
        above = "vraw" if cell == 6 else f"xptat_n{cell}"
        lines += [f"X5{cell} xptat_c{cell} pgate AVDD AVDD sg13_hv_pmos w=2u l=40u",
                  f"X6{cell} {above} xptat_g{cell} {below} AVSS sg13_hv_nmos w=10u l=20u",
                  f"X7{cell} {above} xptat_g{cell} xptat_g{cell} AVSS sg13_hv_nmos w=11.5u l=5u",
                  f"X8{cell} xptat_g{cell} xptat_g{cell} {above} AVSS sg13_hv_nmos w=11.5u l=5u"]
    lines += ["X90 xbuffer_mir vraw xbuffer_tail xbuffer_tail sg13_hv_pmos w=8u l=6u",
              "X91 VREF VREF_S xbuffer_tail xbuffer_tail sg13_hv_pmos w=8u l=6u",
              "X92 xbuffer_mir xbuffer_mir AVSS AVSS sg13_hv_nmos w=2u l=20u",
              "X93 VREF xbuffer_mir AVSS AVSS sg13_hv_nmos w=2u l=20u"]
    # the tap and its follower, which the model of VREF leaves out
    lines += ["X94 xtap_n1 vraw xtap_vd AVSS sg13_hv_nmos w=16u l=6u",
              "X95 xtapbuffer_mir vtap xtapbuffer_tail xtapbuffer_tail sg13_hv_pmos w=6u l=5u",
              "X96 VREF2 VREF2_S xtapbuffer_tail xtapbuffer_tail sg13_hv_pmos w=6u l=5u",
              "X97 xtapbuffer_mir xtapbuffer_mir AVSS AVSS sg13_hv_nmos w=4u l=20u",
              "X98 VREF2 xtapbuffer_mir AVSS AVSS sg13_hv_nmos w=4u l=20u", ".ends nair_core"]
    return "\n".join(lines) + "\n"


def test_devices_are_grouped_by_their_place():
    found = model.groups(model.read_devices(flat_core()))
    assert len(found["npn"]) == 8
    assert [len(found[f"bit{bit}"]) for bit in range(4)] == [1, 2, 4, 8]
    assert len(found["main"]) == 2
    assert all(len(found[f"upper{cell}"]) == 2 and len(found[f"lower{cell}"]) == 1 for cell in range(1, 7))
    assert found["lower3"][0].w == pytest.approx(10e-6)
    assert [len(found[name]) for name in ("pair_plus", "pair_minus", "mirror_in", "mirror_out")] == [1, 1, 1, 1]


def test_netlist_without_a_group_fails():
    text = "\n".join(line for line in flat_core().splitlines() if "xbias_lg2" not in line)
    with pytest.raises(model.ModelError, match="bit2"):
        model.groups(model.read_devices(text))
    with pytest.raises(model.ModelError):
        model.groups(model.read_devices(""))


def test_device_without_size_fails():
    with pytest.raises(model.ModelError):
        model.read_devices(".subckt nair_core a b\nX1 a b a a sg13_hv_pmos w=1u\n.ends\n")


def test_mismatch_draws_follow_the_kit_coefficients():
    print("drawing 4000 parts")
    parts = model.draw_parts(flat_core(), count=4000, seed=3)
    area = np.array([part["area"] for part in parts])
    assert np.mean(area) == pytest.approx(1.0, abs=0.003)
    assert np.std(area) == pytest.approx(0.1 / math.sqrt(8), rel=0.05)

    # one unit of 1u x 10u: threshold over U_T, beta, width and length
    vt = float(model.thermal_voltage(300.15))
    unit = math.sqrt((4.5e-3 / math.sqrt(10) / vt) ** 2 + (4e-3 / math.sqrt(10)) ** 2 + (3e-9 / 1e-6) ** 2 + (3e-9 / 10e-6) ** 2)
    bit3 = np.array([part["e_bit3"] for part in parts])
    bit0 = np.array([part["e_bit0"] for part in parts])
    assert np.std(bit0) == pytest.approx(unit, rel=0.05)
    assert np.std(bit3) == pytest.approx(unit / math.sqrt(8), rel=0.05)
    assert abs(np.mean(bit3)) < 0.003

    # the same seed draws the same parts
    assert model.draw_parts(flat_core(), count=3, seed=3) == parts[:3]


def test_largest_difference_either_sign_and_order():
    transistors = [1.0600, 1.0610, 1.0605]
    assert model.largest_difference_mv([1.0603, 1.0610, 1.0605], transistors) == pytest.approx(0.3)
    assert model.largest_difference_mv([1.0600, 1.0605, 1.0604], transistors) == pytest.approx(0.5)
    assert model.largest_difference_mv(transistors, [1.0600, 1.0605, 1.0604]) == pytest.approx(0.5)
    with pytest.raises(model.ModelError):
        model.largest_difference_mv([1.06, 1.06], transistors)
    with pytest.raises(model.ModelError):
        model.largest_difference_mv([1.06, float("nan"), 1.06], transistors)


def test_statistics_and_trim_pins():
    assert model.mean_plus_two_sigma([1.0, 3.0]) == pytest.approx(2 + 2 * math.sqrt(2))
    with pytest.raises(model.ModelError):
        model.mean_plus_two_sigma([1.0])
    assert model.trim_nets(1) == ["vhigh", "0", "0", "0"]
    assert model.trim_nets(8) == ["0", "0", "0", "vhigh"]
    assert model.trim_nets(6) == ["0", "vhigh", "vhigh", "0"]



def test_compiled_model_follows_the_equations(tmp_path):
    print("compiling model/nair.va and running it in ngspice")
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    binary = model.compile_model(binary=tmp_path / "nair.osdi")
    errors = {"area": 1.04, "e_main": 0.01, "e_bit0": -0.02, "e_bit1": 0.03, "e_bit2": -0.01, "e_bit3": 0.02,
              "d_ptat": 0.05, "offset": 1e-3}

    # DC over temperature, off the nominal supply
    temperatures, volts = model.run_model_sweep(binary, KNOWN, [{}, errors], [5, 11], 3.0, (0.0, 70.0, 10.0), tmp_path, "check")
    assert volts[:, 0] == pytest.approx(model.vref(KNOWN, temperatures, 5, 3.0), abs=1e-7)
    assert volts[:, 1] == pytest.approx(model.vref(KNOWN, temperatures, 11, 3.0, errors), abs=1e-7)
    temperatures, volts = model.run_model_sweep(binary, KNOWN, [{}, errors], [5, 11], 3.0, (0.0, 70.0, 10.0), tmp_path, "check2",
                                                "vref2")
    assert volts[:, 0] == pytest.approx(model.vref2(KNOWN, temperatures, 5, 3.0), abs=1e-7)
    assert volts[:, 1] == pytest.approx(model.vref2(KNOWN, temperatures, 11, 3.0, errors), abs=1e-7)

    # AC of both outputs with the 2 pF loads
    frequency, gains = model.run_model_ac(binary, KNOWN, 8, 3.3, 27.0, tmp_path)
    for output, expected in (("vref", model.supply_gain(KNOWN, frequency)), ("vref2", model.tap_supply_gain(KNOWN, frequency))):
        assert 20 * np.log10(np.abs(gains[output])) == pytest.approx(20 * np.log10(np.abs(expected)), abs=0.01), output


def test_model_bench_fails_without_the_compiled_model(tmp_path):
    record = write_record(tmp_path / "record.json", synthetic_record())
    netlist = tmp_path / "core.spice"
    netlist.write_text(flat_core())
    assert model.main(["--record", str(record), "--netlist", str(netlist), "--dir", str(tmp_path),
                       "--osdi", str(tmp_path / "absent.osdi")]) == 1


def test_model_bench_on_a_record(tmp_path, capsys):
    print("running the model bench on a record made by the model's equations")
    binary = model.compile_model(binary=tmp_path / "nair.osdi")
    record = write_record(tmp_path / "record.json", synthetic_record())
    netlist = tmp_path / "core.spice"
    netlist.write_text(flat_core())
    assert model.main(["--record", str(record), "--netlist", str(netlist), "--dir", str(tmp_path / "run"),
                       "--osdi", str(binary), "--instances", "50"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["error_mv"]) < 0.01
    assert float(printed["error2_mv"]) < 0.01
    assert float(printed["psrr_model_db"]) == pytest.approx(float(printed["psrr_transistors_db"]), abs=0.05)
    assert float(printed["psrr2_model_db"]) == pytest.approx(float(printed["psrr2_transistors_db"]), abs=0.05)
    assert int(printed["instances"]) == 50
    assert 10 < float(printed["tc_mean_ppm"]) < float(printed["tc_m2s_ppm"]) < 25


@pytest.mark.parametrize("bumps", [(0.7, -0.4), (-0.4, 0.7)])
def test_model_bench_error2_is_the_largest_vref2_difference(tmp_path, capsys, bumps):
    print(f"running the model bench on a record with VREF2 moved by {bumps[0]:+g} mV at 10 C and {bumps[1]:+g} mV at 60 C")
    binary = model.compile_model(binary=tmp_path / "nair.osdi")
    record = synthetic_record()
    record["trimmed"]["vref2"][10] += bumps[0] * 1e-3
    record["trimmed"]["vref2"][60] += bumps[1] * 1e-3
    netlist = tmp_path / "core.spice"
    netlist.write_text(flat_core())
    assert model.main(["--record", str(write_record(tmp_path / "record.json", record)), "--netlist", str(netlist),
                       "--dir", str(tmp_path / "run"), "--osdi", str(binary), "--instances", "2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["error2_mv"]) == pytest.approx(0.7, abs=1e-4)
    assert float(printed["error_mv"]) < 1e-4


class LoadedCore:
    """A stand-in simulator whose outputs fall through their own resistance under load."""

    def __init__(self, rout=3e5, rout2=1.4e6, idd=7e-7):
        self.rout, self.rout2, self.idd = rout, rout2, idd
        self.points = []

    def settled_point(self, code, temperature, nodes=("vref",), load=0.0, vdd=None, output="vref", largest_step=5.0):
        self.points.append((output, load))
        levels = {"vref": 1.06 - (self.rout * load if output == "vref" else 0.0),
                  "vref2": 0.47 - (self.rout2 * load if output == "vref2" else 0.0)}
        return {node: levels[node] for node in nodes}, self.idd


def test_load_points_keep_the_order_of_the_loads():
    print("reading both outputs at -20, 0 and +20 nA from a stand-in with unequal output resistances")
    loaded, loaded2, idd = model.load_points(LoadedCore(), 27.0)
    assert loaded == pytest.approx([1.06 + 3e5 * 2e-8, 1.06, 1.06 - 3e5 * 2e-8], rel=1e-12)
    assert loaded2 == pytest.approx([0.47 + 1.4e6 * 2e-8, 0.47, 0.47 - 1.4e6 * 2e-8], rel=1e-12)
    assert idd == pytest.approx(7e-7, rel=1e-12)
    assert model.fit_rout(np.array(model.LOADS), np.array(loaded)) == pytest.approx(3e5, rel=1e-9)
    assert model.fit_rout(np.array(model.LOADS), np.array(loaded2), "VREF2") == pytest.approx(1.4e6, rel=1e-9)


def test_load_points_solve_the_unloaded_point_once():
    core = LoadedCore()
    model.load_points(core, 27.0)
    assert sorted(core.points) == sorted([("vref", 0.0), ("vref", -2e-8), ("vref", 2e-8), ("vref2", -2e-8), ("vref2", 2e-8)])


def test_load_points_fail_with_a_failed_point():
    core = LoadedCore()

    def failed(*args, **keywords):
        raise sim.SimulationError("ngspice stopped")

    core.settled_point = failed
    with pytest.raises(sim.SimulationError):
        model.load_points(core, 27.0)
