#!/usr/bin/env python3
"""In-band input-referred noise of integrator 1, an estimate from .noise with the CDS transfer."""

import math
import os
import subprocess
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
OSR = 256
MODES = {"fast": (1.024e6, 0), "slow": (256e3, 1)}
# S_U1 opens at the end of p1, S_R1 at the end of p3: T/2 plus t_d, which is 0.15 T in both modes
DELAY_CYCLES = 0.65
# O1 range at 1.1 V, the open-loop gain below which OTA1 is taken as railed, and the level of
# O1 above N1 in the integrate deck
OUTPUT_RANGE = (0.2, 0.9)
MIN_GAIN_DB = 55.0
INTEGRATE_HOLD = 0.24


class NoiseError(Exception):
    pass


COMMON = """\
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vsl slow 0 {slowlevel}
xbias vdd 0 slow ib_ota1 ib_ota2 ib_drv1 ib_drv2 ib_clk vcm vlo vth ready bias
vi2 vdd ib_ota2 0
vd2 vdd ib_drv2 0
vck vdd ib_clk 0

* probe source at the inverting input: it drives OTA1 differentially, so the gain check does not
* read the common-mode gain of a follower
vota n inn dc 0 ac 0
xota vdd 0 vcm inn o ib_ota1 ota1
xugr vdd 0 o n s x p vlo pz pr prb pi pib ib_drv1 ugr sink={sink}
xcaps top s o x p x s n caps1
xload o vlo 0 0 0 0 0 0 0 0 caps2

vrp refp 0 dc 1.0 ac 0
rrp refp vrefp 20
vrn refn 0 0.2
rrn refn vrefn 20
vsig sig 0 dc 0.6 ac 0
{loads}
"""

# inductors give the islands their dc levels and are open at every frequency of the sweep,
# so they neither load the loops nor add noise
RESET = """Integrator 1 as S_U1 opens, end of p1
{common}
vpz pz 0 0
vpr pr 0 {vdd}
vprb prb 0 0
vpi pi 0 0
vpib pib 0 {vdd}
* source and input switch
rtop top sig 10.5k
lds s vlo 1e15
ldx x vlo 1e15
{probe}
.control
set num_threads=1
op
let op_o = v(o)
let op_n = v(n)
echo op_o = $&op_o
echo op_n = $&op_n

* open-loop gain at the operating point, below the dominant pole
alter vota acmag=1
ac lin 1 1k 1k
let gain_db = db(v(o)/(v(vcm) - v(inn)))
echo gain_db = $&gain_db

* X1 floats on C_I1 and C_L1 with every parasitic that stays with it; 10 kHz is above the
* leakage corner of the islands at 70 C
ac lin 1 10k 10k
let lift_ratio = abs(v(o)/v(x)) - 1
echo lift_ratio = $&lift_ratio
alter vota acmag=0
{noise}
rusage time
.endc
.end
"""

# the sample that S_U1 fixes, in volts at the input: N1 through the charge it sets on S1,
# less the top plate (noiseless probe, loads nothing)
RESET_PROBE = "bsample sample 0 v = {scale}*({per_n1}*v(n) - v(top))"
PROBE_SCALE = 1e-3

RESET_NOISE = """
noise v(sample) vsig dec 40 1 2g
setplot previous
wrdata {spectrum} onoise_spectrum

* the share of the source and input switch, for the record
noise v(top) vsig dec 40 1 2g 100000
let top_v2 = onoise_total_rtop^2
echo top_v2 = $&top_v2
"""

