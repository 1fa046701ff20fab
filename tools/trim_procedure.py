"""The tester's trim procedure (rtl/trim_procedure.sv) against the model, from a command bench."""

import adc_codes
import spice_runs


def run(folder, root, params):
    """{trim_code, estimate_pct, conversions} of the procedure on the model loaded from params."""
    text = spice_runs.vvp(root, spice_runs.PROCEDURE_IMAGE, folder, "procedure.log", f"+params={params}")
    values = adc_codes.log_values(text)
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
