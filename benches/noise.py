#!/usr/bin/env python3
"""Balcor programmed-current noise bench."""

# ngspice has no periodic noise analysis, so this is an estimate. We hold the
# balance and program steps static at their last Gm level, integrate the noise
# that each loop leaves on the node that is then held (Cb at the end of balance,
# the pixel gate when the scan falls) and add the kT/C that the opening switches
# leave on those capacitors. The two samples are 2 to 6 us apart, so their white
# noise is uncorrelated and adds in power. Flicker noise from 1 kHz up is counted
# in both samples, although they partly cancel it.

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from balcor import noise  # noqa: E402
from balcor.measure import MeasurementError, ktc_current_rms  # noqa: E402

F_LO, F_HI = 1e3, 1e9
POINTS_PER_DECADE = 20

C_CB = 8e-12
C_PIXEL = 0.5e-12
C_CST2 = 20e-12

# Steps for the transconductances
# Each step should move the pixel current by about 2 % of the data current, so the pixel stays
# on at low codes. We size the gate steps from typical transconductances and check the result.
STEP_SHARE = 0.02
GM_MREG_GUESS = 300e-6
GM_SINK_GUESS = 5e-6
LSB = 1e-9

# Noise generators by their flattened names
SCAN_TFT = ("onoise_n.xpanel.nscan",)
BALANCE_SWITCH = ("onoise_n.xcore.xfront.xswbaln.nsg13_hv_nmos", "onoise_n.xcore.xfront.xswbalp.nsg13_hv_pmos")
DEGENERATION = "onoise_n.xcore.xfront.xsense.xrs."
RZ = "onoise_n.xcore.xfront.xsense.xrz."
BYPASS = "onoise_n.xcore.xfront.xsense.xswbyp."
GM = "onoise_n.xcore.xfront.xgm."

# A failed operating point may end in a transient one, which we reject as well.
FAILURES = ("error", "aborted", "too many iterations", "timestep too small", "no convergence",
            "stepping failed", "transient op", "cannot alter")

PHASES = ("pre", "cbpre", "reg", "byp", "ref", "park", "sense", "bal", "prog", "trim", "gm_c", "gm_m", "gm_f")

CORE = """xcore vdda 0 ibias vcol vpre nc nc ns ns dl rego rego
+ trim0 trim1 trim2 trim3 trim4 trim5 h_pre h_pre_b h_cbpre h_cbpre_b
+ h_reg h_reg_b h_byp h_byp_b h_ref h_ref_b h_park h_park_b h_sense h_sense_b
+ h_bal h_bal_b h_prog h_prog_b h_trim h_trim_b h_gm_c h_gm_c_b h_gm_m h_gm_m_b
+ h_gm_f h_gm_f_b h_upper h_upper_b h_bits0 h_bits0_b h_bits1 h_bits1_b h_bits2 h_bits2_b
+ h_bits3 h_bits3_b h_bits4 h_bits4_b h_bits5 h_bits5_b h_bits6 h_bits6_b h_bits7 h_bits7_b
+ h_bits8 h_bits8_b h_bits9 h_bits9_b
+ balcor_core"""


class BenchError(RuntimeError):
    """A run that failed or left nothing to measure."""


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}", "").strip()
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name} is not a number: {value!r}") from None


def path_setting(name):
    value = os.environ.get(f"SIGNOFF_{name}", "").strip()
    if not value or not Path(value).exists():
        raise BenchError(f"SIGNOFF_{name} names no file or folder: {value!r}")
    return Path(value)


# Deck

def phase_lines(on, vdd):
    lines = []
    for phase in PHASES:
        level = 1 if phase in on else 0
        lines += [f"alter vh_{phase} dc = {vdd * level}", f"alter vh_{phase}_b dc = {vdd * (1 - level)}"]
    return lines


def bit_lines(code, vdd):
    lines = []
    for bit in range(10):
        level = (code >> bit) & 1
        lines += [f"alter vh_bits{bit} dc = {vdd * level}", f"alter vh_bits{bit}_b dc = {vdd * (1 - level)}"]
    return lines


def write_op(name, vectors):
    lets = [f"let {alias} = {expression}" for alias, expression in vectors]
    return ["op", *lets, f"write {name}.raw {' '.join(alias for alias, _ in vectors)}"]


def write_noise(name, output):
    # The summary count of 1 makes ngspice keep each generator's density, not only the total.
    return [f"noise {output} ins dec {POINTS_PER_DECADE} {F_LO:g} {F_HI:g} 1",
            "setplot previous",
            f"write {name}.raw"]


