#!/usr/bin/env python3
"""Model bench: characterises the blocks, fits the Verilog-A model, and compares it with the transistors.

Every parameter comes from the block decks at the corner that signoff sets (bench/model_*.sp).
The model and the whole amplifier on transistors then take the same 1 kHz tone, and the model
alone is swept in amplitude to 1% THD for the dynamic range.
"""

import argparse
import itertools
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from bioamp import MeasurementError, fit, spectrum  # noqa: E402
from bioamp.waveform import read_wrdata  # noqa: E402
from commandbench import BenchError, environment, setup, simulate  # noqa: E402

# load of each output in the OTA deck, F
OTA_LOAD = 10e-12
# tone of the comparison, differential peak, V
AMPLITUDE = 5e-3
FREQUENCY = 1e3
# start of the last two periods of the 1 mHz sines, s
SETTLE = 1000
# summing-node and output wiring in spice/bioamp.spice
WIRING = {"csum": ("sump", "vss"), "cfb": ("sump", "outn"), "cout": ("outp", "vss")}


def deck_text(name, includes=(), extra=(), replace=None):
    """A bench deck with included files and extra lines after its title line."""
    source = ROOT / "bench" / name
    text = source.read_text().replace("$ROOT", str(ROOT))
    for key, value in (replace or {}).items():
        if key not in text:
            raise BenchError(f"{source} has no {key!r} to replace")
        text = text.replace(key, value)
    lines = text.splitlines()
    if not lines:
        raise BenchError(f"{source} is empty")
    return "\n".join([lines[0], *(f".include {path}" for path in includes), *extra] + lines[1:]) + "\n"


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines give {name} in the simulation output, one needed")
    return float(found[0])


def wiring():
    """Capacitors between the named nets of bioamp_loops, summed for each model parameter."""
    text = (ROOT / "spice" / "bioamp.spice").read_text()
    body = text[text.index(".subckt bioamp_loops"):]
    body = body[:body.index(".ends")]
    totals = dict.fromkeys(WIRING, 0.0)
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        value = words[3].lower()
        scale = {"f": 1e-15, "p": 1e-12}.get(value[-1])
        if scale is None:
            raise BenchError(f"capacitor value {words[3]!r} in spice/bioamp.spice is not in f or p")
        for name, (first, second) in WIRING.items():
            if {words[1], words[2]} == {first, second}:
                totals[name] += float(value[:-1]) * scale
    return totals


def characterise(folder, header, netlist):
    """Block decks at this corner, and the model's parameters fitted to them."""
    cells = (header, netlist)
    ota = simulate(folder, "model_ota", deck_text("model_ota.sp", cells))
    gm_log = simulate(folder, "model_gm", deck_text("model_gm.sp", cells))
    cmfb = simulate(folder, "model_cmfb", deck_text("model_cmfb.sp", cells))
    pseudores = simulate(folder, "model_pseudores", deck_text("model_pseudores.sp", cells))
    caps = simulate(folder, "model_caps", deck_text("model_caps.sp", cells))
    reset = simulate(folder, "model_reset", deck_text("model_reset.sp", cells))
    simulate(folder, "model_held", deck_text("model_held.sp", cells))
    wires = wiring()

    transfer = read_wrdata(folder / "ota_gm.txt")
    stage = fit.fit_transconductor(transfer.real("vid"), transfer.real("id"))

    chain = read_wrdata(folder / "cmfb_iv.txt")
    leak = fit.fit_sinh(*fit.resistive_iv(chain.scale, chain.real("v(outp,oc)"), chain.real("ileak"), SETTLE))
    cavg = printed(cmfb, "cavg")

    # The OTA deck's sweep holds the CMFB, so the averager's leak is taken out of the output stage.
    sweep = read_wrdata(folder / "ota_dc.txt")
    vd, vid = sweep.real("vd"), sweep.real("vid")
    region, reach = fit.converged_region(sweep.scale, vd, vid)
    region &= abs(vid) < 0.3 * stage["imax"] / stage["gm"]
    current = fit.soft_clip(vid, stage["gm"], stage["imax"], stage["sharpness"])
    current = current - leak["i0"] * fit.np.sinh(vd / 2 / leak["v0"])
    output = fit.fit_output_conductance(vd[region], current[region], inner=min(0.6, 0.75 * reach))
    print(f"sweep_reach_v = {reach:.4g}")

    # The cubic term at the tone's swing comes from the held outputs at 1 kHz, with the averager's
    # leak and the swing limit taken out.
    def known(v):
        return (leak["i0"] * fit.np.sinh(v / 2 / leak["v0"])
                + output["clip_i"] * fit.np.sinh(fit.np.clip(v / 2 / output["clip_v"], -700, 700)))

    held = read_wrdata(folder / "ota_held.txt")
    cubic, quadrature = fit.tone_cubic(held.scale, held.real("vd"), held.real("istage"), FREQUENCY, 2e-3, known)
    print(f"gout3_dc = {output['g3']:.4g}")
    print(f"gout3_tone = {cubic:.4g}")
    print(f"quadrature_share = {quadrature:.3g}")

    gain = read_wrdata(folder / "ota_ac.txt")
    response = gain.complex("gain")
    frequency = gain.scale
    index = int(fit.np.argmin(abs(frequency - 10e3)))
    # The OTA's own output capacitance is a small difference of large ones, within about 1% of the
    # total, so it may come out slightly negative. Only the total on each output must be positive.
    side = 2 * stage["gm"] / (2 * math.pi * frequency[index] * abs(response[index]))
    cout = side - OTA_LOAD - cavg
    if side - OTA_LOAD <= 0:
        raise BenchError(f"the OTA's output capacitance comes out at {side - OTA_LOAD:.3g} F, not positive")

    stack = read_wrdata(folder / "pseudores_iv.txt")
    resistor = fit.fit_tanh(*fit.resistive_iv(stack.scale, stack.real("v(b,a)"), stack.real("ipr"), SETTLE))

    noise = read_wrdata(folder / "ota_noise.txt")
    density = fit.fit_noise(noise.scale, noise.real("inoise_spectrum"))

    common = read_wrdata(folder / "ota_gcm.txt")
    gcm = common.complex("gcm")

    viref = printed(ota, "viref")
    return {
        "cin": printed(caps, "cin"),
        "cfb": printed(caps, "cfb") + wires["cfb"],
        "csum": printed(gm_log, "cgate") + wires["csum"],
        "gm": stage["gm"],
        "imax": stage["imax"],
        "sharpness": stage["sharpness"],
        "fpole": fit.second_pole(frequency, response),
        "gout1": output["g1"],
        "gout3": cubic,
        "clip_i": output["clip_i"],
        "clip_v": output["clip_v"],
        "cout": cout + wires["cout"],
        "cavg": cavg,
        "leak_i": leak["i0"],
        "leak_v": leak["v0"],
        "gcm": abs(gcm[0]),
        "fcm": fit.phase_crossing(common.scale, gcm),
        "vcm_offset": printed(ota, "outcm_mv") * 1e-3,
        "pr_i": resistor["i0"],
        "pr_v": resistor["v0"],
        "pr_c": printed(pseudores, "cpr"),
        "noise_white": density["white"],
        "noise_flicker": density["flicker"],
        "idd": printed(ota, "idd_ua") * 1e-6,
        "iref_fit": 1e-6 - viref / 10e6,
        "viref": viref,
        "treset": printed(reset, "treset"),
    }


