"""Parameter files of corr_model: one 'name value' pair a line, and the DAC table as 'dac_ua CODE HALF VALUE'."""

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

PARAMETERS = {
    "reference_echo_mvpp": "echo amplitude of the conversion run, mVpp differential at a matched port",
    "reference_replica_mvpp": "replica amplitude of the conversion run, mVpp differential",
    "conversion_mvns": "differential multiplier output of one aligned pulse at the reference amplitudes, mV ns",
    "echo_compression_per_vpp2": "compression of the conversion, which follows e/sqrt(1 + c e^2) for an echo e in Vpp, 1/Vpp^2",
    "replica_knee_mvpp": "replica amplitude scale of the quad's switching, tanh(replica/knee), mVpp",
    "offset_mvns": "multiplier output of one replica pulse with the echo quiet, mV ns",
    "carrier_ghz": "pulse carrier, GHz",
    "correlation_sigma_ns": "Gaussian width of the conversion against echo delay, ns",
    "product_delay_ns": "centroid of the multiplier output pulse behind the replica centre, ns",
    "product_sigma_ns": "rms width of the multiplier output pulse, ns",
    "mult_offset_mv": "differential multiplier output with no DAC current and both ports quiet, mV",
    "integrator_gain_per_ns": "integrator output step per multiplier output area of a pulse passed by the window, mV per mV ns",
    "pulse_gain_drop_per_v": "relative fall of that step per volt of differential output, 1/V",
    "steady_gain_per_ns": "integrator output step per area of an input held through the window, mV per mV ns",
    "edge_loss_per_window": "share of the output lost at each window, over and above the summing-node loss, 1/window",
    "dc_gain_v_per_v": "OTA gain from summing nodes to outputs at small swing, V/V",
    "dc_gain_drop_per_v2": "rise of the inverse gain with the square of the output, 1/V^2",
    "leak_per_ns": "relative droop of the held output, 1/ns",
    "ota_offset_mv": "OTA input offset at the summing nodes, mV",
    "dac_mv_per_ua": "differential multiplier output per differential DAC current, mV/uA",
}

CODES = 64


class ParameterError(ValueError):
    pass


def value_lines(values):
    """The named parameters as lines of a parameter file, without the DAC table."""
    missing = [name for name in PARAMETERS if name not in values]
    unknown = [name for name in values if name not in PARAMETERS]
    if missing or unknown:
        raise ParameterError(f"missing {missing}, unknown {unknown}")
    lines = []
    for name, about in PARAMETERS.items():
        value = float(values[name])
        if not math.isfinite(value):
            raise ParameterError(f"{name} is {value}")
        lines.append(f"{name} {value:.9g}  # {about}")
    return lines


def write(path, values, dac_ua, header=()):
    """Write a parameter file; dac_ua maps (code, half) to uA for every code and both halves."""
    table = [(code, half) for code in range(CODES) for half in (0, 1)]
    if sorted(dac_ua) != table:
        raise ParameterError("the DAC table must hold codes 0 to 63 with half 0 and 1")
    lines = [f"# {text}" for text in header] + value_lines(values)
    for code, half in table:
        value = float(dac_ua[(code, half)])
        if not math.isfinite(value):
            raise ParameterError(f"dac_ua {code} {half} is {value}")
        lines.append(f"dac_ua {code} {half} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Read a parameter file back as (values, dac_ua), with the checks that the model makes."""
    values, dac_ua = {}, {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("#", 1)[0].split()
        if not text:
            continue
        try:
            if text[0] == "dac_ua":
                if len(text) != 4:
                    raise ValueError
                key = (int(text[1]), int(text[2]))
                if not (0 <= key[0] < CODES and key[1] in (0, 1)) or key in dac_ua:
                    raise ValueError
                dac_ua[key] = float(text[3])
                continue
            if len(text) != 2 or text[0] not in PARAMETERS or text[0] in values:
                raise ValueError
            values[text[0]] = float(text[1])
        except ValueError:
            raise ParameterError(f"{path} line {number}: {raw!r}") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing or len(dac_ua) != 2 * CODES:
        raise ParameterError(f"{path}: missing {missing}, {len(dac_ua)} of {2 * CODES} DAC entries")
    return values, dac_ua


def at_corner(corner, path, config="signoff/correlator.toml"):
    """Run the model bench's block runs at a corner through signoff and copy the parameter file to path."""
    out = Path("build/signoff") / f"model_params_{corner}"
    command = ["signoff", "sim", config, "model", "--corner", corner, "--out", str(out)]
    subprocess.run(command, check=True)
    found = list(out.glob(f"spec/model/{corner}*/model.params"))
    if len(found) != 1:
        raise ParameterError(f"expected one model.params under {out}, found {len(found)}")
    read(found[0])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(found[0], path)
    return Path(path)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model.params", description="write corr_model's parameter file at a corner")
    parser.add_argument("corner")
    parser.add_argument("output")
    options = parser.parse_args(arguments)
    at_corner(options.corner, options.output)


if __name__ == "__main__":
    main(sys.argv[1:])