def control_lines(stem, code, vdd, vddl, measure_gm):
    gm_level = "gm_c" if code < 128 else "gm_f"
    balance = {"pre", "byp", "sense", "bal", gm_level}
    program = {"byp", "sense", "prog", "trim", gm_level}
    lines = ["set num_threads=1", "set sqrnoise", "set filetype=ascii"]

    # Regulate
    # Held values go to alter as vectors, because a $& substitution keeps only six digits.
    lines += write_op(f"{stem}_regulate", [("mreg", "v(xcore.xfront.g)"), ("ref", "v(xcore.xfront.rf)"),
                                           ("mbias", "v(xcore.xfront.mbg)"), ("kbias", "v(xcore.xfront.kcg)")])
    lines += ["alter vghold dc = mreg", "alter rghold = 1e-3", "alter vrfhold dc = ref", "alter rrfhold = 1e-3",
              "alter vmbhold dc = mbias", "alter rmbhold = 1e-3", "alter vkchold dc = kbias", "alter rkchold = 1e-3"]

    # Balance
    lines += phase_lines(balance, vdd)
    lines += write_op(f"{stem}_balance", [("cb", "v(xcore.xfront.cb)")])
    lines += ["alter vcbhold dc = cb"]
    lines += write_noise(f"{stem}_balance_noise", "v(xcore.xfront.cb)")

    # Program
    lines += ["alter rcbhold = 1e-3"]
    lines += phase_lines(program, vdd) + bit_lines(code, vdd) + [f"alter vscan dc = {vddl}"]
    probes = [("ipixel", "i(vpix)"), ("gate", "v(xpanel.gate)"), ("mreg", "v(xcore.xfront.g)"),
              ("cb", "v(xcore.xfront.cb)")]
    lines += write_op(f"{stem}_program", probes)

    # Steps down and up, each undone before the next
    if measure_gm:
        step = STEP_SHARE * code * LSB
        for sign, side in ((-1, "down"), (1, "up")):
            mreg_step, cb_step = sign * step / GM_MREG_GUESS, sign * step / GM_SINK_GUESS
            lines += [f"alter ins dc = {sign * step:g}"]
            lines += write_op(f"{stem}_pixel_{side}", probes)
            lines += ["alter ins dc = 0", f"let mreg_step = mreg + {mreg_step:g}", "alter vghold dc = mreg_step"]
            lines += write_op(f"{stem}_mreg_{side}", probes)
            lines += [f"let mreg_back = mreg - {mreg_step:g}", "alter vghold dc = mreg_back",
                      f"let cb_step = cb + {cb_step:g}", "alter vcbhold dc = cb_step"]
            lines += write_op(f"{stem}_sink_{side}", probes)
            lines += [f"let cb_back = cb - {cb_step:g}", "alter vcbhold dc = cb_back"]

    # We read the pixel gate rather than the pixel's current. The scan TFT's noise reaches the
    # pixel's source through the storage capacitor, and the drive TFT's own channel noise
    # reaches it up to 1 GHz, but the pixel keeps neither once the scan has fallen.
    lines += write_noise(f"{stem}_program_noise", "v(xpanel.gate)")
    return lines


