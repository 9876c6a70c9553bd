#!/usr/bin/env python3

import os
import sys

import model
import offset
from samples import SampleError, print_figures

CODE = model.SWEEP_CODE
PANELS_PF = (10, 20, 30, 50)


# PARAMETERS
# Only the code that was fitted carries the drawn figures; the model's other codes stay
# nominal, and no figure is read at them.

def parameters(fit, offset_volts, supply):
    cs, cpy, cpx = fit
    values = model.nominal_parameters(supply)
    values.update({f"cs{CODE}": cs, f"cpy{CODE}": cpy, f"cpx{CODE}": cpx, "offset": offset_volts})
    return values


def figures(fit, drawn_mv, schematic_mv, table):
    cs, cpy, cpx = fit
    result = {
        f"cs_code{CODE}_pf": cs * 1e12,
        f"cpy_code{CODE}_ff": cpy * 1e15,
        f"cpx_code{CODE}_ff": cpx * 1e15,
        "offset_drawn_mv": drawn_mv,
        "offset_schematic_mv": schematic_mv,
        "offset_shift_mv": drawn_mv - schematic_mv,
    }
    for panel in PANELS_PF:
        result[f"model_count_{panel}pf"] = table[CODE, panel]
    return result


def main():
    root, folder, header, netlist = model.command_bench("model_check.py")

    try:
        workers = model.worker_count(os.environ.get("MODEL_JOBS"))
        if not os.path.exists(os.path.join(root, model.MODEL)):
            raise SampleError(f"{model.MODEL} is not built")

        # The schematic offset runs the same deck on a netlist that defines no cell, so the
        # deck keeps its own spice/comparator.sp.
        schematic = os.path.join(folder, "no_cells.spice")
        with open(schematic, "w") as empty:
            empty.write("* every block from spice/\n")

        jobs = [
            ("share", os.path.join(folder, "share"),
             model.build_deck("benches/model_share.sp", header, netlist, root, model.share_parameters(CODE)),
             "shares.txt"),
            ("offset_drawn", os.path.join(folder, "offset_drawn"),
             model.build_deck("benches/offset.sp", header, netlist, root, {}), "offset.txt"),
            ("offset_schematic", os.path.join(folder, "offset_schematic"),
             model.build_deck("benches/offset.sp", header, schematic, root, {}), "offset.txt"),
        ]
        results = model.run_all(jobs, workers)

        drawn_mv = offset.offset_mv(offset.parse(results["offset_drawn"]))
        schematic_mv = offset.offset_mv(offset.parse(results["offset_schematic"]))
        supply, fit = model.share_fit(results["share"], CODE)
        table = model.run_model(root, parameters(fit, drawn_mv / 1e3, supply))
    except (OSError, SampleError) as error:
        sys.exit(f"model_check.py: {error}")

    print_figures(figures(fit, drawn_mv, schematic_mv, table))


if __name__ == "__main__":
    main()
