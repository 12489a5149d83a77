# ------------------------------------------------------------------------------
# bench.py    Trimmed command benches of the VARTWA macro
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, model, tables, touchstone, trim, wiring
from .ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
INDUCTORS = ROOT / "design/spice/vartwa_inductors.spice"
TOP       = ROOT / "design/spice/vartwa.spice"
MACRO     = [INDUCTORS, TOP]

# ---------------------------------------------------------------- settings
IREF_RANGE    = (1e-6, 1e-3)     # A, catches a value given in uA
LINE_FORMS    = {"series": "vartwa_lloss", "skin": "vartwa_lloss_skin"}
LINE_SETTING  = "VARTWA_LINE_INDUCTOR"
SKIN_MAIN     = 0.939       # share of a section in its main winding, skin-effect form
SENSE_SETTING = "VARTWA_SPIRAL_SENSE"
SENSES        = ("drawn", "mirrored", "off")
SCALE_SETTING = "VARTWA_LINE_SCALE"
SCALE_RANGE   = (0.5, 2.0)
SECTIONS      = ("lsec", "lendg", "lendd")
CURVE_SETTING = "VARTWA_CURVES"
STABILITY_SETTING = "VARTWA_STABILITY"
DTEMP_SETTING = "VARTWA_CELL_DTEMP"
RC_VIEW_SETTING = "VARTWA_RC_VIEW"
CHOKE_SETTING = "VARTWA_CHOKE_NH"
CHOKE_RANGE   = (10.0, 200.0)    # nH, catches a value given in H

# A save line past about 512 characters loses its tail to stray bytes in
# ngspice's parser, though echo takes 1023, so save lists go in short lines.
SAVE_CHARS = 500

# ---------------------------------------------------------------- trim conditions
TRIM_VDD         = 2.5
TRIM_TEMP        = 25.0
IREP_VOLTS       = 2.5
NOMINAL_CODE     = 7
REPLICA_TARGET   = 1.667e-3     # nominal replica current, typical corner, code 7
REREAD_TOLERANCE = 1e-6

# ---------------------------------------------------------------- measurement
BAND       = (1e9, 20e9)
MU_BAND    = (0.1e9, 60e9)
WIDE_BAND  = (0.1e9, 100e9)    # stability record beyond the row's band
EDGE_CHECK_HZ = 22e9        # 1.1 times the band edge, where tap inductance shows first
PASS_S21   = 8.0
TONE_DBM   = -25.0
TONE_HZ    = 10e9
P1DB_HZ    = 5e9
SOURCE_OHM = 50.0
CELLS      = 6
PORTS      = "rfin rfout vcc 0 iref trim3 trim2 trim1 trim0 test irep".split()

# ---------------------------------------------------------------- compression sweep
# Under drive the cells' bias settles with a time constant of about 9 ns,
# so each point runs 24 ns before its record.
P1DB_SETTLE  = 120          # periods before the record
P1DB_PERIODS = 4            # periods in the record

# The first point gives the small-signal gain; the sweep then starts where the
# 1-dB point can be, since each point costs its full settling time. A corner's
# sweep ends at its first point P1DB_STOP_DB under that gain.
P1DB_POWERS  = np.concatenate([[-25.0], np.arange(-12.5, 10.01, 2.5)])
P1DB_STOP_DB = 1.5

# ---------------------------------------------------------------- supply rejection
SUPPLY_BAND   = (10e6, 20e9)
SUPPLY_POINTS = 50          # a decade
SUPPLY_SPOTS  = {"100mhz": 100e6, "1ghz": 1e9, "10ghz": 10e9}

# ---------------------------------------------------------------- typical curves only
LOW_BAND   = (10e6, 1e9)
LOW_POINTS = 50             # a decade
NOISE_BAND = (1e9, 20e9)
NOISE_STEP = 0.5e9


class SettingError(ValueError):
    pass


def reference_current():
    """IREF from the corner's iref parameter, which every corner must give."""
    text = os.environ.get("SIGNOFF_IREF")
    if text is None:
        raise SettingError("SIGNOFF_IREF is not set, so the corner gives no iref")
    try:
        value = float(text)
    except ValueError:
        raise SettingError(f"SIGNOFF_IREF is '{text}', not a current in A") from None
    if not IREF_RANGE[0] <= value <= IREF_RANGE[1]:
        raise SettingError(f"SIGNOFF_IREF is {text} A, outside {IREF_RANGE[0]:g} to {IREF_RANGE[1]:g} A")
    return value


WIRE_SWITCH = {"typ": 0, "high": 1, "low": 2}     # the macro's wire parameter for each wiring set


def wiring_set():
    """typ, high or low wiring, from the resistor corner that the run's header selects."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path is None:
        raise SettingError("SIGNOFF_HEADER is not set, so the wiring values cannot be chosen")
    return wiring.corner_of(Path(path).read_text())


def core_netlist(folder, corner):
    """The extracted core with the gain cells' and the matched row's own wiring added, as a copy in
    the run's folder. A schematic netlist (more than one subcircuit), or an extraction that
    VARTWA_RC_VIEW marks as holding its wiring resistance already, is used as it is."""
    path = Path(os.environ["SIGNOFF_NETLIST"])
    text = path.read_text()
    if switched_on(RC_VIEW_SETTING) or len(re.findall(r"(?im)^\.subckt\s", text)) > 1:
        report(wiring_carried=0)
        return path
    copy = Path(folder, "vartwa_core_wired.spice")
    copy.write_text(wiring.annotate(text, corner))
    report(wiring_carried=1)
    return copy


def switched_on(setting):
    """True when an on-off setting such as VARTWA_CURVES is 1; unset is off, other values fail."""
    text = os.environ.get(setting, "0")
    if text not in ("0", "1"):
        raise SettingError(f"{setting} is '{text}', not 0 or 1")
    return text == "1"


def curves():
    """True when VARTWA_CURVES asks for the extra sweeps of the typical curves."""
    return switched_on(CURVE_SETTING)


def forced_code():
    """The code that SIGNOFF_TRIM_CODE forces, or None; a sweep from the command line gives 7.0 for 7."""
    text = os.environ.get("SIGNOFF_TRIM_CODE", "").strip()
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise SettingError(f"SIGNOFF_TRIM_CODE is '{text}', not a code") from None
    if not value.is_integer() or int(value) not in range(16):
        raise SettingError(f"SIGNOFF_TRIM_CODE is '{text}', not a code from 0 to 15")
    return int(value)


def cell_dtemp():
    """Rise of the gain cells' HBTs over the matched row, in K, from VARTWA_CELL_DTEMP; unset is 0."""
    text = os.environ.get(DTEMP_SETTING, "").strip()
    if not text:
        return 0.0
    try:
        value = float(text)
    except ValueError:
        raise SettingError(f"{DTEMP_SETTING} is '{text}', not a temperature difference in K") from None
    if not math.isfinite(value):
        raise SettingError(f"{DTEMP_SETTING} is '{text}', not a finite temperature difference in K")
    return value


def line_scale():
    """Factor on every line section's inductance, from VARTWA_LINE_SCALE; unset is 1."""
    text = os.environ.get(SCALE_SETTING, "").strip()
    if not text:
        return 1.0
    try:
        value = float(text)
    except ValueError:
        raise SettingError(f"{SCALE_SETTING} is '{text}', not a factor") from None
    if not SCALE_RANGE[0] <= value <= SCALE_RANGE[1]:
        raise SettingError(f"{SCALE_SETTING} is '{text}', outside {SCALE_RANGE[0]:g} to {SCALE_RANGE[1]:g}")
    return value


