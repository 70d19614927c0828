#!/usr/bin/env python3
"""Behavioural model of the IP: parameters from this corner's blocks, then its rejection against the transistors'."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flaband import model, spice, trim_search  # noqa: E402
from flaband.measure import (MeasureError, decay_time_constant, fit_pole_zero_pairs,  # noqa: E402
                             least_rejection_db, load_columns, rejection_at_db,
                             rejection_db, settling_time, slew_and_delay, temperature_terms)

MID_HZ = 1e5                # above the loop's DC region, far below the gate and base poles
FIT_FROM_HZ = 1e6
FIT_LIMIT_DB = 3            # worst error of the pole-zero fit that we still accept
BAND = 1.2e-3
TIMES = {"t_en": 0.5e-6, "t_off": 9e-6, "t_end": 9.6e-6}


def figure(name, value):
    print(f"{name} = {value:.6g}")


def run_in(folder, name, text):
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    spice.run(text, run_folder, name)
    return run_folder


def complex_columns(path, count):
    columns = load_columns(path, 1 + 2 * count)
    return columns[0], [columns[1 + 2 * k] + 1j * columns[2 + 2 * k] for k in range(count)]


def at(frequency, values, hertz):
    index = int(np.argmin(np.abs(np.log(frequency / hertz))))
    if abs(math.log(frequency[index] / hertz)) > 0.2:
        raise MeasureError(f"no point near {hertz:g} Hz in the sweep")
    return values[index]


def first_beyond(frequency, values, limit, rising):
    """Lowest frequency above 1 MHz where values pass limit, or the top of the sweep."""
    band = frequency >= FIT_FROM_HZ
    passed = values[band] > limit if rising else values[band] < limit
    return frequency[band][np.argmax(passed)] if passed.any() else frequency[-1]


def output_and_supply(header, netlist, folder):
    """Gm, ro, Cdd and Cout from the ripple at VREF and VREF's admittance, then the gate and B pairs."""
    parts = run_in(folder, "parts", spice.deck("model_parts", header, netlist, "model_parts.sp"))
    frequency, (vref, vdda, mg, base) = complex_columns(parts / "supply.txt", 4)
    other, (impedance,) = complex_columns(parts / "impedance.txt", 1)
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise MeasureError("parts: the two sweeps differ in frequency")

    # Norton current v_dd (1/ro + s Cdd) into VREF, and VREF's admittance Gm + s Cout
    admittance = 1 / impedance
    current = vref / vdda * admittance
    omega = 2 * math.pi * MID_HZ
    values = {
        "gm": admittance[0].real,
        "ro": 1 / current[0].real,
        "cdd": at(frequency, current, MID_HZ).imag / omega,
        "cout": at(frequency, admittance, MID_HZ).imag / omega - model.LOAD_F,
    }
    for name, value in values.items():
        if not value > 0:
            raise MeasureError(f"parts: {name} = {value:g} is not positive")

    # MG stops following VDDA near the gate's pole; B starts to pick up ripple near its zero
    mg_ratio = np.abs(mg / vdda)
    base_ratio = np.abs(base / vdda)
    gate_seed = first_beyond(frequency, mg_ratio, 0.99 * mg_ratio[0], rising=False)
    base_seed = first_beyond(frequency, base_ratio, math.sqrt(2) * base_ratio[0], rising=True)

    # what the gate and B add to the first-order current, fitted above 1 MHz
    first_order = 1 / values["ro"] + 2j * math.pi * frequency * values["cdd"]
    band = frequency >= FIT_FROM_HZ
    pairs, error_db = fit_pole_zero_pairs(frequency[band], current[band] / first_order[band],
                                          [(gate_seed, 10 * gate_seed), (2 * base_seed, base_seed)])
    if error_db > FIT_LIMIT_DB:
        raise MeasureError(f"parts: the pole-zero fit misses by {error_db:.2f} dB, more than {FIT_LIMIT_DB}")
    (values["gate_pole"], values["gate_zero"]), (values["base_pole"], values["base_zero"]) = pairs
    return values, error_db, gate_seed, base_seed


def temperature(header, netlist, folder):
    """Level and temperature terms about 27 C at the code this corner's part takes."""
    code, _ = trim_search.corner_code(header, netlist, folder)
    temperatures, vref, _ = zip(*trim_search.temperature_sweep(header, netlist, folder, code))
    level, first, second = temperature_terms(temperatures, vref)
    offset = np.asarray(temperatures) - 27
    residue = np.abs(np.asarray(vref) - (level + first * offset + second * offset ** 2)).max()
    return {"vref27": level, "tc1": first, "tc2": second}, code, residue


