"""The model bench: block runs at one corner, the real-number model, one transistor episode.

Run from the project root as a signoff command bench, `python3 -m escli.model`. Each block run is
one of the project's own decks with signoff's header and netlist of the corner in front, so the
model's figures come from the same transistors that the rest of the run judges. Figures are
printed as "name = value"; any failed run, missing figure or garbled line exits non-zero.
"""

import argparse
import math
import os
import re
import subprocess
import sys

from . import post, spicedata
from .signals import SignalError
from .thresholds import TrialError

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = ["rtl/escli_sequencer.sv", "rtl/escli_aon.sv", "model/escli_model.sv",
                 "model/escli_model_run.sv"]

# block runs and the figures each must print
BLOCK_RUNS = {
    "thresholds": ("benches/thresholds.sp", []),
    "timers": ("benches/timers.sp", ["window_us", "ontime_us", "ontime_max_us"]),
    "power_stage": ("benches/power_stage.sp", ["ps_ron_ohm", "ps_freewheel_v", "ps_vfl_charge_pc"]),
    "idle": ("benches/idle.sp", ["reservoir_static_nw", "vdd_static_nw", "reservoir_sample_pj",
                                 "vdd_sample_pj"]),
}
EPISODE_DECK = "benches/episode.sp"
IDLE_RESERVOIR_V = 8.5

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ModelError(ValueError):
    pass


