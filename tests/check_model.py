"""Compiled model against its equation"""

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import vco  # noqa: E402
from meas.post import SETTLED_WINDOW  # noqa: E402
from model import fit  # noqa: E402

SOURCE = Path("model/snavel_vco.va")
CARD = Path("tests/cases/model_tt.mod")
FOLDER = Path("build/model")
RUNS = FOLDER / "check"
TUNES = [0.1, 0.6, 1.1]
TEMPERATURES = [0.0, 27.0, 105.0]
FREQUENCY_PPM = 100.0
PEAK_PCT = 1.0

DECK = """* Snavel model check at {temperature:g} C
.include {card}
.temp {temperature:g}
* tolerance of the sign-off runs, as ngspice's default leaves 0.1 % of Newton error on the peak
.options reltol=1e-4

Vsup vdd 0 1.2
Iref 0 iref 250u
Vtune vt 0 0.6
Vbit0 b0 0 0
Vbit1 b1 0 0
Ndut vdd 0 vt b0 b1 iref outp outn snavel_vco_fit

.control
set num_threads=1
pre_osdi {osdi}
set wr_vecnames
set wr_singlescale
save v(outp) v(outn)
let supply = @vsup[dc]
foreach code 0 1 2 3
  let bit0 = $code % 2
  let bit1 = floor($code / 2)
  alter vbit0 dc = bit0 * supply
  alter vbit1 dc = bit1 * supply
  foreach tune {tunes}
    alter vtune dc = $tune
    tran 1p 30n 0 3p
    let vbuf = v(outp) - v(outn)
    wrdata {runs}/t{temperature:g}_c{{$code}}_v{{$tune}}.dat vbuf
    destroy
  end
end
.endc
.end
"""


class CheckError(Exception):
    pass


def compile_model():
    target = FOLDER / "snavel_vco.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise CheckError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    return target


def simulate(temperature, osdi):
    """Run every code and tune at one temperature, failing on any ngspice error."""
    deck = RUNS / f"t{temperature:g}.sp"
    deck.write_text(DECK.format(temperature=temperature, card=CARD, osdi=osdi, runs=RUNS,
                                tunes=" ".join(f"{tune:g}" for tune in TUNES)))
    for old in RUNS.glob(f"t{temperature:g}_c*.dat"):
        old.unlink()
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    log = RUNS / f"t{temperature:g}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b|timestep too small|aborted|can't find", result.stdout + result.stderr):
        raise CheckError(f"ngspice failed on {deck}; see {log}")


def measure(temperature, code, tune):
    wave = vco.load(RUNS / f"t{temperature:g}_c{code}_v{tune:g}.dat")
    start, stop = SETTLED_WINDOW
    frequency = vco.frequency(wave["time"], wave["vbuf"], start, stop)
    peak = float(vco.cycle_peaks(wave["time"], wave["vbuf"], start, stop).mean())
    return frequency, peak


def check_point(coefficients, temperature, code, tune):
    """Print one point against the equation and the card, and return its misses."""
    frequency, peak = measure(temperature, code, tune)
    equation = fit.frequency(coefficients, code, tune, temperature)
    amplitude = coefficients[f"amp{code}"]
    frequency_error = (frequency / equation - 1) * 1e6
    peak_error = (peak / amplitude - 1) * 100
    print(f"code {code}, VT {tune:g} V, {temperature:g} C: model {frequency / 1e9:.6f} GHz, "
          f"equation {equation / 1e9:.6f} GHz, {frequency_error:+.1f} ppm; "
          f"peak {peak * 1e3:.2f} mV, card {amplitude * 1e3:.2f} mV, {peak_error:+.3f} %", flush=True)
    misses = 0
    if abs(frequency_error) > FREQUENCY_PPM:
        print(f"  MISS: frequency off the equation by {frequency_error:+.1f} ppm (limit {FREQUENCY_PPM:g} ppm)")
        misses += 1
    if abs(peak_error) > PEAK_PCT:
        print(f"  MISS: peak off the card by {peak_error:+.3f} % (limit {PEAK_PCT:g} %)")
        misses += 1
    return misses


def main():
    began = time.monotonic()
    for path in (SOURCE, CARD):
        if not path.is_file():
            print(f"check-model: {path} is missing")
            return 1
    RUNS.mkdir(parents=True, exist_ok=True)
    misses = 0
    try:
        coefficients = fit.read_card(CARD)
        osdi = compile_model()
        print(f"compiled {SOURCE} into {osdi}", flush=True)

        # Two decks at a time, each on one thread
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = pool.map(lambda temperature: simulate(temperature, osdi), TEMPERATURES)
            for temperature, _ in zip(TEMPERATURES, runs):
                for code in fit.CODES:
                    for tune in TUNES:
                        misses += check_point(coefficients, temperature, code, tune)
    except (CheckError, vco.MeasureError, fit.FitError, OSError) as error:
        print(f"check-model: {error}")
        return 1

    points = len(TEMPERATURES) * len(fit.CODES) * len(TUNES)
    verdict = "FAIL" if misses else "PASS"
    print(f"check-model {verdict}: {misses} misses over {points} points in {time.monotonic() - began:.1f} s")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