def deck(stem, panel_noise, code, vdd, vddl, measure_gm):
    control = "\n".join(control_lines(stem, code, vdd, vddl, measure_gm))
    return f"""Balcor programmed-current noise, panel noise {panel_noise}
.include {path_setting('HEADER')}
.include {path_setting('NETLIST')}
.param code={code} trim_code=32
.param on_pre=1 on_cbpre=1 on_reg=1 on_byp=0 on_ref=1 on_park=1 on_sense=0 on_bal=0 on_prog=0 on_trim=0 on_gm_c=0 on_gm_m=0 on_gm_f=0
.include {ROOT / 'spice' / 'balcor_core.spice'}
.include {ROOT / 'benches' / 'panel.spice'}
.include {ROOT / 'benches' / 'core_static.spice'}

* KLU breaks .noise, so these runs keep the sparse solver. The operating point that
* .noise finds for itself needs more than the default 100 iterations.
.option sparse itl1=500

* core and panel
{CORE}
xpanel nc dl scan 0 pixel_source panel icol={{icol}} mu={{pixel_mu}} noise={panel_noise}
vpix pixel_source 0 0
vscan scan 0 0

* Held capacitors
* A 1 GH choke to a source at the held voltage pins Mreg's gate, Cst1 and Cb at DC, and from
* 1 kHz up leaves each node floating on its capacitor as it does when held. A choke makes no
* noise, and the values held on the capacitors are the kT/C terms. We reach the core's nodes
* by their flattened names, and each choke stays open until its step holds the node.
vghold ghold 0 0
lghold ghold ghold_open 1e9
rghold ghold_open xcore.xfront.g 1e15 noisy=0
vrfhold rfhold 0 0
lrfhold rfhold rfhold_open 1e9
rrfhold rfhold_open xcore.xfront.rf 1e15 noisy=0
vcbhold cbhold 0 0
lcbhold cbhold cbhold_open 1e9
rcbhold cbhold_open xcore.xfront.cb 1e15 noisy=0

* Mb1's gate and the sink cascode's gate are sampled in reset and held to the end of
* the line, so their sampled values are common to balance and program and cancel
vmbhold mbhold 0 0
lmbhold mbhold mbhold_open 1e9
rmbhold mbhold_open xcore.xfront.mbg 1e15 noisy=0
vkchold kchold 0 0
lkchold kchold kchold_open 1e9
rkchold kchold_open xcore.xfront.kcg 1e15 noisy=0

* current into ns, the noise input and the step for the pixel's gm
ins 0 ns dc 0 ac 1

.control
{control}
.endc
.end
"""


# Runs

def spiceinit(folder):
    kit = os.environ.get("PDK_ROOT", "").strip()
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    osdi = [Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / name
            for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    osdi.append(ROOT / "build" / "tft.osdi")
    for path in osdi:
        if not path.is_file():
            raise BenchError(f"missing model library {path}")
    lines = ["set num_threads=1", *(f"osdi '{path}'" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, stem, text, temp):
    deck_path = folder / f"{stem}.cir"
    log_path = folder / f"{stem}.log"
    deck_path.write_text(text)
    for old in folder.glob(f"{stem}_*.raw"):
        old.unlink()
    result = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck_path)], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck_path}: {result.stderr[-500:]}")
    log = log_path.read_text() if log_path.exists() else ""
    for line in log.splitlines():
        if any(word in line.lower() for word in FAILURES):
            raise BenchError(f"{log_path}: {line.strip()}")
    if f"TEMP = {temp:f}" not in log:
        raise BenchError(f"{log_path}: no analysis ran at {temp} C")


def op_values(folder, name):
    """Values of one operating point by alias, which ngspice writes as v(alias) or i(alias)."""
    plot = noise.read_raw(folder / f"{name}.raw")
    values = {}
    for key in plot.names:
        alias = key[2:-1] if key[:2] in ("v(", "i(") and key.endswith(")") else key
        values[alias] = float(plot.vector(key)[0])
    return values


def transconductances(folder):
    """Pixel current at the program point, and the slopes between the steps down and up."""
    base = op_values(folder, "noisy_program")
    slopes = {}
    for name, voltage, sign in (("pixel", "gate", +1), ("mreg", "mreg", -1), ("sink", "cb", -1)):
        down, up = op_values(folder, f"noisy_{name}_down"), op_values(folder, f"noisy_{name}_up")
        for step in (down, up):
            moved = abs(step["ipixel"] - base["ipixel"]) / abs(base["ipixel"])
            if not 0.002 < moved < 0.2:
                raise BenchError(f"the {name} step moves the pixel current by {100 * moved:.3g} %, "
                                 "outside 0.2 to 20 %, so its transconductance is not measured")
        slopes[name] = noise.transconductance(down["ipixel"], up["ipixel"], down[voltage], up[voltage], sign)
    return base["ipixel"], slopes


def read_samples(folder, stem):
    plots = {step: noise.read_raw(folder / f"{stem}_{step}_noise.raw") for step in ("balance", "program")}
    for step, plot in plots.items():
        lowest, name, freq = noise.lowest_density(plot)
        if lowest < 0:
            raise BenchError(f"{stem} {step}: {name} has a negative density, {lowest:g} at {freq:g} Hz")
    return plots


def share_of(leaves, prefix, gm):
    values = [value * gm for name, value in leaves if name.startswith(prefix)]
    if not values:
        raise BenchError(f"no noise generator is named {prefix}..., so the netlist has moved")
    return noise.root_sum_square(values)