INTEGRATE = """Integrator 1 as S_R1 opens, end of p3
{common}
vpz pz 0 0
vpr pr 0 0
vprb prb 0 {vdd}
vpi pi 0 {vdd}
vpib pib 0 0
xsmp vdd 0 sig vrefp vrefn top bit bitb smp ref sampler
vbit bit 0 {vdd}
vbitb bitb 0 0
vsmp smp 0 0
vref ref 0 {vdd}
* o held above n by the middle of y1's range
lno n nq 1e15
vno o nq {hold}
lds s vlo 1e15

* charge that S_R1 freezes in C_I1, less what the X1 side returns at the next join: that part
* reaches the integrator only as a first difference (noiseless probe, loads nothing); scaled
* down, because at full scale the probe stopped source stepping at ss_cold
bsum sum 0 v = {scale}*(v(o) - v(x) - {lift_ratio}*(v(x) - v(p)))

.control
set num_threads=1
op
let op_o = v(o)
let op_n = v(n)
echo op_o = $&op_o
echo op_n = $&op_n

* transfer of the reference, and of N1, onto C_I1, above the leakage corner of the islands
alter vrp acmag=1
ac lin 1 10k 10k
let ref_gain = abs(v(sum)/v(top))
echo ref_gain = $&ref_gain
alter vrp acmag=0
alter vota acmag=1
ac lin 1 10k 10k
let n1_gain = abs(v(sum)/v(n))
echo n1_gain = $&n1_gain
ac lin 1 1k 1k
let gain_db = db(v(o)/(v(vcm) - v(inn)))
echo gain_db = $&gain_db
alter vota acmag=0

noise v(sum) vsig dec 40 1 2g
setplot previous
wrdata {spectrum} onoise_spectrum
rusage time
.endc
.end
"""


def local_loads(path):
    """The modulator's estimated loads of integrator 1 on the nodes of these decks."""
    with open(path) as handle:
        if ".subckt loads1 " not in handle.read():
            raise OSError(f"no loads1 in {path}")
    return f".include {path}\nxloads1 top s n x o p loads1"


def integrator1_sink(text):
    """The sink ratio that integrator 1 gives its ugr instance, read from its subcircuit."""
    inside = False
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "integrator1"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and "ugr" in [w.lower() for w in words]:
            values = [w.split("=", 1)[1] for w in words if w.lower().startswith("sink=")]
            if len(values) != 1:
                raise NoiseError(f"integrator1's ugr instance has no single sink: {line.strip()}")
            try:
                found.append(int(values[0]))
            except ValueError:
                raise NoiseError(f"integrator1's ugr sink is not a whole number: {values[0]}")
    if len(found) != 1:
        raise NoiseError(f"{len(found)} ugr instances with a sink in integrator1, not one")
    return found[0]


def cpu_seconds(text):
    """ngspice's own total of analysis time, or zero where it printed none."""
    found = [line.split("=", 1)[1] for line in text.splitlines()
             if line.startswith("Total analysis time")]
    return float(found[-1]) if found else 0.0


def run(folder, name, text):
    for stale in (".txt", ".log"):
        if os.path.exists(os.path.join(folder, name + stale)):
            os.remove(os.path.join(folder, name + stale))
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    failed = any(line.lstrip().lower().startswith("error") for line in output.splitlines())
    if result.returncode != 0 or failed:
        raise NoiseError(f"ngspice failed on {name}; see {name}.log")
    return result.stdout


