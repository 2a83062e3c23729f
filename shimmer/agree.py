"""Model gain at 400 kHz against one transistor run at the same corner."""

import sys

from . import agree_run, model, ota_blocks
from .measure import MeasureError


def model_gain(header, netlist, folder, vdd, temp):
    """The model's 400 kHz gain from its own block runs: OTA gains and coupled settling."""
    capacitor, unswitched, _ = model.extracted_array(netlist, header)
    gains = ota_blocks.dc_gain(header, netlist, folder / "gain", vdd)
    blocks = model.Blocks(gain_db={name: float(gains[name]) for name in model.INTEGRATORS},
                          settle_error=model.run_settle(header, netlist, folder / "settle", vdd), temp_c=temp)
    ratios = model.array_window.ladder_ratios(capacitor)
    return model.figures(ratios, blocks, unswitched)["gain400_db"], blocks


def main():
    try:
        header, netlist, folder, vdd, temp = model.environment()
        predicted, blocks = model_gain(header, netlist, folder, vdd, temp)
        measured = agree_run.transistor_gain(header, netlist, folder / "transistor", vdd)
    except (MeasureError, OSError, ValueError) as error:
        raise SystemExit(f"agree: {error}")
    print("agree: OTA gains " + ", ".join(f"{name.upper()} {blocks.gain_db[name]:.1f} dB" for name in model.INTEGRATORS),
          file=sys.stderr)
    print(f"model_gain_db = {predicted:.6g}")
    print(f"transistor_gain_db = {measured['gain_db']:.6g}")
    print(f"integer_gain_db = {measured['ref_gain_db']:.6g}")
    print(f"gain_delta_db = {abs(predicted - measured['gain_db']):.6g}")


if __name__ == "__main__":
    main()