def read_figures(text, source):
    """Every "name = number" line of a log, as a dict; a value that is no number raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{source}: {name} is not a number ({value!r})") from None
        if math.isnan(number) or math.isinf(number):
            raise ModelError(f"{source}: {name} is {value}")
        figures[name] = number
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def kit_subckts(library_text, names):
    """The kit's subcircuit definitions of the given cells, in the library's order."""
    wanted = {name.lower() for name in names}
    blocks, found, keep = [], set(), False
    for line in library_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() in wanted
            if keep:
                found.add(words[1].lower())
        if keep:
            blocks.append(line)
            if words and words[0].lower() == ".ends":
                keep = False
    missing = wanted - found
    if missing:
        raise ModelError(f"the kit library has no {', '.join(sorted(missing))}")
    return "\n".join(blocks) + "\n"


def defined_subckts(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.split() and line.split()[0].lower() == ".subckt" and len(line.split()) > 1}


def used_kit_cells(text):
    cells = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            for word in words[1:]:
                if word.lower().startswith("sky130_fd_sc_hd__"):
                    cells.add(word.lower())
    return cells


def compose_deck(deck_text, header, netlist, root, netlist_text, library_text):
    """A block deck with the corner's header and netlist in front and $ROOT resolved.

    The kit cells that the bench itself places (input buffers, tie cells, the top level's AND)
    are not in signoff's netlist, which holds only the listed blocks, so their kit
    definitions are added.
    """
    lines = deck_text.splitlines()
    if not lines:
        raise ModelError("empty deck")
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    included = ""
    for path in re.findall(r"^\s*\.include\s+(\S+)", body, flags=re.MULTILINE | re.IGNORECASE):
        if not os.path.isfile(path):
            raise ModelError(f"the deck includes {path}, which is missing")
        with open(path) as handle:
            included += handle.read() + "\n"
    defined = defined_subckts(netlist_text + included + body)
    wanted = used_kit_cells(netlist_text + included + body) - defined
    kit = kit_subckts(library_text, wanted) if wanted else ""
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", kit, body, ""])


def run_ngspice(folder):
    with open(os.path.join(folder, "run.log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)


def finish(process, folder, name):
    if process.wait() != 0:
        raise ModelError(f"{name}: ngspice exited with {process.returncode}, see {folder}/run.log")
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    # The episode deck ends its run with a stop condition, which ngspice reports as an
    # interrupted simulation, so only its error lines void a run.
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise ModelError(f"{name}: {line.strip()}")
    return read_figures(text, f"{name}/run.log")


def model_arguments(blocks):
    """Plusargs of the model from the block figures; a figure with the wrong sign raises."""
    upper, lower = need(blocks["thresholds"], ["upper_v", "lower_v"], "thresholds")
    window, ontime, ontime_max = need(blocks["timers"], BLOCK_RUNS["timers"][1], "timers")
    resistance, freewheel, gate = need(blocks["power_stage"], BLOCK_RUNS["power_stage"][1],
                                       "power_stage")
    res_static, vdd_static, res_sample, vdd_sample = need(blocks["idle"], BLOCK_RUNS["idle"][1],
                                                          "idle")
    if freewheel >= 0:
        raise ModelError(f"power_stage: the freewheel drop reads {freewheel} V, LX must go below ground")
    for name, value in (("window_us", window), ("ontime_us", ontime), ("ontime_max_us", ontime_max),
                        ("ps_ron_ohm", resistance), ("reservoir_static_nw", res_static),
                        ("reservoir_sample_pj", res_sample), ("vdd_sample_pj", vdd_sample)):
        if value <= 0:
            raise ModelError(f"{name} reads {value}, it must be positive")
    if not upper > lower > 0:
        raise ModelError(f"thresholds read {upper} and {lower} V")
    # a sample takes charge from the reservoir, res_sample_pc at the idle level
    return {
        "upper_v": upper,
        "lower_v": lower,
        "window_us": window,
        "ontime_us": ontime,
        "ontime_max_us": ontime_max,
        "switch_ohm": resistance,
        "freewheel_v": -freewheel,
        "gate_pc": gate,
        "idle_level_v": IDLE_RESERVOIR_V,
        "res_static_na": res_static / IDLE_RESERVOIR_V,
        "res_sample_pc": res_sample / IDLE_RESERVOIR_V,
        "vdd_static_nw": vdd_static,
        "vdd_sample_pj": vdd_sample,
    }


def energy_error_pct(model_nj, transistor_nj):
    if transistor_nj <= 0:
        raise ModelError(f"the transistor episode delivered {transistor_nj} nJ")
    return 100 * abs(model_nj - transistor_nj) / transistor_nj


def run_model(folder, root, arguments, mode, trace=None):
    binary = os.path.join(folder, "escli_model.vvp")
    if not os.path.isfile(binary):
        sources = [os.path.join(root, path) for path in MODEL_SOURCES]
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "escli_model_run"]
                                  + sources, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise ModelError(f"iverilog: {compiled.stderr.strip()}")
    command = ["vvp", "-n", binary, f"+mode={mode}"]
    command += [f"+{name}={value:.9g}" for name, value in arguments.items()]
    if trace:
        command.append(f"+trace={trace}")
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, f"model_{mode}.log"), "w") as log:
        log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model's {mode} run failed, see {folder}/model_{mode}.log")
    return read_figures(result.stdout, f"model_{mode}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escli.model")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--root", default=os.getcwd())
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist", "vdd"):
        if getattr(args, name) is None:
            parser.error(f"no {name}: run under signoff or give --{name}")
    root = os.path.abspath(args.root)
    kit_path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS)

    try:
        with open(args.netlist) as handle:
            netlist_text = handle.read()
        with open(kit_path) as handle:
            library_text = handle.read()

        def start(name, deck):
            folder = os.path.join(args.dir, name)
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(root, deck)) as handle:
                text = compose_deck(handle.read(), args.header, args.netlist, root, netlist_text,
                                    library_text)
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write(text)
            return folder, run_ngspice(folder)

        # The episode is the long run, so it goes alongside the block runs. A failed block run
        # stops it, since nothing would read it.
        episode_folder, episode_process = start("episode", EPISODE_DECK)
        try:
            blocks = {}
            for name, (deck, names) in BLOCK_RUNS.items():
                folder, process = start(name, deck)
                blocks[name] = finish(process, folder, name)
                need(blocks[name], names, name)
            blocks["thresholds"].update(post.threshold_figures(
                os.path.join(args.dir, "thresholds"), args.vdd))
        except BaseException:
            episode_process.kill()
            episode_process.wait()
            raise
        finish(episode_process, episode_folder, "episode")
        episode = post.episode_figures(episode_folder, args.vdd, 10e-9, 100e-9, 5.7)

        arguments = model_arguments(blocks)
        model_episode = run_model(args.dir, root, arguments, "episode")
        second = run_model(args.dir, root, arguments, "second", os.path.join(args.dir, "second.csv"))

        (transistor_nj,) = need(episode, ["buffer_nj"], "episode")
        (model_nj,) = need(model_episode, ["episode_buffer_nj"], "model_episode.log")
        error = energy_error_pct(model_nj, transistor_nj)
    except (OSError, ModelError, spicedata.DataError, SignalError, TrialError) as failure:
        print(f"escli.model: {failure}", file=sys.stderr)
        return 1

    print(f"energy_error_pct = {error:.6g}")
    print(f"transistor_episode_nj = {transistor_nj:.6g}")
    print(f"transistor_episode_shots = {episode['shots']:.6g}")
    print(f"transistor_vres_end_v = {episode['vres_end_v']:.6g}")
    print(f"transistor_efficiency_pct = {episode['efficiency_pct']:.6g}")
    for name, value in model_episode.items():
        print(f"model_{name} = {value:.6g}")
    for name, value in second.items():
        print(f"{name} = {value:.6g}")
    for name, value in arguments.items():
        print(f"param_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
