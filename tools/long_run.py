#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(1, str(ROOT / "model"))
import link_budget  # noqa: E402
import training  # noqa: E402
from deck import SimulationError  # noqa: E402
from link_budget import BudgetError  # noqa: E402
from measure import MeasureError  # noqa: E402

def level(text):
    try:
        noise, rj = (float(part) for part in text.split(":"))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"'{text}' is not NOISE_MV:RJ_PS") from error
    return noise, rj


def mission(folder, name, params, ffe, noise, rj, seed, cycles):
    """One noisy mission run of the harness; its log and CPU seconds."""
    log = folder / f"{name}.log"
    command = [str(training.HARNESS), f"+params={params}", f"+ffe={ffe}", f"+noise_mv={noise:g}", f"+rj_ps={rj:g}",
               f"+noise_seed={seed}", f"+mission_cycles={cycles}", f"+max_cycles={cycles + 100000}"]
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise BudgetError(f"the harness exited with {os.waitstatus_to_exitcode(status)}; see {log}")
    return log, usage.ru_utime + usage.ru_stime


def trained_model(params, terms, folder, seed):
    """The parameters with any stated terms, and the codes and figures of the logic trained on them
    as the train bench trains it (FFE_P for the units that ZQ enables)."""
    values = link_budget.read_parameters(params)
    if terms:
        values = link_budget.with_terms(values, terms)
    try:
        codes, figures = training.train_on_model(folder, seed, values, Path(params).resolve())
    except (SimulationError, MeasureError) as error:
        raise BudgetError(f"training on the model: {error}") from error
    return values, codes, figures


def code_figures(codes):
    return {"zq_pu": codes.zq_pu, "zq_pd": codes.zq_pd, "main_pu": codes.main_pu, "main_pd": codes.main_pd,
            **{f"dcdl{k}": code for k, code in enumerate(codes.dcdl)}, "dcdl4": codes.dcdl4, "dcc": codes.dcc,
            "ffe_p": codes.ffe}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Counted errors on the model against the link budget")
    parser.add_argument("params")
    parser.add_argument("--terms", help="noise and jitter lines to add to the parameters")
    parser.add_argument("--levels", type=level, nargs=2, required=True, metavar="NOISE_MV:RJ_PS",
                        help="the two raised levels whose counts are held to the ratio")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cycles", type=int, default=126000)
    parser.add_argument("--ratio-limit", type=float, default=3.0)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/long_run")
    args = parser.parse_args(argv)
    folder = ROOT / args.folder
    folder.mkdir(parents=True, exist_ok=True)

    try:
        values, codes, _ = trained_model(args.params, args.terms, folder, args.seed)
        stated = link_budget.random_terms(values)
        print(f"# FFE_P {codes.ffe} for zq_pu {codes.zq_pu} and zq_pd {codes.zq_pd}")

        runs = [(f"raised{n}", noise, rj) for n, (noise, rj) in enumerate(args.levels, 1)]
        runs.append(("measured", stated["noise_measured_mv"], stated["rj_measured_ps"]))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            done = list(pool.map(lambda run: mission(folder, run[0], args.params, codes.ffe, run[1], run[2],
                                                     args.seed, args.cycles), runs))

        failed = []
        rows = []
        for (name, noise, rj), (log, cpu) in zip(runs, done):
            counted = link_budget.read_figures(log)
            moved = [name for name, code in code_figures(codes).items() if counted.get(name) != [code]]
            if moved:
                raise BudgetError(f"{name} trained to other codes ({', '.join(moved)}) than the FFE choice")
            trained = link_budget.trained_from_figures(counted)
            if name == "measured":
                figures = link_budget.evaluate(values, codes.ffe, trained)
            else:
                figures = link_budget.evaluate(values, codes.ffe, trained, rj, noise, margins=False)
            result = link_budget.compare(figures, counted)
            print(f"# {name}: {noise:.3f} mV and {rj:.3f} ps rms, seed {args.seed}, {cpu / 60:.1f} CPU min")
            print(link_budget.report(figures if name == "measured" else
                                     {key: figures[key] for key in ("noise_rms_mv", "rj_rms_ps", "ber_log10")}),
                  end="")
            print(link_budget.report(result), end="")
            if result["counted_bits"] < link_budget.LEAST_BITS:
                failed.append(f"{name} counted {result['counted_bits']} bits, under {link_budget.LEAST_BITS}")
            ratio = result.get("ratio", 0.0)
            if name != "measured" and not 1 / args.ratio_limit <= ratio <= args.ratio_limit:
                failed.append(f"{name}: counted {result['counted_errors']} against {result['estimate_errors']:.1f}"
                              f" estimated, outside a factor of {args.ratio_limit:g}")
            rows.append((name, noise, rj, result, cpu))

        print("# run, noise mV, jitter ps, bits, counted (checker), estimated, ratio, CPU min")
        for name, noise, rj, result, cpu in rows:
            ratio = f"{result['ratio']:.2f}" if "ratio" in result else "-"
            print(f"# {name}, {noise:.3f}, {rj:.3f}, {result['counted_bits']}, {result['counted_errors']} "
                  f"({result['checker_errors']}), {result['estimate_errors']:.3g}, {ratio}, {cpu / 60:.1f}")
        print(f"long_run_cpu_min = {sum(row[4] for row in rows) / 60:.1f}")
        for failure in failed:
            print(f"long_run: {failure}", file=sys.stderr)
        return 1 if failed else 0
    except BudgetError as error:
        print(f"long_run: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
