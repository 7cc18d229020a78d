import dataclasses
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
DRAWS = 1000
SEED = 1
# Mismatch samples that the mc bench simulates for its spreads, each on its own seed.
SPREAD_SEEDS = range(1001, 1013)
COMPARATOR_DECK = ROOT / "benches" / "comparator_decide.sp"

# Lines of an ngspice log that void its figures. A failed measure is one of them.
TROUBLE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                     r"undefined parameter|unable to open|cannot open|failed!|no such vector|too (few|many) parameters|"
                     r"warning from checkvalid|(upper|lower) limit|ic on non-existent node", re.I)


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set, so this does not run under signoff")
    return value


def mismatch_header(seed):
    """The corner's header with the kit's mismatch switched on and the seed given."""
    text = Path(setting("HEADER")).read_text()
    if text.count(".param MC_MM_SWITCH=0") != 1 or len(re.findall(r"(?m)^\.option seed=\d+", text)) != 1:
        raise BenchError("the sign-off's header has no single mismatch switch and seed to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    path = Path(setting("DIR")) / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def run_deck(name, params, source=None, header=None, tag=""):
    """Run a deck (model/NAME.spice, or the body of a bench deck) on the corner's header and netlist;
    return its printed values."""
    folder = Path(setting("DIR"))
    includes = [header or setting("HEADER"), setting("NETLIST")]
    if source is None:
        body = [f'.include "{MODEL / (name + ".spice")}"']
    else:
        # a bench deck's title line and .end are left out
        body = [line for line in Path(source).read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    lines = [f"Model block deck {name}", *(f'.include "{path}"' for path in includes), *body,
             *(f".param {key}={value}" for key, value in params.items()), ".end"]
    deck = folder / f"{name}{tag}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}{tag}.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if done.returncode != 0 or trouble:
        reason = trouble[0] if trouble else f"exit code {done.returncode}"
        raise BenchError(f"the {name} deck failed: {reason}; see {log}")
    return channel.read_values(text)


def conditions(sensor_pf):
    return {"csens": f"{sensor_pf}p", "read_margin": f"{channel.READ_MARGIN_US}u"}


def block_decks(sensor_pf):
    """The model's parameters from its block decks, at the corner and sensor value given."""
    decks = {name: run_deck(name, conditions(sensor_pf)) for name in ("gain", "slew", "loop", "switching", "spread")}
    return channel.parameters(decks, float(setting("VEXC"))), decks


def code_of(values, deck):
    code = channel.need(values, deck, "code")
    if code != int(code) or not 0 <= code < 2 ** channel.CODE_BITS:
        raise BenchError(f"the {deck} deck printed code {code}")
    return int(code)


def show(name, value):
    print(f"{name} = {value:.6g}")


def show_parameters(p):
    for field in channel.SOURCES:
        show(field, getattr(p, field))
    show("coupling_ff", 1000 * channel.coupling_pf(p))
    show("injection_mv", 1000 * channel.injection_v(p))
    show("gain_min_db", 20 * math.log10(min(p.gains)))
    show("gain_max_db", 20 * math.log10(max(p.gains)))


# BENCHES

def model_bench():
    p, decks = block_decks(channel.FULL_SCALE_SENSOR_PF)
    step = run_deck("step", conditions(channel.FULL_SCALE_SENSOR_PF))
    code = code_of(step, "step")
    if code != code_of(decks["loop"], "loop"):
        raise BenchError("the step and loop decks chose different codes")
    model = channel.output_step(p, channel.FULL_SCALE_SENSOR_PF, code)
    transistor = channel.need(step, "step", "transistor_step_v")
    error = channel.step_error_pct(model.total_v, transistor)

    # a figure the model was not built from: the untrimmed output at the trim sensor value, with
    # the switches' charge taken at that sensor value too
    untrimmed = run_deck("code16", conditions(channel.TRIM_SENSOR_PF))
    untrimmed_transistor = channel.need(untrimmed, "code16", "code16_step_v")
    switching = run_deck("switching", conditions(channel.TRIM_SENSOR_PF), tag="_trim")
    at_trim = dataclasses.replace(p, reset_charge_fc=channel.need(switching, "switching", "reset_charge_fc"))
    untrimmed_model = channel.output_step(at_trim, channel.TRIM_SENSOR_PF, 16).total_v

    show_parameters(p)
    show("code", code)
    for term in ("charge", "reset", "gain", "settling", "offset", "injection"):
        show(f"model_{term}_mv", 1000 * getattr(model, f"{term}_v"))
    show("model_step_v", model.total_v)
    show("transistor_step_v", transistor)
    show("step_error_pct", error)
    show("code16_reset_charge_fc", at_trim.reset_charge_fc)
    show("code16_model_mv", 1000 * untrimmed_model)
    show("code16_transistor_mv", 1000 * untrimmed_transistor)
    show("code16_error_mv", 1000 * abs(untrimmed_model - untrimmed_transistor))


def spread_samples():
    """Offset, reset charge, comparator trip point and replica units over the bench's own seeds."""
    samples = {name: [] for name in ("offset_mv", "reset_charge_fc", "trip_mv", "unit_pf", "plate_pf")}
    for seed in SPREAD_SEEDS:
        header = mismatch_header(seed)
        tag = f"_seed{seed}"
        spread = run_deck("spread", {}, header=header, tag=tag)
        switching = run_deck("switching", conditions(channel.TRIM_SENSOR_PF), header=header, tag=tag)
        comparator = run_deck("comparator", {}, source=COMPARATOR_DECK, header=header, tag=tag)
        samples["offset_mv"].append(channel.need(spread, "spread", "offset_mv"))
        samples["reset_charge_fc"].append(channel.need(switching, "switching", "reset_charge_fc"))
        samples["trip_mv"].append(channel.need(comparator, "comparator", "trip_mv"))
        for index in range(1, 9):
            samples["unit_pf"].append(channel.need(spread, "spread", f"unit_pf_{index}"))
            samples["plate_pf"].append(channel.need(spread, "spread", f"plate_pf_{index}"))
    return samples


def mc_bench():
    p, _ = block_decks(channel.TRIM_SENSOR_PF)
    spreads = channel.spreads_from(spread_samples())
    residuals = channel.monte_carlo(p, DRAWS, SEED, spreads)
    figures = {
        "code_nominal": channel.trim(p)[0],
        "spread_samples": len(SPREAD_SEEDS),
        **{name: getattr(spreads, name) for name in ("offset_sigma_mv", "charge_sigma_fc", "comparator_mean_mv",
                                                   "comparator_sigma_mv")},
        "unit_sigma_pct": 100 * spreads.unit_sigma,
        "plate_sigma_pct": 100 * spreads.plate_sigma,
        "output_noise_mv": channel.output_noise_mv(p, channel.TRIM_SENSOR_PF),
        "residual_mean_mv": statistics.fmean(residuals),
        "residual_worst_mv": channel.worst(residuals),
        "yield_pct": channel.yield_pct(residuals),
    }
    show_parameters(p)
    for name, value in figures.items():
        show(name, value)


BENCHES = {"model": model_bench, "mc": mc_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: bench.py {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[1]]()
    except (BenchError, channel.ModelError, OSError) as error:
        sys.exit(f"model bench {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