def model_card(parameters):
    return ".model amp bioamp " + " ".join(f"{name}={value:.8g}" for name, value in parameters.items())


def model_header():
    """Temperature and supply for decks that hold the model and ideal fixtures only."""
    return [f".temp {float(environment('SIGNOFF_TEMP')):g}", f".param vdd={float(environment('SIGNOFF_VDD')):g}"]


def tone_text(includes, amplifier, name, amplitude=AMPLITUDE, frequency=FREQUENCY):
    """The tone deck for one amplifier, transistors or model, stopping 6.5 periods after the tone starts."""
    period = 1 / frequency
    return deck_text("model_tran.sp", includes, replace={
        "AMPLIFIER": "\n".join(amplifier), "DATAFILE": f"{name}.txt",
        "amplitude=5m frequency=1k": f"amplitude={amplitude:.8g} frequency={frequency:.8g}",
        "TSTEP": f"{period / 2000:.6g}", "TSTOP": f"{0.5e-3 + 6.5 * period:.6g}"})


def tone(folder, name, text, frequency=FREQUENCY):
    """gain_db and thd_dbc over the last four periods of a tone deck's record."""
    simulate(folder, name, text)
    table = read_wrdata(folder / f"{name}.txt")
    return spectrum.analyse(table.scale, table.real("v(outp)"), table.real("v(outn)"),
                            table.real("v(inp)"), table.real("v(inn)"),
                            frequency=frequency, cycles=4, settle=0.5e-3 + 2.4 / frequency)


def transistor_tone(folder, header, netlist, name, amplitude=AMPLITUDE, frequency=FREQUENCY):
    amplifier = [f".include {ROOT / 'spice' / 'bioamp.spice'}", "xdut inp inn outp outn iref en vdd 0 bioamp"]
    return tone(folder, name, tone_text((header, netlist), amplifier, name, amplitude, frequency), frequency)


def model_tone(folder, card, name, amplitude=AMPLITUDE, frequency=FREQUENCY):
    amplifier = model_header() + [card, "namp inp inn outp outn iref en vdd 0 amp"]
    return tone(folder, name, tone_text((), amplifier, name, amplitude, frequency), frequency)


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        folder, header, netlist = setup()
        parameters = characterise(folder, header, netlist)
        card = model_card(parameters)
        (folder / "model.lib").write_text(card + "\n")
        # open-loop gain of the fitted transconductor and output stage, without the averager's leak
        print(f"a0_db = {20 * math.log10(parameters['gm'] / parameters['gout1']):.6g}")
        print(f"gm_us = {parameters['gm'] * 1e6:.6g}")
        sys.stdout.flush()

        transistors = transistor_tone(folder, header, netlist, "amp_tran")
        model = model_tone(folder, card, "model_tran")
        print(f"thd_transistors_dbc = {transistors['thd_dbc']:.6g}")
        print(f"thd_model_dbc = {model['thd_dbc']:.6g}")
        print(f"gain_model_db = {model['gain_db']:.6g}")
        print(f"thd_error_db = {abs(model['thd_dbc'] - transistors['thd_dbc']):.6g}")
        sys.stdout.flush()

        noise = simulate(folder, "model_noise", deck_text("model_noise.sp", extra=model_header() + [card]))
        noise_uvrms = printed(noise, "vn_model_uvrms")
        runs = itertools.count()
        onset = fit.crossing_amplitude(
            lambda amplitude: model_tone(folder, card, f"model_sweep{next(runs)}", amplitude)["thd_dbc"],
            AMPLITUDE, 0.1, -40.0)
        print(f"vn_model_uvrms = {noise_uvrms:.6g}")
        print(f"vin_1pct_mvpp = {2 * onset * 1e3:.6g}")
        print(f"dr_db = {20 * math.log10(onset / math.sqrt(2) / (noise_uvrms * 1e-6)):.6g}")
    except (BenchError, MeasurementError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