def wake(folder, name, text, capacitance):
    """Settling, slew current, start delay and power-down resistance from one EN transient."""
    run_folder = run_in(folder, name, text)
    time, vref = load_columns(run_folder / "enable.txt", 2)
    start, stop = TIMES["t_en"], TIMES["t_off"]
    final = float(np.interp(stop, time, vref))
    window = (time >= time[max(np.searchsorted(time, start, side="right") - 1, 0)]) & (time <= stop)
    settle = settling_time(time[window], vref[window], start, BAND, final=final)
    slope, delay = slew_and_delay(time, vref, start, final)
    fall = decay_time_constant(time, vref, stop)
    return {"islew": slope * capacitance, "start_delay": delay, "rpd": fall / capacitance}, settle


def rejection_curve(folder):
    frequency, (gain,) = complex_columns(folder / "rejection.txt", 1)
    return frequency, rejection_db(gain)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    settings = model.corner_settings(header)

    # parameters from the transistors
    parameters, fit_error_db, gate_seed, base_seed = output_and_supply(header, netlist, folder)
    level, code, level_residue = temperature(header, netlist, folder)
    parameters.update(level)
    capacitance = parameters["cout"] + model.LOAD_F
    timing, extracted_settle = wake(folder, "enable",
                                    spice.deck("model_enable", header, netlist, "model_enable.sp", TIMES), capacitance)
    parameters.update(timing)
    parameters["vdda_nominal"] = settings["vdd"]
    parameters["en_threshold"] = settings["vddd"] / 2
    model.write_parameters(folder / "model_parameters.txt", parameters, settings)

    # the model alone, then the transistors' own rejection bench
    osdi = model.compile_model(folder)
    model_folder = run_in(folder, "model_rejection",
                          model.deck("model rejection", osdi, parameters, settings, "model_va_rejection.sp"))
    _, model_settle = wake(folder, "model_enable",
                           model.deck("model enable", osdi, parameters, settings, "model_va_enable.sp", TIMES),
                           capacitance)
    extracted_folder = run_in(folder, "rejection", spice.deck("rejection", header, netlist, "rejection.sp"))
    frequency, model_psr = rejection_curve(model_folder)
    other, extracted_psr = rejection_curve(extracted_folder)
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise MeasureError("the model's and the transistors' sweeps differ in frequency")
    np.savetxt(folder / "model_rejection_curves.txt", np.column_stack([frequency, model_psr, extracted_psr]),
               header="generated by benches/model.py\nfrequency_hz model_rejection_db extracted_rejection_db")

    model_1meg = rejection_at_db(frequency, model_psr, 1e6)
    extracted_1meg = rejection_at_db(frequency, extracted_psr, 1e6)
    figure("rejection_error_db", abs(model_1meg - extracted_1meg))
    figure("model_rejection_1meg_db", model_1meg)
    figure("extracted_rejection_1meg_db", extracted_1meg)
    figure("model_rejection_min_db", least_rejection_db(frequency, model_psr, 1e6))
    figure("extracted_rejection_min_db", least_rejection_db(frequency, extracted_psr, 1e6))
    figure("model_rejection_20meg_db", rejection_at_db(frequency, model_psr, 20e6))
    figure("extracted_rejection_20meg_db", rejection_at_db(frequency, extracted_psr, 20e6))
    figure("model_settle_us", model_settle * 1e6)
    figure("extracted_settle_us", extracted_settle * 1e6)

    # the parameters, in the units of the datasheet
    figure("gm_us", parameters["gm"] * 1e6)
    figure("ro_megohm", parameters["ro"] / 1e6)
    figure("psr0_db", 20 * math.log10(parameters["gm"] * parameters["ro"]))
    figure("cdd_ff", parameters["cdd"] * 1e15)
    figure("cout_pf", parameters["cout"] * 1e12)
    figure("gate_pole_mhz", parameters["gate_pole"] / 1e6)
    figure("gate_zero_mhz", parameters["gate_zero"] / 1e6)
    figure("base_pole_mhz", parameters["base_pole"] / 1e6)
    figure("base_zero_mhz", parameters["base_zero"] / 1e6)
    figure("gate_seed_mhz", gate_seed / 1e6)
    figure("base_seed_mhz", base_seed / 1e6)
    figure("fit_error_db", fit_error_db)
    figure("code", code)
    figure("vref27_v", parameters["vref27"])
    figure("tc1_uv_per_c", parameters["tc1"] * 1e6)
    figure("tc2_uv_per_c2", parameters["tc2"] * 1e6)
    figure("level_residue_mv", level_residue * 1e3)
    figure("islew_ua", parameters["islew"] * 1e6)
    figure("start_delay_ns", parameters["start_delay"] * 1e9)
    figure("rpd_kohm", parameters["rpd"] / 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
