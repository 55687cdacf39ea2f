#!/usr/bin/env python3
"""Channel model against the transistors."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_params  # noqa: E402

CODES = (0, 26, 63)
REPORTED = ("sign_change_code", "rule_fine_code", "rule_five_code",
            "cal_fine_code", "cal_fine_oor", "cal_fine_chips", "cal_fine_f3db_err_pct",
            "cal_five_code", "cal_five_oor", "cal_five_chips", "cal_five_f3db_err_pct")
SOURCES = ("model/tb_model.sv", "model/baton_channel.sv", "rtl/baton_ctrl.sv")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


def figures(log):
    """The name = value lines of a log, as floats."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled figure: {line.strip()}") from None
    return values


def worst_error(model, transistor):
    """Error of the model in percent at the code where it is largest, keeping its sign."""
    if not model or set(model) != set(transistor):
        raise BenchError("model and transistor cutoffs are not at the same codes")
    errors = {}
    for code in model:
        if not transistor[code] > 0 or not model[code] > 0:
            raise BenchError(f"no positive cutoff at code {code}")
        errors[code] = 100.0 * (model[code] / transistor[code] - 1.0)
    code = max(errors, key=lambda key: abs(errors[key]))
    return errors[code], code


def run_model(folder, params):
    """Compile and run the model testbench on one parameter file."""
    image = folder / "tb_model.vvp"
    sources = [str(ROOT / name) for name in SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_model", *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"the model does not compile: {compiled.stderr.strip()}")
    print(f"running the model on {params}", file=sys.stderr)
    run = subprocess.run(["vvp", "-n", str(image), f"+params={params}", "+mode=bench"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "tb_model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^(error|FATAL)", run.stdout, re.MULTILINE):
        raise BenchError(f"the model run failed, see {folder / 'tb_model.log'}")
    return figures(run.stdout)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        return 1

    # Measure the blocks, then run the model on what they gave
    try:
        measured = model_params.extract(folder, header, netlist)
        values = run_model(folder, folder / "model.params")
        model = {code: values.get(f"f3db_model_hz_code{code}") for code in CODES}
        transistor = {code: measured.get(f"f3db_transistor_hz_code{code}") for code in CODES}
        if None in model.values() or None in transistor.values():
            raise BenchError("a cutoff is missing from the model or the transistor runs")
        error, code = worst_error(model, transistor)
        for name in REPORTED:
            if name not in values:
                raise BenchError(f"the model printed no {name}")
    except (model_params.ParamsError, BenchError, OSError) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1

    # Report
    for at_code in CODES:
        print(f"f3db_model_mhz_code{at_code} = {model[at_code] / 1e6:.5f}")
        print(f"f3db_transistor_mhz_code{at_code} = {transistor[at_code] / 1e6:.5f}")
    for name in REPORTED:
        print(f"{name} = {values[name]:g}")
    print(f"cmp_resolution_mv = {measured['cmp_resolution_mv']:.4f}")
    print(f"info: the largest difference is at code {code}")
    print(f"f0_err_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
