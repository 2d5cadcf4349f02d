"""Records of the model that are too long for CI: mismatch draws, rms sweep, one CDF."""

import argparse
import math
import os
import sys

import numpy as np

from gunjit import measure, model, results
from gunjit.measure import MeasurementError
from plotting import figure, save, write_csv

DNL_LIMIT = 0.8
INL_LIMIT = 1.5
RMS_LIMIT_PCT = 10.0


def model_inputs(folder):
    """Threshold ladder and settings from a model run folder (blocks.csv and model.csv)."""
    slow, fast, offsets = results.read_blocks(os.path.join(folder, "blocks.csv"))
    settings = results.read_model_settings(os.path.join(folder, "model.csv"))
    return model.threshold_ladder(slow, fast, offsets), settings


def noise_of(settings):
    return {"slow_noise": settings["slow_stage_noise_ps"] * 1e-12,
            "fast_noise": settings["fast_stage_noise_ps"] * 1e-12,
            "latch_noise": settings["latch_noise_ps"] * 1e-12}


def describe(ladder, settings):
    return (f"model LSB {model.lsb(ladder) * 1e12:.3f} ps, firmware LSB {settings['lsb_ps']:.3f} ps, "
            f"stage noise {settings['slow_stage_noise_ps']} ps (slow) and {settings['fast_stage_noise_ps']} ps "
            f"(fast), latch noise {settings['latch_noise_ps']} ps, all noise estimated from .noise")


# MISMATCH

def mismatch(arguments):
    samples, failed = results.read_samples(arguments.folder)
    spread = model.block_spread([figures for _, figures in samples])
    ladders = model.draw_ladders(spread, arguments.draws, arguments.seed)
    dnl = np.array([measure.worst(measure.dnl(ladder)) for ladder in ladders])
    inl = np.array([measure.worst(measure.inl(ladder)) for ladder in ladders])
    dnl_share = model.share_within(dnl, DNL_LIMIT)
    inl_share = model.share_within(inl, INL_LIMIT)

    missing = ", ".join(str(number) for number in failed) or "none"
    comments = [
        results.provenance(arguments.folder),
        f"{len(samples)} of {len(samples) + len(failed)} samples wrote stages.csv; left out for want of it: {missing}",
        f"stage step {spread.step_mean * 1e12:.3f} ps mean, {spread.step_sigma * 1e12:.3f} ps sigma; "
        f"latch offset {spread.offset_mean * 1e12:.3f} ps mean, {spread.offset_sigma * 1e12:.3f} ps sigma; "
        f"sigmas within each sample, pooled",
        f"{arguments.draws} draws, seed {arguments.seed}: max |DNL| at most {DNL_LIMIT} LSB in "
        f"{100 * dnl_share:.1f} %, max best-fit |INL| at most {INL_LIMIT} LSB in {100 * inl_share:.1f} %",
    ]
    rows = [(draw, f"{d:.4f}", f"{i:.4f}") for draw, (d, i) in enumerate(zip(dnl, inl), 1)]
    csv = write_csv(arguments.output, "model_mismatch", comments, ["draw", "dnl_max_lsb", "inl_max_lsb"], rows)

    fig, (left, right) = figure(2)
    for axis, values, limit, share, name in ((left, dnl, DNL_LIMIT, dnl_share, "max |DNL|"),
                                             (right, inl, INL_LIMIT, inl_share, "max best-fit |INL|")):
        axis.hist(values, bins=40, color="tab:blue")
        axis.axvline(limit, color="tab:red", linestyle="--")
        axis.set_xlabel(f"{name} (LSB)")
        axis.set_title(f"{100 * share:.1f} % at most {limit} LSB", fontsize=10)
    left.set_ylabel(f"draws of {arguments.draws}")
    fig.suptitle(f"Model, spread of {len(samples)} linearity samples: step sigma {spread.step_sigma * 1e12:.2f} ps, "
                 f"offset sigma {spread.offset_sigma * 1e12:.2f} ps", fontsize=10)
    return csv, save(fig, arguments.output, "model_mismatch")


# RMS SWEEP

