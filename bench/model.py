"""The Verilog-A model from block runs against the whole transistor filter at the trimmed code."""

import sys

from danaif import measure, model
from danaif.filterbench import Filter, Setup, trim_search


def main():
    setup = Setup.pick()
    with Filter(setup, name="filter") as bench:
        code, _, narrow = trim_search(bench)
        responses = {True: narrow, False: bench.ac(code, False)}
    parameters, figures = model.extract(setup, code)

    printed = {"trim_code": code}
    for narrow, mode in ((True, "narrow"), (False, "wide")):
        freq, h = responses[narrow]
        f0, gain = measure.peak(freq, h)
        printed[f"f0_{mode}_mhz"] = f0 / 1e6
        printed[f"bw_{mode}_mhz"] = measure.bandwidth(freq, h) / 1e6
        printed[f"gain_{mode}_db"] = gain

        freq, h = model.model_response(setup, parameters, narrow, name=f"model_{mode}")
        f0_model, gain_model = measure.peak(freq, h)
        printed[f"model_f0_{mode}_mhz"] = f0_model / 1e6
        printed[f"model_bw_{mode}_mhz"] = measure.bandwidth(freq, h) / 1e6
        printed[f"model_gain_{mode}_db"] = gain_model
        printed[f"f0_error_{mode}_pct"] = 100 * abs(f0_model - f0) / f0

    printed["f0_error_pct"] = printed["f0_error_narrow_pct"]
    for name, value in {**printed, **figures}.items():
        print(f"{name} = {value:.6g}")
    (setup.workdir / "model_card.spice").write_text(parameters.card() + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