def read_spectrum(path):
    """wrdata of onoise_spectrum: frequency and density in V/sqrt(Hz); returns V^2/Hz."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise NoiseError(f"{path}: expected two columns of a noise sweep")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(frequency) > 0)):
        raise NoiseError(f"{path}: unusable noise spectrum")
    return frequency, density ** 2


def figure(text, name):
    found = [line.split("=", 1)[1] for line in text.splitlines()
             if "=" in line and line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise NoiseError(f"{name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise NoiseError(f"{name} is not a number: {found[0].strip()}") from error
    if not math.isfinite(value):
        raise NoiseError(f"{name} is not finite")
    return value


def check_operating_point(text, deck, hold=0.0):
    """OTA1 must sit inside its output range with its designed gain, or its noise means nothing.

    hold is the dc step from N1 to O1 that the deck imposes; an operating point that missed it
    did not converge to the dc solution."""
    output = figure(text, "op_o")
    gain = figure(text, "gain_db")
    low, high = OUTPUT_RANGE
    if not low <= output <= high:
        raise NoiseError(f"{deck}: O1 at {output:.3f} V, outside {low} to {high} V")
    if abs(output - figure(text, "op_n") - hold) > 5e-3:
        raise NoiseError(f"{deck}: O1 is not {hold} V above N1, so the operating point is not a dc one")
    if gain < MIN_GAIN_DB:
        raise NoiseError(f"{deck}: OTA1 gain {gain:.1f} dB, below {MIN_GAIN_DB} dB")
    return output, gain


def interpolate(frequency, density, points):
    """Log-log interpolation; points beyond the sweep are an error, never zero."""
    points = np.atleast_1d(points)
    if points.min() < frequency[0] * 0.999 or points.max() > frequency[-1] * 1.001:
        raise NoiseError("frequency outside the noise sweep")
    floor = np.maximum(density, 1e-60)
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(floor)))


def cds_in_band(frequency, first, second, sample_rate, bandwidth, delay):
    """Power of second(t) - first(t - delay), sampled at sample_rate, that lands in 0..bandwidth.

    first and second are one-sided densities (V^2/Hz) of the same sources seen through two
    transfers, taken as fully correlated with a phase of 2 pi f delay. Every image of the band
    up to the end of the sweep folds in.

    Below fs/8 the first spectrum stands for both. There both configurations pass the slow
    sources (OTA flicker, vcm, bias currents) alike, but the stationary integrate deck also
    integrates the leakage of its floating islands without end, which the reset of every cycle
    bounds to one period, and that would read as a large uncancelled term."""

    def difference(points):
        a = interpolate(frequency, first, points)
        b = np.where(points < sample_rate / 8, a, interpolate(frequency, second, points))
        return a + b - 2.0 * np.sqrt(a * b) * np.cos(2.0 * np.pi * points * delay)

    base = np.linspace(max(frequency[0], bandwidth * 1e-3), bandwidth, 2001)
    total = np.trapezoid(difference(base), base)
    images = np.arange(1, int(frequency[-1] / sample_rate))
    if len(images) < 10:
        raise NoiseError("noise sweep ends below ten sampling images")
    for offset in (-0.5, 0.5):
        total += bandwidth * np.sum(difference(images * sample_rate + offset * bandwidth))
    return total


def sampled_in_band(variance):
    """A white sampled variance spreads evenly to fs/2, so 1/OSR of it lies in the band."""
    if not (math.isfinite(variance) and variance > 0):
        raise NoiseError("sampled variance not positive")
    return variance / OSR


def kt_over_c(temperature_c, capacitance):
    if capacitance <= 0:
        raise NoiseError("capacitance not positive")
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


def referral(integrate, mode):
    """Input volts per unit of the integrate probe, and per volt on N1, from the integrate deck.

    The reference drives the top plate alone, so its transfer onto C_I1 is the signal path."""
    reference = figure(integrate, "ref_gain")
    if not 0 < reference < 1:
        raise NoiseError(f"{mode}: reference transfer {reference} is not a capacitor ratio")
    per_n1 = figure(integrate, "n1_gain") / reference
    if not 0.5 < per_n1 < 3:
        raise NoiseError(f"{mode}: transfers out of range (reference {reference}, N1 {per_n1})")
    return reference, per_n1


def estimate(mode, sample_rate, integrate, reset_spectrum, integrate_spectrum):
    """In-band input-referred power of the difference of the two samples, in V^2."""
    frequency, first = read_spectrum(reset_spectrum)
    first = first / PROBE_SCALE ** 2
    frequency_2, across_ci = read_spectrum(integrate_spectrum)
    if frequency.shape != frequency_2.shape or not np.allclose(frequency, frequency_2):
        raise NoiseError("the two sweeps differ in frequency")
    reference, _ = referral(integrate, mode)
    second = across_ci / reference ** 2
    bandwidth = sample_rate / (2 * OSR)
    delay = DELAY_CYCLES / sample_rate
    corner = sample_rate / 8
    ratio = math.sqrt(interpolate(frequency, second, corner)[0] / interpolate(frequency, first, corner)[0])
    if not 0.8 < ratio < 1.25:
        raise NoiseError(f"{mode}: the samples part by {ratio:.2f} at fs/8, so slow sources would not cancel")
    fast = frequency > corner
    terms = {
        "reset": sampled_in_band(np.trapezoid(first[fast], frequency[fast])),
        "integrate": sampled_in_band(np.trapezoid(second[fast], frequency[fast])),
        "total": cds_in_band(frequency, first, second, sample_rate, bandwidth, delay),
    }
    return terms


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"noise: environment incomplete: {error}", file=sys.stderr)
        return 1
    try:
        loads = local_loads(os.path.join(os.getcwd(), "bench", "loads.inc"))
    except OSError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    cpu = 0.0
    try:
        # integrator 1 is a level of instances, not a cell of the netlist: its file is read as the
        # modulator decks include it
        with open(os.path.join(os.getcwd(), "circuit", "integrator1.spice")) as handle:
            sink = integrator1_sink(handle.read())
        for mode, (sample_rate, slow) in MODES.items():
            common = COMMON.format(header=header, netlist=netlist, vdd=vdd, slowlevel=slow * vdd,
                                   loads=loads, sink=sink)
            spectra = {}
            printed = {}

            # lift ratio and gain first, then the integrate deck that needs the ratio, then
            # the reset noise that needs the referral of N1 from the integrate deck
            name = f"reset_{mode}_ac"
            printed["lift"] = run(folder, name, RESET.format(common=common, vdd=vdd, probe="",
                                                             noise=""))
            lift_ratio = figure(printed["lift"], "lift_ratio")
            if not 0 < lift_ratio < 10:
                raise NoiseError(f"{name}: C_L1/C_I1 of {lift_ratio} is not a capacitor ratio")

            name = f"integrate_{mode}"
            spectra["integrate"] = os.path.join(folder, name + ".txt")
            printed["integrate"] = run(folder, name, INTEGRATE.format(
                common=common, vdd=vdd, spectrum=name + ".txt", lift_ratio=lift_ratio,
                scale=PROBE_SCALE, hold=INTEGRATE_HOLD))
            per_n1 = referral(printed["integrate"], mode)[1]

            name = f"reset_{mode}"
            spectra["reset"] = os.path.join(folder, name + ".txt")
            printed["reset"] = run(folder, name, RESET.format(
                common=common, vdd=vdd, probe=RESET_PROBE.format(per_n1=per_n1, scale=PROBE_SCALE),
                noise=RESET_NOISE.format(spectrum=name + ".txt")))

            for deck, hold in (("reset", 0.0), ("integrate", INTEGRATE_HOLD)):
                output, gain = check_operating_point(printed[deck], f"{deck}_{mode}", hold)
                print(f"o1_{deck}_{mode}_v = {output:.4f}")
                print(f"gain_{deck}_{mode}_db = {gain:.2f}")

            terms = estimate(mode, sample_rate, printed["integrate"], spectra["reset"],
                             spectra["integrate"])
            top = figure(printed["reset"], "top_v2")
            for term in ("reset", "integrate"):
                print(f"{term}_{mode}_uv = {1e6 * math.sqrt(terms[term]):.4f}")
            print(f"top_{mode}_uv = {1e6 * math.sqrt(sampled_in_band(top)):.4f}")
            print(f"top_{mode}_pf = {1e12 * kt_over_c(temperature, 1.0) / top:.4f}")
            print(f"n1_referral_{mode} = {per_n1:.4f}")
            print(f"vn_{mode}_uv = {1e6 * math.sqrt(terms['total']):.4f}")
            cpu += sum(cpu_seconds(text) for text in printed.values())
        print(f"analysis_s = {cpu:.2f}")
    except (NoiseError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
