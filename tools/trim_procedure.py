"""The tester's trim procedure (rtl/trim_procedure.sv) against the model, from a command bench."""

import subprocess

import adc_codes

IMAGE = "build/trim/tb_trim_model.vvp"


def run(folder, root, params):
    """{trim_code, estimate_pct, conversions} of the procedure on the model loaded from params."""
    image = root / IMAGE
    if not image.exists():
        raise adc_codes.MeasurementError(f"{image} is missing: run make build")
    log = folder / "procedure.log"
    with open(log, "w") as out:
        done = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], cwd=folder,
                              stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    values = adc_codes.log_values(text)
    lines = text.rstrip().splitlines()
    if done.returncode != 0 or not lines or not lines[-1].startswith("conversions = "):
        raise adc_codes.MeasurementError(f"the trim procedure did not complete: {lines[-1] if lines else 'no output'}")
    if missing := [name for name in ("trim_code", "estimate_pct", "conversions") if name not in values]:
        raise adc_codes.MeasurementError(f"the trim procedure printed no {missing[0]}")
    code = values["trim_code"]
    if code != int(code) or not 0 <= code <= 31:
        raise adc_codes.MeasurementError(f"the trim procedure chose {code}, no trim code")
    return {"trim_code": int(code), "estimate_pct": values["estimate_pct"], "conversions": int(values["conversions"])}


def choose(setting, params):
    """The code that the procedure chooses, with its estimate and conversion count printed."""
    result = run(setting.folder, setting.root, params)
    print(f"procedure_estimate_pct = {result['estimate_pct']:.5f}")
    print(f"procedure_conversions = {result['conversions']}")
    return result["trim_code"]
