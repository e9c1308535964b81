# ============================================================================
# order.py  order bench: blocks and macro on transistors, cascade model
# ============================================================================
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import model, states
from .sdata import MeasurementError, print_figure, run_folder, worst_of

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("order_blocks", "order_chain")
OUTPUTS = ("bit*_state*.txt", "stage.txt", "state*_*.txt", "ranking.csv")
TIMEOUT_S = 1500

# ngspice reports a failed analysis in its log and can still exit 0
FAILURE = re.compile(r"error|aborted|singular|too small|no convergence", re.IGNORECASE)

FIGURES = ("rms_phase_err_deg", "peak_phase_err_deg", "amp_var_db", "s11_max_db", "s22_max_db", "s21_min_db")


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise MeasurementError(f"{name} does not name a file")
    return value


def write_deck(folder, name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    text = text.replace("$SIGNOFF_HEADER", environment("SIGNOFF_HEADER"))
    text = text.replace("$SIGNOFF_NETLIST", environment("SIGNOFF_NETLIST"))
    text = text.replace("$ROOT", str(ROOT))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def clear_outputs(folder):
    """Remove what an earlier run left, so that every figure comes from this run's decks."""
    for pattern in OUTPUTS:
        for path in Path(folder).glob(pattern):
            path.unlink()


def run_deck(deck, timeout=TIMEOUT_S):
    """ngspice in batch on a deck in its own folder; the log beside it."""
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{deck.name} ran past {timeout} s") from None
    if result.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exit status {result.returncode}, log in {log}")
    return log


def simulate(folder, name):
    check_log(run_deck(write_deck(folder, name)))


def check_log(log):
    failures = [line.strip() for line in Path(log).read_text().splitlines() if FAILURE.search(line)]
    if failures:
        raise MeasurementError(f"{Path(log).name}: {failures[0]}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def agreement(model_by_sign, chain_by_sign):
    """Larger difference of RMS phase error between model and transistors over the source signs.

    Every switch of the macro follows the source's sign, so each sign is compared on its own.
    """
    return max(abs(model_by_sign[sign]["rms_phase_err_deg"] - chain_by_sign[sign]["rms_phase_err_deg"])
               for sign in model.MODES)


def bench_figures(folder):
    """Model and transistor figures, the agreement between them and the ranking."""
    blocks = model.read_blocks(folder)
    model_by_sign = {sign: model.sign_figures(blocks, sign) for sign in model.MODES}
    chain_by_sign = {sign: states.sign_figures(folder, sign) for sign in model.MODES}
    agree = agreement(model_by_sign, chain_by_sign)

    worst = model.modes_worst(blocks)
    rows = model.rank_all(blocks)
    figures = {}
    for source, by_sign in (("model", model_by_sign), ("chain", chain_by_sign)):
        for sign in model.MODES:
            figures[f"{source}_rms_{sign}_deg"] = by_sign[sign]["rms_phase_err_deg"]
        for name, value in worst_of(by_sign.values(), least=("s21_min_db",)).items():
            figures[f"{source}_{name}"] = value
    figures["rms_modes_worst_deg"] = worst["rms_phase_err_deg"]
    figures["amp_var_modes_worst_db"] = worst["amp_var_db"]
    figures["chosen_rank"] = model.chosen_rank(rows)
    figures["agree_deg"] = agree
    return figures, rows


def main():
    start = time.monotonic()
    try:
        folder = run_folder()
        clear_outputs(folder)
        for name in DECKS:
            simulate(folder, name)
        figures, rows = bench_figures(folder)
        model.write_ranking(folder / model.RANKING_FILE, rows)
    except MeasurementError as error:
        print(f"order: {error}", file=sys.stderr)
        return 1
    print(model.format_ranking(rows), file=sys.stderr)
    print(f"order: {time.monotonic() - start:.0f} s", file=sys.stderr)
    for name in figures:
        print_figure(name, figures[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