def choke_nh():
    """The choke's inductance in nH from VARTWA_CHOKE_NH, or None for the macro's own."""
    text = os.environ.get(CHOKE_SETTING, "").strip()
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise SettingError(f"{CHOKE_SETTING} is '{text}', not an inductance in nH") from None
    if not CHOKE_RANGE[0] <= value <= CHOKE_RANGE[1]:
        raise SettingError(f"{CHOKE_SETTING} is '{text}', outside {CHOKE_RANGE[0]:g} to {CHOKE_RANGE[1]:g} nH")
    return value


def macro_choke_nh(text):
    """The choke's default inductance in nH on the macro's subcircuit line."""
    match = re.search(r"(?i)\blchoke=([0-9.]+)n\b", text)
    if not match:
        raise SettingError(f"no lchoke default in {TOP.name}")
    return float(match[1])


def scaled_sections(text, scale):
    """The macro with its section inductances' defaults times scale; the choke is left alone."""
    def scaled(match):
        return f"{match[1]}={float(match[2]) * scale:.6g}n"

    text, count = re.subn(rf"(?i)\b({'|'.join(SECTIONS)})=([0-9.]+)n\b", scaled, text)
    if count != len(SECTIONS):
        raise SettingError(f"{count} section values found in {TOP.name}, not {len(SECTIONS)}")
    return text


def spiral_sense():
    """The spirals' coupling that VARTWA_SPIRAL_SENSE asks for; unset is the drawn product."""
    text = os.environ.get(SENSE_SETTING, "drawn")
    if text not in SENSES:
        raise SettingError(f"{SENSE_SETTING} is '{text}', not one of {', '.join(SENSES)}")
    return text


def skin_sections(text):
    """The macro with every section's loss in the skin-effect form and its main winding cut to match."""
    text, count = re.subn(r"(?im)^(x\S+\s+\S+\s+\S+\s+)vartwa_lloss(?=\s|$)", rf"\g<1>{LINE_FORMS['skin']}", text)
    if count == 0 or re.search(r"(?im)^x.*\svartwa_lloss(\s|$)", text):
        raise SettingError(f"the line sections of {TOP.name} could not all be swapped")
    text, count = re.subn(r"(?i)\blmain=1(?=\s|$)", f"lmain={SKIN_MAIN}", text)
    if count != 1:
        raise SettingError(f"{count} lmain=1 defaults found in {TOP.name}, not 1")
    return text


COUPLING = re.compile(r"(?i)(K\S+\s+L([GD])\d+\s+L([GD])\d+\s+\{)([-+]?[0-9.]+(?:e[-+]?\d+)?)(/lmain\}\s*)")


def sensed(text, sense):
    """The macro with its K lines as VARTWA_SPIRAL_SENSE asks: every base-to-collector sign
    flipped (the collector row wound the other way), or every K line removed."""
    kept, mirrored = [], 0
    for line in text.split("\n"):
        match = COUPLING.fullmatch(line)
        if line.lower().startswith("k") and match is None:
            raise SettingError(f"{line.split()[0]} of {TOP.name} is not a K line of the generated form")
        if match and sense == "off":
            continue
        if match and match[2].upper() != match[3].upper():
            line = f"{match[1]}{-float(match[4]):.4g}{match[5]}"
            mirrored += 1
        kept.append(line)
    if sense == "mirrored" and mirrored == 0:
        raise SettingError(f"{TOP.name} has no base-to-collector K line to mirror")
    return "\n".join(kept)


# ngspice 45 reads and writes freed memory (valgrind: 8 bytes each way) at DC sweep
# points and at the start of a transient once a deck holds both K lines and the kit's
# npn13G2. It crashed the settle bench or moved its re-read. The benches that run either
# analysis (tran, p1db, dc, stress, settle, prbs) therefore ask for no coupling, which has no
# DC effect; op, sp, ac and noise were clean under valgrind with the coupling.
def macro(folder, coupled=True):
    """The macro's netlists, with the line inductors of the form that VARTWA_LINE_INDUCTOR names,
    the sections scaled by VARTWA_LINE_SCALE and the spirals' coupling that VARTWA_SPIRAL_SENSE
    asks for, or none when coupled is false.

    Any change is made on a copy in the run's folder, so the product netlist stays as it is.
    """
    form = os.environ.get(LINE_SETTING, "series")
    if form not in LINE_FORMS:
        raise SettingError(f"{LINE_SETTING} is '{form}', not one of {', '.join(LINE_FORMS)}")
    scale = line_scale()
    sense = spiral_sense()
    if not coupled:
        sense = "off"
    if form == "series" and scale == 1.0 and sense == "drawn":
        return list(MACRO)
    text = TOP.read_text()
    if form != "series":
        text = skin_sections(text)
    if scale != 1.0:
        text = scaled_sections(text, scale)
        report(line_scale=scale)
    if sense != "drawn":
        text = sensed(text, sense)
        report(spiral_mirrored=int(sense == "mirrored"),
               spiral_k_lines=sum(bool(COUPLING.fullmatch(line)) for line in text.split("\n")))
    copy = Path(folder, f"vartwa_{form}.spice")
    copy.write_text(text)
    return [INDUCTORS, copy]


