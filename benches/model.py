import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from quosam import MeasurementError, crossing, read_wrdata
from quosam.bench import DECKS, ROOT, Corner, emit
from quosam.chain import chain_staircase, tap_levels
from quosam.model import (agreement_db, fit_law, fit_preamp, parameter_file, read_model_output)
from quosam.spice import read_probes

from benches.noise import chain_groups, chain_noise, comparator_inputs, comparator_noise
from benches.offsets import comparator_offset

# Zero, then 2 dB steps from 10 to 400 mV peak. The law is fitted from 20 mV up, where the
# detector output is well above the settling error of its average.
LEVELS = [0.0] + [10.0 * 10 ** (step / 10) for step in range(17)]
FIT_FROM_MV = 19.9
PRBS_RATE = 1.25e9
SOURCES = ["rtl/quosam_logic.sv", "rtl/quosam_model.sv", "tb/quosam_model_sweep.sv"]


def law(corner, waveform):
    """Zero-input detector output, and the detector law's gain and knee, from one staircase."""
    if waveform == "sine":
        chain, detector = chain_staircase(corner, "law_sine", LEVELS, detector=True)
    else:
        chain, detector = chain_staircase(corner, "law_prbs7", LEVELS, frequency=PRBS_RATE,
                                          waveform="prbs7", detector=True)
    zero = detector[0]
    fitted = [index for index, level in enumerate(LEVELS) if level >= FIT_FROM_MV]
    gain, knee = fit_law([LEVELS[index] for index in fitted],
                         [detector[index] for index in fitted], zero)
    lines = [f"{waveform}: {level:7.2f} mV in, detector {value:8.3f} mV, chain {output:8.3f} mV"
             for level, value, output in zip(LEVELS, detector, chain)]
    return chain, zero, gain, knee, lines


def transistor_threshold(chain, tap):
    """Amplitude where the transistor chain crosses a tap pair, in log amplitude and log output."""
    levels = LEVELS[1:]
    outputs = chain[1:]
    if min(outputs) <= 0:
        raise MeasurementError("chain output not positive")
    logs = [math.log(value) for value in outputs]
    return crossing(levels, logs, math.log(tap))


def preamp(corner):
    corner.run_deck("preamp_transfer", "preamp_transfer.sp")
    data = read_wrdata(corner.place("preamp_transfer") / "transfer.txt", ["out"])
    inputs = [value * 1e3 for value in data[next(iter(data))]]
    outputs = [value * 1e3 for value in data["out"]]
    return fit_preamp(inputs, outputs)


def run_model(corner, values):
    folder = corner.place("model")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.svh").write_text(parameter_file(values))
    compiled = folder / "model.vvp"
    sources = [str(ROOT / source) for source in SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "quosam_model_sweep",
                           "-o", str(compiled)] + sources, capture_output=True, text=True,
                          timeout=120)
    if done.returncode != 0:
        raise MeasurementError(f"iverilog: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "model done" not in done.stdout:
        raise MeasurementError(f"model run failed, see {folder / 'model.log'}")
    print(done.stdout.strip())
    return read_model_output(done.stdout)


def main():
    corner = Corner()

    # BLOCKS AT THIS CORNER
    # The two staircases go two at a time, to shorten the bench.
    with ThreadPoolExecutor(max_workers=2) as pool:
        laws = [pool.submit(law, corner, waveform) for waveform in ("sine", "prbs7")]
        sine_chain, zero, sine_gain, sine_knee, sine_lines = laws[0].result()
        prbs_chain, _, prbs_gain, prbs_knee, prbs_lines = laws[1].result()
    print("\n".join(sine_lines + prbs_lines))
    preamp_gain, preamp_limit = preamp(corner)
    taps = tap_levels(corner, "taps")
    probes = read_probes(DECKS / "probes.inc")
    chain_power, _, common = chain_noise(corner, chain_groups(probes))
    comparator_powers, _ = comparator_noise(corner, common, comparator_inputs(probes))
    chain_rms = math.sqrt(chain_power)
    comparator_rms = math.sqrt(sum(comparator_powers.values()))
    offset = comparator_offset(corner, common, "comparator")

    # MODEL
    values = {"DETECTOR_ZERO_MV": zero, "SINE_GAIN": sine_gain, "SINE_KNEE_MV": sine_knee,
              "PRBS_GAIN": prbs_gain, "PRBS_KNEE_MV": prbs_knee, "PREAMP_GAIN": preamp_gain,
              "PREAMP_LIMIT_MV": preamp_limit, "OFFSET_MV": offset,
              "NOISE_MV": math.hypot(chain_rms, comparator_rms) * 1e3}
    values.update({f"PAIR{k}": tap for k, tap in enumerate(taps)})
    for name, value in values.items():
        print(f"parameter {name} = {value:.6g}")
    model, sweeps = run_model(corner, values)

    # TRANSISTOR THRESHOLDS OF THE SAME RUN
    transistors = {"h_sine": transistor_threshold(sine_chain, taps[0]),
                   "l_sine": transistor_threshold(sine_chain, taps[3]),
                   "h_prbs7": transistor_threshold(prbs_chain, taps[0]),
                   "l_prbs7": transistor_threshold(prbs_chain, taps[3])}
    for name, value in transistors.items():
        print(f"code 1 {name}: model {model[name]:.2f} mV, transistors {value:.2f} mV, "
              f"{20 * math.log10(model[name] / value):+.2f} dB")

    code1 = ("h_sine", "l_sine")
    emit("agreement_db", agreement_db({name: model[name] for name in code1},
                                      {name: transistors[name] for name in code1}))
    emit("code1_h_mv", model["h_sine"])
    emit("code1_l_mv", model["l_sine"])
    emit("sweep_errors", sum(sweeps.values()))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.TimeoutExpired) as reason:
        print(f"model: {reason}", file=sys.stderr)
        sys.exit(1)