def rms_sweep(arguments):
    ladder, settings = model_inputs(arguments.folder)
    lsb = settings["lsb_ps"] * 1e-12
    if not (0 < arguments.first <= arguments.last and arguments.step > 0 and arguments.seeds >= 1):
        raise MeasurementError("need 0 < first <= last, a positive step and at least one seed")
    levels = np.arange(arguments.first, arguments.last + arguments.step / 2, arguments.step)
    rows, refused, points = [], [], []
    for rms in levels:
        errors = []
        try:
            for seed in range(1, arguments.seeds + 1):
                counts = model.capture_counts(ladder, rms * 1e-12, seed=seed, **noise_of(settings))
                recovered = model.recover(counts, model.CYCLES, lsb).rms
                errors.append(model.rms_error_pct(recovered, rms * 1e-12))
        except MeasurementError as error:
            refused.append(rms)
            rows.append((f"{rms:g}", arguments.seeds, "", "", "", "", f"refused: {error}".replace(",", ";")))
            continue
        errors = np.array(errors)
        points.append((rms, errors.mean(), errors.std(ddof=1) if errors.size > 1 else 0.0, measure.worst(errors)))
        rows.append((f"{rms:g}", arguments.seeds, f"{rms * (1 + errors.mean() / 100):.3f}", f"{errors.mean():.3f}",
                     f"{points[-1][2]:.3f}", f"{points[-1][3]:.3f}", ""))

    comments = [results.provenance(arguments.folder), describe(ladder, settings),
                f"{model.CYCLES} cycles a point, seeds 1 to {arguments.seeds}, lead centred on the range",
                f"refused at {', '.join(f'{rms:g}' for rms in refused)} ps" if refused else "no point refused"]
    header = ["rms_ps", "seeds", "mean_recovered_ps", "mean_error_pct", "sd_error_pct", "worst_error_pct", "note"]
    csv = write_csv(arguments.output, "model_rms_sweep", comments, header, rows)

    fig, axis = figure()
    if points:
        rms, mean, spread, _ = np.array(points).T
        axis.errorbar(rms, mean, yerr=spread, marker="o", capsize=3, label=f"mean and sd of {arguments.seeds} seeds")
    axis.axhspan(-RMS_LIMIT_PCT, RMS_LIMIT_PCT, color="tab:green", alpha=0.1, label="limit of 10 % at 20 ps")
    axis.axhline(0, color="black", linewidth=0.5)
    for rms in refused:
        axis.axvline(rms, color="tab:red", linestyle=":")
    axis.set_xlabel("input rms (ps)")
    axis.set_ylabel("recovered rms error (%)")
    axis.set_title(f"Model, firmware LSB {settings['lsb_ps']:.2f} ps, model LSB {model.lsb(ladder) * 1e12:.2f} ps",
                   fontsize=10)
    axis.legend(fontsize=8)
    png = save(fig, arguments.output, "model_rms_sweep")
    if refused:
        raise MeasurementError(f"the recovery refused {len(refused)} points, recorded in {csv}")
    return csv, png


# CDF

def cdf(arguments):
    ladder, settings = model_inputs(arguments.folder)
    lsb = settings["lsb_ps"] * 1e-12
    rms = arguments.rms * 1e-12
    counts = model.capture_counts(ladder, rms, seed=arguments.seed, **noise_of(settings))
    recovery = model.recover(counts, model.CYCLES, lsb)
    error = model.rms_error_pct(recovery.rms, rms)

    firmware = (np.arange(1, model.STAGES + 1) + 1) * lsb
    share = counts / model.CYCLES
    fitted = 0.5 * np.array([math.erfc((t - recovery.mean) / (recovery.rms * np.sqrt(2))) for t in firmware])
    comments = [results.provenance(arguments.folder), describe(ladder, settings),
                f"input {arguments.rms:g} ps rms about {model.centre(ladder) * 1e12:.2f} ps, seed {arguments.seed}, "
                f"{model.CYCLES} cycles; recovered {recovery.rms * 1e12:.3f} ps rms ({error:+.2f} %) "
                f"about {recovery.mean * 1e12:.2f} ps"]
    rows = [(tap, f"{firmware[tap - 1] * 1e12:.3f}", f"{ladder[tap - 1] * 1e12:.3f}", counts[tap - 1],
             f"{share[tap - 1]:.5f}", f"{fitted[tap - 1]:.5f}") for tap in range(1, model.STAGES + 1)]
    header = ["tap", "threshold_ps", "model_threshold_ps", "count", "share", "fitted_share"]
    csv = write_csv(arguments.output, "model_cdf", comments, header, rows)

    fig, axis = figure()
    time = np.linspace(0, (model.STAGES + 3) * lsb, 400)
    curve = 0.5 * np.array([math.erfc((t - recovery.mean) / (recovery.rms * np.sqrt(2))) for t in time])
    axis.plot(time * 1e12, curve, color="tab:orange", label=f"fitted Gaussian, {recovery.rms * 1e12:.2f} ps rms")
    axis.plot(firmware * 1e12, share, "o", color="tab:blue", label="counts / N at (i + 1) LSB")
    axis.plot(ladder * 1e12, share, "x", color="tab:gray", label="counts / N at the model's thresholds")
    axis.set_xlabel("lead of cut over ref (ps)")
    axis.set_ylabel("share of cycles with latch i at 1")
    axis.set_title(f"Model CDF, {arguments.rms:g} ps rms in, {recovery.rms * 1e12:.2f} ps out ({error:+.2f} %)",
                   fontsize=10)
    axis.legend(fontsize=8)
    return csv, save(fig, arguments.output, "model_cdf")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="doc", help="folder for the CSV and the PNG")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("mismatch", help="DNL and INL histograms over drawn converters")
    command.add_argument("folder", help="the linearity bench's folder, holding CORNER_sample_N folders")
    command.add_argument("--draws", type=int, default=1000)
    command.add_argument("--seed", type=int, default=model.SEED)
    command.set_defaults(run=mismatch)

    command = commands.add_parser("rms-sweep", help="recovered rms error against input rms")
    command.add_argument("folder", help="a model run folder holding blocks.csv and model.csv")
    command.add_argument("--first", type=float, default=5.0, help="ps")
    command.add_argument("--last", type=float, default=40.0, help="ps")
    command.add_argument("--step", type=float, default=2.5, help="ps")
    command.add_argument("--seeds", type=int, default=10)
    command.set_defaults(run=rms_sweep)

    command = commands.add_parser("cdf", help="counts / N against threshold with the fitted Gaussian")
    command.add_argument("folder", help="a model run folder holding blocks.csv and model.csv")
    command.add_argument("--rms", type=float, default=model.LEAD_RMS * 1e12, help="ps")
    command.add_argument("--seed", type=int, default=model.SEED)
    command.set_defaults(run=cdf)

    arguments = parser.parse_args(argv)
    try:
        written = arguments.run(arguments)
    except MeasurementError as error:
        print(f"{arguments.command}: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
