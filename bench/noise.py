#!/usr/bin/env python3
"""In-band input-referred noise of integrator 1, an estimate: OTA1 and switch noise from .noise in the
reset and integrate configurations, combined as the correlated-double-sampling difference of the two
samples and folded into the band, plus the sampled kT/C of the summing node S1."""

import os
import subprocess
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
OSR = 256
MODES = {"fast": (1.024e6, 0), "slow": (256e3, 1)}
# time from S_U1 opening (end of p1) to S_R1 opening (end of p3): T/2 plus t_d
DELAY_CYCLES = 0.5 + 0.15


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
xota vdd 0 vcm n o ib_ota1 ota
xugr vdd 0 o n s x p vlo pz pr prb pi pib ib_drv1 ugr
xcaps top s o x p x s n caps1
xcs2 o vlo cap_cmim w=25.8u l=25.8u
vrp refp 0 1.0
rrp refp vrefp 20
vrn refn 0 0.2
rrn refn vrefn 20
vsig sig 0 dc 0.6 ac 0
{loads}
* dc paths for islands that only capacitors hold; noiseless, so they add no kT/C of their own
rdx x vlo 1e18 noisy=0
"""

RESET = """Integrator 1 in reset (p1), noise at the OTA input node
{common}
vpz pz 0 {vdd}
vpr pr 0 {vdd}
vprb prb 0 0
vpi pi 0 0
vpib pib 0 {vdd}
* input switch on: source and switch resistance, noiseless because kT/C of S1 is counted apart
rtop top sig 10.5k noisy=0
.control
set num_threads=1
op
noise v(n) vsig dec 40 1 2g
setplot noise1
wrdata reset.txt onoise_spectrum
.endc
.end
"""

INTEGRATE = """Integrator 1 in integrate (p2), noise across C_S1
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
rdo o n 1e18 noisy=0
rds s vlo 1e18 noisy=0
.control
set num_threads=1
op
noise v(s,top) vsig dec 40 1 2g
setplot noise1
wrdata integrate.txt onoise_spectrum
.endc
.end
"""

CAPACITANCE = """Capacitance of S1 as S_Z1 opens, and of C_S1 alone
{common}
vpz pz 0 0
vpr pr 0 {vdd}
vprb prb 0 0
vpi pi 0 0
vpib pib 0 {vdd}
rtop top sig 10.5k noisy=0
rds s vlo 1e18 noisy=0
iinj 0 s dc 0 ac 1
xalone ta tb ia ib la lb ca cb caps1
vta ta 0 dc 0 ac 1
vtb tb 0 0
ria ia 0 1
rib ib 0 1
rla la 0 1
rlb lb 0 1
rca ca 0 1
rcb cb 0 1
.control
set num_threads=1
ac lin 1 100k 100k
let reactance = imag(v(s))
let charging = imag(i(vtb))
let c_node = -1/(2*3.14159265358979*1e5*reactance)
let c_sample = charging/(2*3.14159265358979*1e5)
echo c_node = $&c_node
echo c_sample = $&c_sample
.endc
.end
"""


def local_loads(path):
    """The modulator's estimated loads of integrator 1, renamed to the nodes of these decks."""
    lines = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 4 and not line.startswith("*"):
                node = fields[1].replace("xdut.xi1.", "").replace("xdut.o1", "o")
                lines.append(f"{fields[0]} {node} {fields[2]} {fields[3]}")
    if not lines:
        raise OSError(f"no loads in {path}")
    return "\n".join(lines)


def run(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    failed = any(line.lstrip().startswith("Error") for line in (result.stdout + result.stderr).splitlines())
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
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1])
    raise NoiseError(f"{name} was not printed")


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
    transfers; their correlation is taken as full with a phase of 2 pi f delay. Below fs/8 both
    configurations pass the OTA input noise at unit gain, and their stationary spectra part only
    through the leakage of the open switches, which a circuit clocked at fs never sees, so the
    first spectrum stands for both there."""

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


def kt_over_c(temperature_c, node, sample):
    """Input-referred variance of the charge sampled on S1: k T C_node / C_S1^2."""
    if node <= 0 or sample <= 0:
        raise NoiseError("capacitance not positive")
    return BOLTZMANN * (temperature_c + 273.15) * node / sample ** 2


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
        loads = local_loads(os.path.join(os.getcwd(), "bench", "loads_integrator1.inc"))
    except OSError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    try:
        for mode, (sample_rate, slow) in MODES.items():
            common = COMMON.format(header=header, netlist=netlist, vdd=vdd, slowlevel=slow * vdd,
                                   loads=loads)
            tag = dict(common=common, vdd=vdd)
            run(folder, f"reset_{mode}", RESET.format(**tag))
            run(folder, f"integrate_{mode}", INTEGRATE.format(**tag))
            printed = run(folder, f"capacitance_{mode}", CAPACITANCE.format(**tag))
            node, sample = figure(printed, "c_node"), figure(printed, "c_sample")
            frequency, first = read_spectrum(os.path.join(folder, "reset.txt"))
            frequency_2, second = read_spectrum(os.path.join(folder, "integrate.txt"))
            if not np.allclose(frequency, frequency_2):
                raise NoiseError("the two sweeps differ in frequency")
            bandwidth = sample_rate / (2 * OSR)
            ota = cds_in_band(frequency, first, second, sample_rate, bandwidth,
                              DELAY_CYCLES / sample_rate)
            sampled = kt_over_c(temperature, node, sample) / OSR
            total = np.sqrt(ota + sampled)
            print(f"ota_{mode}_uv = {1e6 * np.sqrt(ota):.4f}")
            print(f"ktc_{mode}_uv = {1e6 * np.sqrt(sampled):.4f}")
            print(f"cs1_{mode}_pf = {1e12 * sample:.4f}")
            print(f"s1node_{mode}_pf = {1e12 * node:.4f}")
            print(f"vn_{mode}_uv = {1e6 * total:.4f}")
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