class Bench:
    """One ngspice session: trim at 2.5 V and 25 C, then the measurement at the corner."""

    def __init__(self, ports, extra="", taps=(), pins="", coupled=True):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.iref = reference_current()
        self.dtemp = cell_dtemp()
        self.choke = choke_nh()
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        macro_netlists = macro(self.folder, coupled)
        self.wiring = wiring_set()
        if taps:
            copy = self.folder / "vartwa_taps.spice"
            copy.write_text(blocks.tapped(Path(macro_netlists[-1]).read_text()))
            macro_netlists[-1] = copy
        self.netlists = [core_netlist(self.folder, self.wiring), *macro_netlists]
        self.log = open(self.folder / "ngspice.log", "w")
        self.session = Session(self.log)
        self.code = None
        self.cell_probes = None
        self.heated = None
        deck = [
            "* vartwa bench",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            *(f'.include "{path}"' for path in self.netlists),
            f"VCC   vcc 0 dc {self.vdd} {extra}",
            f"VREF  vref 0 dc {self.vdd}",
            f"IIREF vref iref dc {self.iref}",
            *(f"VT{bit}   trim{bit} 0 dc 0 {pins}".rstrip() for bit in range(4)),
            f"VTEST test 0 dc 0 {pins}".rstrip(),
            f"VIREP irep 0 dc {IREP_VOLTS}",
            "XDUT rfin rfout vcc 0 iref trim3 trim2 trim1 trim0 test irep "
            + "".join(f"t_{tap} " for tap in taps) + f"vartwa wire={WIRE_SWITCH[self.wiring]}"
            + (f" lchoke={self.choke:g}n" if self.choke else ""),
            ports,
        ]
        self.deck = "\n".join(deck)
        self.session.load(self.deck)
        if self.dtemp:
            report(cell_dtemp_k=self.dtemp)
        if self.choke:
            report(choke_nh=self.choke)

    # ---------------------------------------------------------------- conditions
    def set(self, vdd, temp, code, test):
        self.session.command(f"alter vcc dc={vdd}")
        self.session.command(f"alter vref dc={vdd}")
        self.session.command(f"option temp={temp}")
        for bit in range(4):
            self.session.command(f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}")
        self.session.command(f"alter vtest dc={vdd if test else 0}")

    def save(self, *names):
        self.session.command("delete all")
        line = "save"
        for name in names:
            if len(line) + 1 + len(name) > SAVE_CHARS and line != "save":
                self.session.command(line)
                line = "save"
            line += " " + name
        if line != "save":
            self.session.command(line)

    # SPICE has no mutual heating, so the cells' rise over the matched row is
    # given on their own HBTs. The replica is read with it off, as at trim.
    def heat_cells(self, kelvin):
        if self.heated is None:
            devices = hbts(self.netlists, ports=PORTS)
            self.heated = [path for device in ("xq1", "xq2") for path in cell_devices(devices, device)]
        for path in self.heated:
            self.session.command(f"alter @q.{path}.qnpn13g2[dtemp]={kelvin}")

    def replica(self, code):
        if self.dtemp:
            self.heat_cells(0.0)
        self.set(TRIM_VDD, TRIM_TEMP, code, True)
        self.save("i(virep)")
        self.session.command("op")
        return -self.session.value("i(virep)")

    def at_corner(self):
        self.set(self.vdd, self.temp, self.code, False)
        if self.dtemp:
            self.heat_cells(self.dtemp)

    # ---------------------------------------------------------------- trim
    def trim(self):
        self.readings = {code: self.replica(code) for code in range(16)}
        tables.write_table(self.folder / "trim.csv", trim.HEADER,
                           [np.arange(16), np.array([self.readings[code] for code in range(16)])])
        forced = forced_code()
        result = trim.pick_code(self.readings, REPLICA_TARGET)
        self.code = result.code if forced is None else forced
        report(trim_code=self.code, trim_residual=result.residual,
               trim_residual_steps=(result.reading - REPLICA_TARGET) / result.step,
               trim_out_of_range=int(result.out_of_range),
               trim_forced=int(forced is not None), irep_before_trim_ma=self.readings[NOMINAL_CODE] * 1e3)
        self.at_corner()

    def reread(self):
        """The same sample and netlist must give the trim reading again."""
        again = self.replica(self.code)
        first = self.readings[self.code]
        error = abs(again - first) / first
        report(reread_error=error)
        if error > REREAD_TOLERANCE:
            raise SimulationError(f"replica re-read {again:.9e} A differs from the trim reading {first:.9e} A")

    def cell_currents(self):
        """Collector current of each gain cell's common-emitter device, from an operating point."""
        if self.cell_probes is None:
            self.cell_probes = [f"@q.{path}.qnpn13g2[ic]"
                                for path in cell_devices(hbts(self.netlists, ports=PORTS), "xq1")]
        names = self.cell_probes
        self.save(*names)
        self.session.command("op")
        return np.array([self.session.value(name) for name in names])

    def cell_current(self):
        return float(np.mean(self.cell_currents()))


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


# ---------------------------------------------------------------- sp
def band_figures(freq, s11, s21, s22):
    s21_db = measure.db(s21)
    least = measure.band_min(freq, s21_db, *BAND)[0]
    return {"s21_min_db": least, "s21_ripple_db": measure.ripple(freq, s21_db, *BAND),
            "s11_max_db": measure.band_max(freq, measure.db(s11), *BAND)[0],
            "s22_max_db": measure.band_max(freq, measure.db(s22), *BAND)[0], "s21_8db_pass": int(least >= PASS_S21)}