def main():
    folder = path_setting("DIR")
    temp = setting("TEMP")
    vdd, vddl = setting("VDD"), setting("VDDL")
    code = int(setting("DATA_CODE"))
    if code < 1:
        raise BenchError(f"code {code} leaves the pixel off, so its gm and the program sample are not defined")
    for row_parameter in ("ICOL", "PIXEL_MU"):
        setting(row_parameter)
    spiceinit(folder)

    # Panel noise on, then off
    run(folder, "noisy", deck("noisy", 1, code, vdd, vddl, measure_gm=True), temp)
    run(folder, "quiet", deck("quiet", 0, code, vdd, vddl, measure_gm=False), temp)
    ipixel, gm = transconductances(folder)

    # Samples, less the switch that opens on each
    rms = {}
    for stem in ("noisy", "quiet"):
        plots = read_samples(folder, stem)
        f_lo, f_hi = noise.sweep_band(plots["balance"], F_LO, F_HI)
        rms[stem] = {"balance": noise.sample_rms(plots["balance"], f_lo, f_hi, BALANCE_SWITCH) * gm["sink"],
                     "program": noise.sample_rms(plots["program"], f_lo, f_hi, SCAN_TFT) * gm["pixel"]}
        if stem == "noisy":
            bandwidth = {step: noise.effective_bandwidth(plot, f_lo, f_hi) for step, plot in plots.items()}
            lowest_psd = min(float(min(plot.vector("onoise_spectrum"))) for plot in plots.values())
            leaves = {step: noise.leaf_contributions(plot, f_lo, f_hi) for step, plot in plots.items()}
    referred = {"balance": gm["sink"], "program": gm["pixel"]}

    # Degeneration must make noise, or the kit's resistors are noiseless in this run
    if not share_of(leaves["program"], DEGENERATION, gm["pixel"]) > 0:
        raise BenchError("Mreg's rppd degeneration shows no noise in the program sample")
    rz = noise.root_sum_square([share_of(leaves[step], RZ, referred[step]) for step in leaves])
    bypass = noise.root_sum_square([share_of(leaves[step], BYPASS, referred[step]) for step in leaves])
    gm_output = noise.root_sum_square([share_of(leaves[step], GM, referred[step]) for step in leaves])

    # Sampled kT/C
    temp_kelvin = temp + 273.15
    ktc_cb = ktc_current_rms(C_CB, gm["sink"], temp_kelvin)
    ktc_pixel = ktc_current_rms(C_PIXEL, gm["pixel"], temp_kelvin)
    ktc_cst2 = ktc_current_rms(C_CST2, gm["mreg"], temp_kelvin)

    # Cst2's sample is taken before balance, which then takes out the current it leaves in
    # Mreg, so we print it and keep it out of the sum.
    total = noise.root_sum_square([rms["noisy"]["program"], rms["noisy"]["balance"], ktc_cb, ktc_pixel])
    quiet = noise.root_sum_square([rms["quiet"]["program"], rms["quiet"]["balance"], ktc_cb, ktc_pixel])
    panel = noise.share(total, quiet)

    # Largest generators in the pixel current
    with open(folder / "contributors.txt", "w") as table:
        for step, step_leaves in leaves.items():
            table.write(f"{step} sample, nA rms in the pixel current\n")
            for name, value in step_leaves[:20]:
                table.write(f"{value * referred[step] * 1e9:10.4f}  {name}\n")
            table.write("\n")

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures = {
        "inoise_na": total * 1e9,
        "program_na": rms["noisy"]["program"] * 1e9,
        "balance_na": rms["noisy"]["balance"] * 1e9,
        "ktc_cb_na": ktc_cb * 1e9,
        "ktc_pixel_na": ktc_pixel * 1e9,
        "ktc_cst2_na": ktc_cst2 * 1e9,
        "panel_na": panel * 1e9,
        "rz_na": rz * 1e9,
        "bypass_na": bypass * 1e9,
        "gm_na": gm_output * 1e9,
        "bandwidth_balance_khz": bandwidth["balance"] * 1e-3,
        "bandwidth_program_khz": bandwidth["program"] * 1e-3,
        "ipixel_na": ipixel * 1e9,
        "gm_pixel_us": gm["pixel"] * 1e6,
        "gm_sink_us": gm["sink"] * 1e6,
        "gm_mreg_us": gm["mreg"] * 1e6,
        "lowest_psd_v2hz": lowest_psd,
        "cpu_s": sum(item.ru_utime + item.ru_stime for item in usage),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
