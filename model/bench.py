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


def run_deck(name, params):
    """Run model/NAME.spice on the corner's header and netlist; return its printed values."""
    folder = Path(setting("DIR"))
    includes = [setting("HEADER"), setting("NETLIST")]
    lines = [f"Model block deck {name}", *(f'.include "{path}"' for path in includes),
             f'.include "{MODEL / (name + ".spice")}"', *(f".param {key}={value}" for key, value in params.items()), ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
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
    decks = {name: run_deck(name, conditions(sensor_pf)) for name in ("gain", "slew", "loop", "injection")}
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

    show_parameters(p)
    show("code", code)
    for term in ("charge", "reset", "gain", "settling", "offset", "injection"):
        show(f"model_{term}_mv", 1000 * getattr(model, f"{term}_v"))
    show("model_step_v", model.total_v)
    show("transistor_step_v", transistor)
    show("step_error_pct", error)


def mc_bench():
    p, _ = block_decks(channel.TRIM_SENSOR_PF)
    residuals = channel.monte_carlo(p, DRAWS, SEED)
    figures = {
        "code_nominal": channel.trim(p)[0],
        "comparator_mean_mv": channel.COMPARATOR_MEAN_MV,
        "comparator_sigma_mv": channel.COMPARATOR_SIGMA_MV,
        "opamp_offset_sigma_mv": channel.OPAMP_OFFSET_SIGMA_MV,
        "injection_sigma_mv": channel.INJECTION_SIGMA_MV,
        "output_noise_mv": channel.output_noise_mv(p, channel.TRIM_SENSOR_PF),
        "residual_mean_mv": statistics.fmean(residuals),
        "residual_worst_mv": channel.worst(residuals),
        "yield_pct": channel.yield_pct(residuals),
    }
    show_parameters(p)
    for name, value in figures.items():
        show(name, value)


def injection_bench():
    values = run_deck("injection", conditions(channel.TRIM_SENSOR_PF))
    for name in ("offset_mv", "injection_mv"):
        show(name, channel.need(values, "injection", name))


BENCHES = {"model": model_bench, "mc": mc_bench, "injection": injection_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: bench.py {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[1]]()
    except (BenchError, channel.ModelError, OSError) as error:
        sys.exit(f"model bench {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