def sweep_sparams(bench, sweep, table):
    """Run an sp sweep and leave its S-parameters in the run's folder."""
    bench.session.command(f"sp {sweep}")
    freq = np.real(bench.session.vector("frequency"))
    s = {name: bench.session.vector(name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")}
    touchstone.write_sparams(bench.folder / table, freq,
                             {"s11": s["s_1_1"], "s21": s["s_2_1"], "s12": s["s_1_2"], "s22": s["s_2_2"]})
    return freq, s


def run_sp():
    wanted = curves()
    bench = Bench("VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nVP2 rfout 0 dc 0 ac 0 portnum 2 z0 50")
    bench.trim()
    report(cell_current_ma=bench.cell_current() * 1e3)
    bench.save()
    freq, s = sweep_sparams(bench, f"lin 600 {MU_BAND[0]} {MU_BAND[1]}", "sparams.csv")
    mu_min, mu_freq = measure.mu_min(freq, s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"], *MU_BAND)
    report(**band_figures(freq, s["s_1_1"], s["s_2_1"], s["s_2_2"]), mu_min=mu_min, mu_min_ghz=mu_freq / 1e9,
           s11_1ghz_db=float(np.interp(1e9, freq, measure.db(s["s_1_1"]))),
           s21_22ghz_db=float(np.interp(EDGE_CHECK_HZ, freq, measure.db(s["s_2_1"]))))
    if wanted:
        sweep_sparams(bench, f"dec {LOW_POINTS} {LOW_BAND[0]} {LOW_BAND[1]}", "sparams_low.csv")
    if switched_on(STABILITY_SETTING):
        freq, s = sweep_sparams(bench, f"lin 1000 {WIDE_BAND[0]} {WIDE_BAND[1]}", "sparams_wide.csv")
        report(**stability_figures(freq, s))
    bench.reread()


def stability_figures(freq, s):
    """mu, Rollett's K and the S21 peak from 0.1 to 100 GHz."""
    vectors = (s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
    mu_value, mu_freq = measure.mu_min(freq, *vectors, *WIDE_BAND)
    k_value, k_freq = measure.k_min(freq, *vectors, *WIDE_BAND)
    peak, peak_freq = measure.band_max(freq, measure.db(s["s_2_1"]), *WIDE_BAND)
    return {"mu_min_100": mu_value, "mu_min_100_ghz": mu_freq / 1e9, "k_min_100": k_value,
            "k_min_100_ghz": k_freq / 1e9, "s21_peak_db": peak, "s21_peak_ghz": peak_freq / 1e9}


# ---------------------------------------------------------------- noise
def run_noise():
    wanted = curves()
    bench = Bench(f"VSRC src 0 dc 0 ac 1\nRSRC src rfin {SOURCE_OHM} noisy=0\nRLOAD rfout 0 {SOURCE_OHM} noisy=0")
    bench.trim()
    bench.save()
    bench.session.command(f"noise v(rfout) vsrc lin 2 {TONE_HZ} {TONE_HZ * 1.001}")
    density = bench.session.vector(bench.session.noise_spectrum_plot() + ".inoise_spectrum")[0] ** 2
    report(nf_10ghz_db=measure.noise_figure_db(density, SOURCE_OHM))
    if wanted:
        points = round((NOISE_BAND[1] - NOISE_BAND[0]) / NOISE_STEP) + 1
        bench.session.command(f"noise v(rfout) vsrc lin {points} {NOISE_BAND[0]} {NOISE_BAND[1]}")
        spectrum = bench.session.noise_spectrum_plot()
        density = bench.session.vector(spectrum + ".inoise_spectrum") ** 2
        tables.write_table(bench.folder / "noise.csv", ["frequency_hz", "nf_db"],
                           [np.real(bench.session.vector(spectrum + ".frequency")),
                            measure.noise_figure_db(density, SOURCE_OHM)])
    bench.reread()


# ---------------------------------------------------------------- psrr
def supply_figures(freq, gain_db):
    """Largest VCC-to-RFOUT gain over the sweep's band with its frequency, the largest over the
    amplifier's band, and the gain at the spot frequencies."""
    largest, where = measure.band_max(freq, gain_db, *SUPPLY_BAND)
    figures = {"vcc_rfout_max_db": largest, "vcc_rfout_max_ghz": where / 1e9,
               "vcc_rfout_band_max_db": measure.band_max(freq, gain_db, *BAND)[0]}
    for name, frequency in SUPPLY_SPOTS.items():
        figures[f"vcc_rfout_{name}_db"] = measure.spot(freq, gain_db, frequency)
    return figures


# The AC source rides on VCC's DC value. alter changes only the DC value, so
# the source survives the trim and the move to the corner.
def run_psrr():
    bench = Bench(f"RSRC rfin 0 {SOURCE_OHM}\nRLOAD rfout 0 {SOURCE_OHM}", extra="ac 1")
    bench.trim()
    bench.save("v(rfout)", "v(vcc)")
    bench.session.command(f"ac dec {SUPPLY_POINTS} {SUPPLY_BAND[0]} {SUPPLY_BAND[1]}")
    freq = np.real(bench.session.vector("frequency"))
    gain_db = measure.db(bench.session.vector("v(rfout)") / bench.session.vector("v(vcc)"))
    tables.write_table(bench.folder / "psrr.csv", ["frequency_hz", "gain_db"], [freq, gain_db])
    report(**supply_figures(freq, gain_db))
    bench.reread()


# ---------------------------------------------------------------- tran
def emf(dbm):
    """Open-circuit amplitude of a 50 ohm source whose available power is dbm."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def tone_gain(bench, frequency, amplitude, periods=8, settle=16):
    bench.session.command(f"alter @vsrc[sin] = [ 0 {amplitude} {frequency} ]")
    bench.save("v(rfout)")
    step = 1 / frequency / 64
    bench.session.command(f"tran {step} {(settle + periods) / frequency} 0 {step}")
    time = bench.session.vector("time")
    out = measure.tone_amplitude(time, bench.session.vector("v(rfout)"), frequency, periods)
    return out


def tone_ports(frequency):
    return (f"VSRC src 0 dc 0 sin(0 {emf(TONE_DBM)} {frequency})\nRSRC src rfin {SOURCE_OHM}\n"
            f"RLOAD rfout 0 {SOURCE_OHM}")


def run_tran():
    bench = Bench(tone_ports(TONE_HZ), coupled=False)
    bench.trim()
    out = tone_gain(bench, TONE_HZ, emf(TONE_DBM))
    report(gain_db=measure.transducer_gain_db(out, emf(TONE_DBM)), tone_out_dbm=measure.dbm_from_amplitude(out))
    bench.reread()


# ---------------------------------------------------------------- p1db
def run_p1db():
    bench = Bench(tone_ports(P1DB_HZ), coupled=False)
    bench.trim()
    powers, outputs = [], []
    for dbm in P1DB_POWERS:
        powers.append(dbm)
        out = tone_gain(bench, P1DB_HZ, emf(dbm), periods=P1DB_PERIODS, settle=P1DB_SETTLE)
        outputs.append(measure.dbm_from_amplitude(out))
        gains = np.array(outputs) - np.array(powers)
        if gains[0] - gains[-1] > P1DB_STOP_DB:
            break
    tables.write_table(bench.folder / "compression.csv", ["input_dbm", "output_dbm", "gain_db"],
                       [np.array(powers), np.array(outputs), np.array(outputs) - np.array(powers)])
    op1db, ip1db = measure.compression_point(np.array(powers), np.array(outputs))
    report(op1db_dbm=op1db, ip1db_dbm=ip1db)
    bench.reread()


# ---------------------------------------------------------------- dc
def hbts(paths, top="vartwa", instance="xdut", ports=None):
    """Every npn13G2 under the macro, as (path, collector node, base node, emitter node)."""
    circuits, name = {}, None
    text = "\n".join(Path(path).read_text() for path in paths)
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            circuits[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name and words[0][0] in "xX":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            circuits[name][1].append((words[0].lower(), nodes[:-1], nodes[-1]))
    found = []

    def walk(cell, path, mapping):
        for element, nodes, model in circuits[cell][1]:
            full = [mapping.get(node, f"{path}.{node}") for node in nodes]
            if model == "npn13g2":
                found.append((f"{path}.{element}", *full[:3]))
            elif model in circuits:
                walk(model, f"{path}.{element}", dict(zip(circuits[model][0], full)))

    if top not in circuits:
        raise SimulationError(f"no .subckt {top} in the netlists")
    walk(top, instance, dict(zip(circuits[top][0], ports or circuits[top][0])))
    return found


# The schematic keeps the hierarchy (xcore.xc1.xq1) and the extraction
# flattens it (xcore.xc1_xq1); both keep the cells' device names.
def cell_devices(devices, device):
    """Paths of one device of every gain cell, in cell order."""
    found = {}
    for path, *_nodes in devices:
        match = re.search(rf"\.xc(\d+)[._]{device}$", path)
        if match:
            found[int(match.group(1))] = path
    if sorted(found) != list(range(1, CELLS + 1)):
        raise SimulationError(f"{device} found in cells {sorted(found)}, not in cells 1 to {CELLS}")
    return [found[cell] for cell in sorted(found)]


def replica_devices(devices):
    """The replica's HBTs, found by their nodes, which keep its name in both netlists."""
    found = [device for device in devices if any("xrep" in node for node in device[1:])]
    if not found:
        raise SimulationError("no replica HBT in the netlists")
    return found


def samples(values, name):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf" or array.size == 0 or not np.all(np.isfinite(array)):
        raise measure.MeasureError(f"{name}: empty, non-numeric or not finite")
    return array.astype(float)


def ramp_peaks(devices, vector):
    """Largest V_CE of each HBT over a transient, with vector(node) giving a node's samples."""
    peaks = {}
    for path, collector, _base, emitter in devices:
        vce = samples(vector(collector), collector) - samples(vector(emitter), emitter)
        peaks[path] = float(np.max(vce))
    if not peaks:
        raise measure.MeasureError("no HBT to judge")
    return peaks


def cell_powers(devices, volts, currents):
    """Dissipation of each gain cell, V_CE I_C of its two HBTs summed, in cell order."""
    nodes = {path: (collector, emitter) for path, collector, _base, emitter in devices}
    pairs = list(zip(*(cell_devices(devices, device) for device in ("xq1", "xq2"))))
    vce = samples([[volts(nodes[path][0]) - volts(nodes[path][1]) for path in pair] for pair in pairs], "cell V_CE")
    current = samples([[currents.get(path) for path in pair] for pair in pairs], "cell I_C")
    powers = np.sum(vce * current, axis=1)
    if np.any(powers <= 0.0):
        raise measure.MeasureError("a gain cell's dissipation is not positive")
    return powers


def section_currents(collectors, bases):
    """DC in the collector line's sections XLD0 to XLD5 and in the base line's XLG6, in mA, from the
    cells' collector and base currents in cell order."""
    collectors = samples(collectors, "collector currents")
    bases = samples(bases, "base currents")
    if collectors.size != CELLS or bases.size != CELLS:
        raise measure.MeasureError(f"{collectors.size} collector and {bases.size} base currents, not {CELLS} each")
    if np.any(collectors <= 0.0):
        raise measure.MeasureError("a gain cell's collector current is not positive")
    found = {f"collector_section{k}_ma": float(np.sum(collectors[k:])) * 1e3 for k in range(CELLS)}
    found["base_section6_ma"] = float(np.sum(bases)) * 1e3
    return found


def drift_pct(current, reference):
    """Change of a current from its reference value, in percent."""
    current = samples(current, "current")
    reference = samples(reference, "reference")
    if np.any(current <= 0.0) or np.any(reference <= 0.0):
        raise measure.MeasureError("drift: currents must be positive")
    return float(100.0 * (current / reference - 1.0))


def run_dc():
    ramp = 1e-6
    bench = Bench("RSRC rfin 0 50\nRLOAD rfout 0 50", extra=f"pwl(0 0 {ramp} {float(os.environ['SIGNOFF_VDD'])})",
                  coupled=False)
    bench.trim()
    devices = hbts(bench.netlists, ports=PORTS)
    nodes = sorted({node for device in devices for node in device[1:] if node != "0"})
    probes = {path: f"@q.{path}.qnpn13g2[ic]" for device in ("xq1", "xq2") for path in cell_devices(devices, device)}
    bases = [f"@q.{path}.qnpn13g2[ib]" for path in cell_devices(devices, "xq1")]
    choke = "@r.xdut.xch.r1[i]"
    bench.save("i(vcc)", "i(virep)", "v(iref)", choke, *(f"v({node})" for node in nodes), *probes.values(), *bases)
    bench.session.command("option method=gear")
    bench.session.command(f"tran 1n {5 * ramp} 0 5n")

    def volts(node):
        return 0.0 if node == "0" else bench.session.value(f"v({node})")

    def trace(node):
        return np.zeros(len(time)) if node == "0" else bench.session.vector(f"v({node})")

    time = bench.session.vector("time")

    # ramp from VCC at 0 V, with IREP held from the start
    peaks = ramp_peaks(devices, trace)
    unpowered = ramp_peaks(devices, lambda node: trace(node)[:1])
    report(vce_ramp_peak_v=max(peaks.values()), unpowered_vce_max_v=max(unpowered.values()),
           unpowered_irep_ua=-bench.session.vector("i(virep)")[0] * 1e6)
    print(f"vce_ramp_peak_device: {max(peaks, key=peaks.get)}")

    window = time >= 4 * ramp
    supply = -bench.session.vector("i(vcc)")[window]
    power = bench.vdd * float(np.mean(supply))
    vce = {path: volts(c) - volts(e) for path, c, b, e in devices}
    vbc = {path: volts(b) - volts(c) for path, c, b, e in devices}
    worst = max(vce, key=vce.get)
    rf = {path: vce[path] for device in ("xq1", "xq2") for path in cell_devices(devices, device)}
    report(vdd_v=bench.vdd, temp_c=bench.temp, supply_current_ma=power / bench.vdd * 1e3,
           choke_current_ma=float(np.mean(bench.session.vector(choke)[window])) * 1e3)
    report(power_mw=power * 1e3, vce_max_v=vce[worst], hbt_count=len(devices),
           vce_min_rf_v=min(rf.values()), vbc_max_v=max(vbc.values()),
           iref_pin_v=volts("iref"), iref_headroom_v=bench.vdd - volts("iref"))
    print(f"vce_max_device: {worst}")
    print(f"vbc_max_device: {max(vbc, key=vbc.get)}")
    collectors = {path: collector for path, collector, _base, _emitter in devices}
    for cell, path in enumerate(cell_devices(devices, "xq2"), 1):
        report(**{f"collector{cell}_v": volts(collectors[path])})
    report(**{f"replica_vce{index}_v": vce[path] for index, (path, *_nodes) in
              enumerate(sorted(replica_devices(devices)))})
    powers = cell_powers(devices, volts, {path: bench.session.value(probe) for path, probe in probes.items()})
    report(**{f"cell{cell}_power_mw": power * 1e3 for cell, power in enumerate(powers, 1)},
           cell_power_mw=float(np.sum(powers)) * 1e3, vbb_v=volts("xdut.xcore.vbb"))

    # line sections' DC, fed from the choke at DT and from VBB at GT
    collectors = [bench.session.value(probes[path]) for path in cell_devices(devices, "xq2")]
    report(**section_currents(collectors, [bench.session.value(name) for name in bases]))

    quiet = bench.cell_current()
    bench.session.command(f"alter vtest dc={bench.vdd}")
    testing = bench.cell_current()
    report(cell_current_ma=quiet * 1e3, test_shift_pct=100 * abs(testing - quiet) / quiet)

    # drift at the trimmed code against 2.5 V and 25 C
    bench.set(TRIM_VDD, TRIM_TEMP, bench.code, False)
    reference = bench.cell_current()
    report(cell_current_trim_ma=reference * 1e3, cell_drift_pct=drift_pct(quiet, reference))
    bench.reread()


# ---------------------------------------------------------------- stress
# The absolute maximum ratings, applied together at the corner's temperature:
# VCC at the hv MOS gate and drain limit of the kit's models, the largest RF
# input, then the largest reference current at the same VCC.
RATED_VCC    = 3.0          # V
RATED_RF_DBM = 10.0         # dBm available from a 50 ohm source
RATED_IREF   = 150e-6       # A


def junction_peaks(devices, vector):
    """Largest V_CE, V_BE, reverse V_EB and V_CB over all HBTs, with vector(node) giving a node's samples."""
    peaks = {"vce": -np.inf, "vbe": -np.inf, "veb": -np.inf, "vcb": -np.inf}
    for _path, collector, base, emitter in devices:
        c, b, e = (samples(vector(node), node) for node in (collector, base, emitter))
        if not len(c) == len(b) == len(e):
            raise measure.MeasureError(f"{collector}, {base} and {emitter} differ in length")
        for name, values in (("vce", c - e), ("vbe", b - e), ("veb", e - b), ("vcb", c - b)):
            peaks[name] = max(peaks[name], float(np.max(values)))
    if not devices:
        raise measure.MeasureError("no HBT to judge")
    return peaks


def run_stress():
    bench = Bench(tone_ports(P1DB_HZ), coupled=False)
    bench.trim()
    devices = hbts(bench.netlists, ports=PORTS)
    nodes = sorted({node for device in devices for node in device[1:] if node != "0"})
    bench.set(RATED_VCC, bench.temp, bench.code, False)

    def trace(node):
        return np.zeros(len(time)) if node == "0" else bench.session.vector(f"v({node})")

    # quiescent at the rated supply
    bench.save("i(vcc)", *(f"v({node})" for node in nodes))
    bench.session.command("op")
    time = np.zeros(1)
    still = junction_peaks(devices, lambda node: np.atleast_1d(trace(node)[-1:]))
    report(rated_vcc_v=RATED_VCC, quiet_vce_max_v=still["vce"], quiet_vcb_max_v=still["vcb"],
           quiet_power_mw=-RATED_VCC * bench.session.value("i(vcc)") * 1e3)

    # largest RF input, over the last periods of the record
    bench.session.command(f"alter @vsrc[sin] = [ 0 {emf(RATED_RF_DBM)} {P1DB_HZ} ]")
    bench.save("v(rfout)", *(f"v({node})" for node in nodes))
    step = 1 / P1DB_HZ / 64
    bench.session.command(f"tran {step} {(P1DB_SETTLE + P1DB_PERIODS) / P1DB_HZ} 0 {step}")
    time = bench.session.vector("time")
    window = time >= P1DB_SETTLE / P1DB_HZ
    swing = junction_peaks(devices, lambda node: trace(node)[window])
    out = measure.tone_amplitude(time, bench.session.vector("v(rfout)"), P1DB_HZ, P1DB_PERIODS)
    report(rated_rf_dbm=RATED_RF_DBM, rf_vce_peak_v=swing["vce"], rf_vbe_peak_v=swing["vbe"],
           rf_veb_peak_v=swing["veb"], rf_vcb_peak_v=swing["vcb"], rf_out_dbm=measure.dbm_from_amplitude(out))

    # largest reference current, no RF
    bench.session.command("alter @vsrc[sin] = [ 0 0 1e9 ]")
    bench.session.command(f"alter iiref dc={RATED_IREF}")
    bench.save("i(vcc)", *(f"v({node})" for node in nodes))
    bench.session.command("op")
    time = np.zeros(1)
    high = junction_peaks(devices, lambda node: np.atleast_1d(trace(node)[-1:]))
    report(rated_iref_ua=RATED_IREF * 1e6, iref_vce_max_v=high["vce"],
           iref_power_mw=-RATED_VCC * bench.session.value("i(vcc)") * 1e3,
           iref_cell_current_ma=bench.cell_current() * 1e3)
    bench.session.command(f"alter iiref dc={bench.iref}")
    bench.reread()


# ---------------------------------------------------------------- settle
# A record is (stop, largest step) in s, and a power-up gives its VCC ramp time ahead
# of them. A pin edge takes PIN_RISE from SETTLE_EDGE on.
POWER_UP_RAMPS = {"powerup": (1e-6, 4e-6, 5e-9), "powerup_fast": (100e-9, 1e-6, 1e-9)}
TRIM_STEPS     = {"trim_step": (7, 8), "trim_full": (0, 15)}
STEP_RECORD    = (1e-6, 1e-9)
TEST_RECORD    = (500e-9, 1e-9)
SETTLE_EDGE    = 10e-9
PIN_RISE       = 1e-9
SETTLE_BAND    = 0.01       # of the final value, or of the change of the replica current
TRIM_BAND      = 0.1        # mean trim steps
LEVEL_POINTS   = 250        # points of a pin sweep from 0 V to VCC
CAP_HZ         = 1e6
TRIM_PINS      = [f"vt{bit}" for bit in (3, 2, 1, 0)]


def pwl(*points):
    return "[ " + " ".join(f"{value:g}" for point in points for value in point) + " ]"


def held(volts):
    return pwl((0, volts), (1, volts))


def edge(before, after):
    return pwl((0, before), (SETTLE_EDGE, before), (SETTLE_EDGE + PIN_RISE, after))


def pin_levels(vdd, code, test):
    levels = {f"vt{bit}": vdd if code >> bit & 1 else 0.0 for bit in range(4)}
    levels["vtest"] = vdd if test else 0.0
    return levels


def drive(bench, supply, before, after):
    """Waveforms of VCC and of every pin for the next transient, from one pin state to another."""
    bench.session.command(f"alter @vcc[pwl] = {supply}")
    for name, level in before.items():
        points = held(level) if after[name] == level else edge(level, after[name])
        bench.session.command(f"alter @{name}[pwl] = {points}")


def record(bench, stop, largest, *names):
    bench.save(*names)
    bench.session.command(f"tran {largest / 10:g} {stop:g} 0 {largest:g}")
    return bench.session.vector("time"), [bench.session.vector(name) for name in names]


def cell_trace(bench, traces):
    return np.mean(traces[:len(bench.cell_probes)], axis=0)


def replica_current(bench):
    bench.save("i(virep)")
    bench.session.command("op")
    return -bench.session.value("i(virep)")


def pin_sweep(bench, source, *probes):
    """A pin from 0 V to VCC at the conditions that set() left, as (volts, probe traces, pin current)."""
    bench.save(*probes, f"i({source})")
    bench.session.command(f"dc {source} 0 {bench.vdd:g} {bench.vdd / LEVEL_POINTS:g}")
    volts = np.real(bench.session.vector("v-sweep"))
    if volts.size != LEVEL_POINTS + 1:
        raise SimulationError(f"the sweep of {source} gave {volts.size} points, not {LEVEL_POINTS + 1}")
    return volts, [bench.session.vector(probe) for probe in probes], bench.session.vector(f"i({source})")


def pin_capacitance(bench, source):
    bench.session.command(f"alter @{source}[acmag] = 1")
    bench.save(f"i({source})")
    bench.session.command(f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}")
    current = bench.session.vector(f"i({source})")[0]
    bench.session.command(f"alter @{source}[acmag] = 0")
    return measure.input_capacitance(current, CAP_HZ)


def run_settle():
    vdd = float(os.environ["SIGNOFF_VDD"])
    first_ramp = POWER_UP_RAMPS["powerup"][0]

    # An op or a sweep takes the pins' dc values and a transient their pwl, so
    # set() and drive() leave each other's settings alone.
    bench = Bench("RSRC rfin 0 50\nRLOAD rfout 0 50", extra=f"pwl(0 0 {first_ramp:g} {vdd:g})",
                  pins="pwl(0 0 1 0)", coupled=False)
    bench.trim()
    report(vdd_v=bench.vdd, temp_c=bench.temp)
    final = bench.cell_current()
    cells = bench.cell_probes
    trimmed = pin_levels(vdd, bench.code, False)
    currents = {}
    for code in (0, 15):
        bench.set(vdd, bench.temp, code, False)
        currents[code] = bench.cell_current()
    step = (currents[15] - currents[0]) / 15

    # The pin sweeps come before any transient. After the TEST transient a sweep
    # of TRIM3 failed to converge at 0.37 V, with source stepping exhausted.

    # input levels, each trim pin swept with the others low
    leakage, levels, strict = [], [], []
    for source in TRIM_PINS:
        bench.set(vdd, bench.temp, 0, False)
        volts, traces, current = pin_sweep(bench, source, *cells)
        response = np.mean(traces, axis=0)
        share = TRIM_BAND * step / abs(response[-1] - response[0])
        levels.append(measure.switching_levels(volts, response))
        strict.append(measure.switching_levels(volts, response, share, 1.0 - share))
        leakage.append(np.max(np.abs(current)))
    trim_vil, trim_vih = measure.worst_levels(levels)
    trim_off, trim_on = measure.worst_levels(strict)
    report(trim_vil_v=trim_vil, trim_vih_v=trim_vih, trim_off_below_v=trim_off, trim_on_above_v=trim_on)

    bench.set(vdd, bench.temp, bench.code, False)
    volts, traces, current = pin_sweep(bench, "vtest", "i(virep)")
    test_vil, test_vih = measure.switching_levels(volts, -traces[0])
    leakage.append(np.max(np.abs(current)))
    report(test_vil_v=test_vil, test_vih_v=test_vih, pin_current_max_na=float(max(leakage)) * 1e9)

    # input capacitance, every pin low and then every pin high
    capacitance = {source: [] for source in [*TRIM_PINS, "vtest"]}
    for code, test in ((0, False), (15, True)):
        bench.set(vdd, bench.temp, code, test)
        for source in capacitance:
            capacitance[source].append(pin_capacitance(bench, source))
    report(trim_cap_ff=max(max(capacitance[source]) for source in TRIM_PINS) * 1e15,
           test_cap_ff=max(capacitance["vtest"]) * 1e15)
    bench.session.command("option method=gear")

    # power-up from VCC at 0 V, pins at their levels from the start
    for name, (ramp, stop, largest) in POWER_UP_RAMPS.items():
        drive(bench, pwl((0, 0), (ramp, vdd)), trimmed, trimmed)
        time, traces = record(bench, stop, largest, *cells)
        trace = cell_trace(bench, traces)
        report(**{f"settle_{name}_ns": measure.settling_time(time, trace, 0.0, SETTLE_BAND * final, final) * 1e9,
                  f"overshoot_{name}_pct": 100 * measure.overshoot(time, trace, 0.0, 0.0, final) / final})

    # trim code changes with TEST low
    for code in {code for pair in TRIM_STEPS.values() for code in pair} - set(currents):
        bench.set(vdd, bench.temp, code, False)
        currents[code] = bench.cell_current()
    for name, (old, new) in TRIM_STEPS.items():
        drive(bench, held(vdd), pin_levels(vdd, old, False), pin_levels(vdd, new, False))
        time, traces = record(bench, *STEP_RECORD, *cells)
        trace = cell_trace(bench, traces)
        report(**{f"settle_{name}_ns": measure.settling_time(time, trace, SETTLE_EDGE, TRIM_BAND * step,
                                                             currents[new]) * 1e9,
                  f"overshoot_{name}_steps": measure.overshoot(time, trace, SETTLE_EDGE, currents[old],
                                                               currents[new]) / step})

    # TEST high and low at the trimmed code
    states = {}
    for test in (False, True):
        bench.set(vdd, bench.temp, bench.code, test)
        states[test] = (bench.cell_current(), replica_current(bench))
    for name, (old, new) in {"on": (False, True), "off": (True, False)}.items():
        drive(bench, held(vdd), pin_levels(vdd, bench.code, old), pin_levels(vdd, bench.code, new))
        time, traces = record(bench, *TEST_RECORD, *cells, "i(virep)")
        replica_before, (cell_after, replica_after) = states[old][1], states[new]
        band = SETTLE_BAND * abs(replica_after - replica_before)
        cell = cell_trace(bench, traces)
        report(**{f"settle_test_{name}_ns": measure.settling_time(time, -traces[-1], SETTLE_EDGE, band,
                                                                  replica_after) * 1e9,
                  f"settle_test_{name}_cell_ns": measure.settling_time(time, cell, SETTLE_EDGE,
                                                                       SETTLE_BAND * cell_after, cell_after) * 1e9,
                  f"test_{name}_glitch_pct": 100 * measure.peak_deviation(time, cell, SETTLE_EDGE,
                                                                          cell_after) / cell_after})

    bench.reread()


# ---------------------------------------------------------------- prbs
# NRZ at 25 Gb/s from a 50 ohm source, 100 mV peak to peak at a matched RFIN. Its
# 50 mV peak lies about 10 dB under the input's 1-dB point at 5 GHz, so the eye shows
# the linear response alone. Under the signal the cells' bias settles with a time
# constant of about 9 ns, so each pattern runs whole periods for at least 45 ns before
# its record of PRBS_PERIODS periods.
BIT_TIME       = 40e-12
EDGE_TIME      = 20e-12       # 0 to 100 %, linear, 12 ps from 20 to 80 %
PRBS_EMF       = 0.1          # V, either side of 0
LONG_RUN       = 31
PRBS_SETTLE    = 45e-9        # least settling time before the record
PRBS_PERIODS   = 2
PRBS_STEPS     = 64           # sampling instants tried in a bit
PRBS_DELAY     = 0.5e-9       # latest sampling instant searched after a bit's start
PRBS_STEP      = 2e-12        # largest time step
SETTLED_SHARE  = 0.001        # of the swing, mean levels from one period to the next
EYE_POINTS     = 32           # in a bit, in the saved record
CORNER_BAND    = (1e6, 2e9)
CORNER_POINTS  = 50           # a decade
CORNER_REF_HZ  = 1e9
PWL_PAIRS      = 8            # time-value pairs a deck line


def prbs7():
    """One period of PRBS7, x^7 + x^6 + 1, from the register all ones."""
    state, bits = 0x7F, []
    for _ in range(127):
        bit = (state >> 6 ^ state >> 5) & 1
        state = (state << 1 | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def long_run_pattern():
    """PRBS7 from one of its 0-to-1 edges, then a run of 31 ones and one of 31 zeros, which the
    pattern's own last 0 and first 1 bound, so each run is exactly LONG_RUN bits."""
    bits = prbs7()
    start = next(index for index in range(bits.size) if bits[index - 1] == 0 and bits[index] == 1)
    return np.concatenate([np.roll(bits, -start), np.ones(LONG_RUN, int), np.zeros(LONG_RUN, int)])


def nrz_points(bits, amplitude):
    """PWL points of one period of NRZ, which ends at the level it starts from so that r=0 repeats it."""
    levels = [amplitude if bit else -amplitude for bit in bits]
    points = [(0.0, levels[-1])]
    for index, level in enumerate(levels):
        before = levels[index - 1]
        if level != before:
            if index:
                points.append((index * BIT_TIME, before))
            points.append((index * BIT_TIME + EDGE_TIME, level))
    points.append((len(bits) * BIT_TIME, levels[-1]))
    return points


def pwl_source(name, node, points, ac=False):
    pairs = [f"{time:.6g} {value:g}" for time, value in points]
    lines = [" ".join(pairs[index:index + PWL_PAIRS]) for index in range(0, len(pairs), PWL_PAIRS)]
    head = f"{name} {node} 0 dc 0" + (" ac 1" if ac else "")
    return "\n".join([f"{head} pwl(", *(f"+ {line}" for line in lines), "+ ) r=0"])


PATTERNS = {"prbs7": prbs7, "run31": long_run_pattern}


# The two patterns add through VCVS whose gains switch one on at a time, because a PWL
# source of that length cannot be altered through the shared library's 1023 characters.
# The AC sweep takes the PRBS7 source's AC value through the same gain.
def prbs_ports():
    return "\n".join([
        pwl_source("VPRBS7", "prbs7", nrz_points(prbs7(), PRBS_EMF), ac=True),
        pwl_source("VRUN31", "run31", nrz_points(long_run_pattern(), PRBS_EMF)),
        "EPRBS7 src mix prbs7 0 1",
        "ERUN31 mix 0 run31 0 0",
        f"RSRC src rfin {SOURCE_OHM}",
        f"RLOAD rfout 0 {SOURCE_OHM}",
    ])


def select_pattern(bench, name):
    for pattern in PATTERNS:
        bench.session.command(f"alter @e{pattern}[gain]={1 if pattern == name else 0}")


def lower_corner_figures(freq, s21_db):
    """S21 at 1 GHz and the highest frequency below it with S21 3 dB under that."""
    reference = measure.spot(freq, s21_db, CORNER_REF_HZ)
    return {"s21_1ghz_db": reference,
            "lower_corner_mhz": measure.lower_corner(freq, s21_db, reference, CORNER_REF_HZ) / 1e6}


def pattern_figures(name, time, out, bits, settle, delays):
    """The eye and the longest runs' sag over the record's PRBS_PERIODS periods, from settle on."""
    record = np.tile(bits, PRBS_PERIODS)
    found = measure.eye(time, out, record, settle, BIT_TIME, delays)
    change = measure.period_change(found.levels, record, bits.size) / found.swing
    if change > SETTLED_SHARE:
        raise measure.MeasureError(f"{name}: the record's periods differ by {100 * change:.3g} % of the swing, "
                                   f"so the response has not settled")
    sag_ones, run_ones = measure.worst_sag(found.levels, record, 1)
    sag_zeros, run_zeros = measure.worst_sag(found.levels, record, 0)
    return found, {f"{name}_eye_pct": 100 * found.share, f"{name}_swing_mv": found.swing * 1e3,
                   f"{name}_sag_ones_pct": 100 * sag_ones, f"{name}_run_ones_bits": run_ones,
                   f"{name}_sag_zeros_pct": 100 * sag_zeros, f"{name}_run_zeros_bits": run_zeros,
                   f"{name}_delay_ps": found.delay * 1e12, f"{name}_period_change_pct": 100 * change}


def run_prbs():
    bench = Bench(prbs_ports(), coupled=False)
    bench.trim()
    report(choke_nh=bench.choke or macro_choke_nh(TOP.read_text()), bit_rate_gbps=1e-9 / BIT_TIME,
           input_mvpp=PRBS_EMF * 1e3)

    # lower corner against S21 at 1 GHz, 1 V of AC behind 50 ohm
    bench.save("v(rfout)")
    bench.session.command(f"ac dec {CORNER_POINTS} {CORNER_BAND[0]:g} {CORNER_BAND[1]:g}")
    freq = np.real(bench.session.vector("frequency"))
    report(**lower_corner_figures(freq, measure.db(2 * bench.session.vector("v(rfout)"))))

    # each pattern, PRBS7 first: its delay places the search for the long runs' pattern
    delays = np.arange(round(PRBS_DELAY / BIT_TIME * PRBS_STEPS)) * BIT_TIME / PRBS_STEPS
    for name in PATTERNS:
        bits = PATTERNS[name]()
        period = bits.size * BIT_TIME
        settle = math.ceil(PRBS_SETTLE / period) * period
        stop = settle + PRBS_PERIODS * period + PRBS_DELAY + BIT_TIME
        select_pattern(bench, name)
        bench.save("v(rfout)")
        bench.session.command(f"tran {PRBS_STEP / 2:g} {stop:g} {settle - BIT_TIME:g} {PRBS_STEP:g}")
        time = np.real(bench.session.vector("time"))
        out = np.real(bench.session.vector("v(rfout)"))
        found, figures = pattern_figures(name, time, out, bits, settle, delays)
        report(**figures)
        if name == "prbs7":
            report(rfout_sign=found.sign)
            delays = found.delay + (np.arange(PRBS_STEPS + 1) - PRBS_STEPS // 2) * BIT_TIME / PRBS_STEPS
        grid = settle + np.arange(math.floor((stop - settle) / BIT_TIME * EYE_POINTS) + 1) * BIT_TIME / EYE_POINTS
        tables.write_table(bench.folder / f"{name}.csv", ["time_s", "rfout_v"],
                           [grid - settle, np.interp(grid, time, out)])
    bench.reread()


# ---------------------------------------------------------------- model
MODEL_STEP     = 0.1e9
RECORD_SETTING = "VARTWA_RECORD"


def run_model():
    """The transistors and the model on one netlist, one trim and one mismatch draw."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = Path(macro(folder)[-1]).read_text()
    ports = blocks.Ports(blocks.macro_parts(text)[2], blocks.couplings(text))
    bench = Bench(ports.deck(), taps=blocks.TAPS)
    bench.trim()
    currents = bench.cell_currents()
    report(cell_current_ma=float(np.mean(currents)) * 1e3)
    points = round((BAND[1] - BAND[0]) / MODEL_STEP) + 1

    # whole macro, every hold let go
    bench.save()
    bench.session.command(f"sp lin {points} {BAND[0]} {BAND[1]}")
    freq = np.real(bench.session.vector("frequency"))
    measured = [bench.session.vector(name) for name in ("s_1_1", "s_2_1", "s_2_2")]
    bench.save()
    bench.session.command(f"noise v(rfout) vp1 lin 2 {TONE_HZ} {TONE_HZ * 1.001}")
    density = bench.session.vector(bench.session.noise_spectrum_plot() + ".inoise_spectrum")[0] ** 2
    tone = int(np.argmin(np.abs(freq - TONE_HZ)))

    # block simulations, every node held
    ports.hold(bench.session, True)
    frequency, admittance = ports.admittance(bench.session, f"ac lin {points} {BAND[0]} {BAND[1]}")
    if not np.allclose(frequency, freq, rtol=1e-9):
        raise SimulationError("the block runs and the whole macro differ in frequency")
    noise = blocks.cell_noise(bench.session, ports, admittance[tone], freq[tone], bench.temp)
    ports.hold(bench.session, False)

    # model
    amplifier = model.Amplifier(blocks.blocks(freq, admittance, ports, bench.temp))
    predicted = [amplifier.s11(), amplifier.s21(), amplifier.s22()]
    error = np.abs(measure.db(predicted[1]) - measure.db(measured[1]))
    own, theirs = band_figures(freq, *predicted), band_figures(freq, *measured)
    report(s21_error_db=float(error.max()), s21_error_ghz=float(freq[np.argmax(error)] / 1e9),
           **{f"model_{name}": value for name, value in own.items()},
           model_nf_10ghz_db=amplifier.noise_figure_db(*noise, tone), **theirs,
           nf_10ghz_db=measure.noise_figure_db(density, SOURCE_OHM),
           yield_gap=own["s21_8db_pass"] - theirs["s21_8db_pass"])

    tables.write_table(bench.folder / "model.csv", ["frequency_hz", "transistor_s21_db", "model_s21_db"],
                       [freq, measure.db(measured[1]), measure.db(predicted[1])])
    if switched_on(RECORD_SETTING):
        np.savez_compressed(Path(bench.folder, "record.npz"), frequency=freq, admittance=admittance,
                            base_noise=noise[0], collector_noise=noise[1], cross=noise[2],
                            readings=np.array([bench.readings[code] for code in range(16)]), code=bench.code,
                            cell_currents=currents, temperature=bench.temp, model_s21=predicted[1],
                            transistor_s21=measured[1])
    bench.reread()


BENCHES = {"model": run_model, "sp": run_sp, "noise": run_noise, "tran": run_tran, "dc": run_dc, "p1db": run_p1db,
           "psrr": run_psrr, "settle": run_settle, "stress": run_stress, "prbs": run_prbs}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m vartwa.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (SettingError, SimulationError, trim.TrimError, measure.MeasureError, tables.TableError,
            model.ModelError, wiring.WiringError, KeyError, OSError) as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
