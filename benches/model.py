#!/usr/bin/env python3
"""Model bench: block simulations, parameter fit, the model in Verilator,
and the whole chain on transistors for the comparison."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time

import model_fit as fit
from op_check import check as op_problem

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "strathmix.sp")
ANALOG = os.path.join(ROOT, "cells", "strathmix_analog.sp")
FIXTURE = os.path.join(ROOT, "benches", "fixture.inc")
ENABLED = os.path.join(ROOT, "benches", "enabled.inc")
SOLVER = os.path.join(ROOT, "benches", "solver.inc")
MODEL_BINARY = os.path.join(ROOT, "build", "model", "strathmix_model_tb")

# acceptance stimulus
RF_HZ = 60e9
LO_HZ = 29.5e9
IF_HZ = RF_HZ - 2 * LO_HZ
RF_DBM = -30.0
LO_DBM = 0.0

# LO powers of the gain law, the weak one also compared on the whole chain
LO_WEAK_DBM = -2.0
LO_STRONG_DBM = 2.0

# band edges with the LO at (f_RF - 1 GHz) / 2, as the conv bench has them,
# and a window of whole common periods for each
EDGE_LO_HZ = {57e9: 28e9, 64e9: 31.5e9}
EDGE_WINDOW = {57e9: 1e-9, 64e9: 2e-9}

# core run: two IFs for the pole, as the ifbw bench has them, and two drive
# levels for the compression, as available power at rf_in
POLE_RF_HZ = (59.5e9, 63e9)
POLE_DBM = -40.0
DRIVE_DBM = (-20.0, -12.0)

# 0.5 ps steps and a 2 ns window of whole periods after 2 ns of settling
# from the LO's start. Each step of the LO settles for half as long.
# --at settle_ns=4 (SIGNOFF_SETTLE_NS) lengthens both in every gain run, to
# check that settling against a longer one. It must stay a multiple of 2 ns,
# or the core run's drive steps leave whole periods, which its deck refuses.
STEP = "0.5p"
SETTLE = 2e-9
WINDOW = 2e-9
LO_STEP_SHARE = 0.5

# core run: drive steps after the small-signal window, then the RF back at
# the acceptance level and the LO weak and strong, each read over the same
# short window as a drive step
CORE_STEP_SETTLE = 0.5e-9
CORE_STEP_WINDOW = 1e-9
CORE_LO_DBM = (LO_WEAK_DBM, LO_STRONG_DBM)

# whole chain: the LO weak after the window at 0 dBm
CHAIN_LO_DBM = (LO_DBM, LO_WEAK_DBM)

# leak run: 0 dBm, then 2 dB more, each read over 1 ns as the leak bench
LEAK_WINDOW = 1e-9
LEAK_STEP_DBM = 2.0

# power-down run: bias_en falls at 20 ns. The supply current still falls
# slowly for hundreds of nanoseconds as the bias lines discharge, so it is
# read over the pd bench's last window.
PD_FALL = 20e-9
PD_ENABLED = (10e-9, 19e-9)
PD_WINDOW = (400e-9, 500e-9)

# the IF load of the fixture, differential
LOAD_OHMS = 50.0

# model sweep of RF power for the compression point
SWEEP_START_DBM = -40.0
SWEEP_STEP_DBM = 0.5
SWEEP_COUNT = 101


class BenchError(Exception):
    pass


def source_amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source that has dbm available."""
    return 2 * fit.dbm_amplitude(dbm)


# Netlist pieces

def statements(path):
    """Lines of a SPICE file with '+' continuations joined."""
    joined = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line)
    return joined


def top_pieces():
    """Parameter lines and instances of the analog top, without its includes."""
    params, instances, header = [], [], None
    inside = False
    for line in statements(TOP):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt" and line.split()[1] == "strathmix":
            inside, header = True, line
        elif word == ".ends":
            inside = False
        elif inside and word and not word.startswith("*"):
            instances.append(line)
        elif not inside and word == ".param":
            params.append(line)
    if header is None or not instances:
        raise BenchError(f"{TOP}: no strathmix subcircuit found")
    return params, header, instances


def instance(instances, name):
    found = [line for line in instances if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise BenchError(f"{TOP}: instance {name} found {len(found)} times")
    return found[0]


def top_subckt():
    params, header, instances = top_pieces()
    return "\n".join(params + [header] + instances + [".ends strathmix"])


def core_stage_subckt():
    """The analog top without its RF balun, so that the bases and vb_rf are
    ports. The shunt inductor stays with the core."""
    params, _, instances = top_pieces()
    kept = [line for line in instances if line.split()[0].lower() != "xbalun_rf"]
    if len(kept) != len(instances) - 1:
        raise BenchError(f"{TOP}: the RF balun was not found")
    header = (".subckt core_stage rf_p rf_n vb_rf lo_in if_p if_n iref bias_en "
              "clamp avdd dvdd gnd")
    return "\n".join(params + [header] + kept + [".ends core_stage"])


def rf_network_subckt():
    params, _, instances = top_pieces()
    lines = [".subckt rf_network rf_in rf_p rf_n vb_rf gnd",
             instance(instances, "Xbalun_rf"), instance(instances, "Xlshunt"),
             ".ends rf_network"]
    return "\n".join(params + lines)


def analog_block(netlist):
    """strathmix_analog from its schematic, without the includes of its
    blocks, which signoff's netlist holds. Nothing once the netlist has the
    block itself, as it will when the block is drawn and listed."""
    with open(netlist, errors="replace") as handle:
        if re.search(r"^\s*\.subckt\s+strathmix_analog\s", handle.read(), re.M | re.I):
            return ""
    lines = [line for line in statements(ANALOG)
             if not line.lower().startswith(".include")]
    if not any(re.match(r"\s*\.subckt\s+strathmix_analog\s", line, re.I) for line in lines):
        raise BenchError(f"{ANALOG}: no strathmix_analog subcircuit found")
    return "\n".join(lines) + "\n"


def fixture_text():
    """benches/fixture.inc with the analog top written out in place."""
    lines = []
    for line in statements(FIXTURE):
        if line.lower().startswith(".include") and "strathmix.sp" in line:
            lines.append(top_subckt())
        else:
            lines.append(line)
    return "\n".join(lines)


def enabled_text(core_stage=False):
    # The deck is written elsewhere, so the files that enabled.inc includes
    # are written out in place.
    lines = []
    for line in statements(ENABLED):
        if line.lower().startswith(".include"):
            lines += statements(os.path.join(os.path.dirname(ENABLED), line.split()[1]))
        else:
            lines.append(line)
    text = "\n".join(lines)
    if core_stage:
        text = text.replace("v(xdut.vb_rf)", "v(vb_rf)")
    return text


def preamble(title):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    pdk = os.environ.get("PDK_ROOT")
    if not header or not netlist or not pdk:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and PDK_ROOT must be set")
    stdcell = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                           "spice", "sg13g2_stdcell.spice")
    for path in (header, netlist, stdcell):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    return (f"* {title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {stdcell}\n"
            + analog_block(netlist))


def lo_source(lo_hz=LO_HZ, levels=((0.0, LO_DBM),)):
    """The LO behind its 50 ohm as one sine whose amplitude steps. levels
    holds (start, dBm), the first at 0 s. Each step falls on a zero crossing
    of the sine, so the drive keeps its phase and has no jump."""
    if not levels or levels[0][0] != 0:
        raise BenchError("the LO's first level must start at 0 s")
    terms = []
    previous = 0.0
    for start, dbm in levels:
        if abs(2 * start * lo_hz - round(2 * start * lo_hz)) > 1e-6:
            raise BenchError(f"an LO step at {start:g} s is not on a zero crossing "
                             f"of {lo_hz:g} Hz")
        amplitude = source_amplitude(dbm)
        change = amplitude - previous
        if start == 0:
            terms.append(f"{change:.6g}")
        else:
            sign = "-" if change < 0 else "+"
            terms.append(f" {sign} {abs(change):.6g}*u(time-{start:g})")
        previous = amplitude
    omega = 2 * math.pi * lo_hz
    return (f"blo lo_src 0 v=({''.join(terms)})*sin({omega:.12g}*time)\n"
            "rlo lo_src lo_in 50\n")


def step_windows(start, settle, window, count):
    """Read windows of count levels that follow each other from start, each
    level settling before its window."""
    windows = []
    for _ in range(count):
        windows.append((start + settle, start + settle + window))
        start += settle + window
    return windows


def lo_step_settle():
    return LO_STEP_SHARE * SETTLE


def tone_chain(prefix, first, last, tones):
    """Sine sources in series from node first to node last. Each tone is
    (amplitude, frequency, delay)."""
    lines = []
    nodes = [first] + [f"{prefix}{index}" for index in range(1, len(tones))] + [last]
    for index, (amplitude, freq, delay) in enumerate(tones):
        lines.append(f"v{prefix}{index} {nodes[index + 1]} {nodes[index]} dc 0 "
                     f"sin(0 {amplitude:.6g} {freq:g} {delay:g})")
    return "\n".join(lines) + "\n"


def solver_text():
    """benches/solver.inc, the decks' KLU options, written out in place."""
    return "\n".join(statements(SOLVER)) + "\n"


def transient(stop, record, vectors):
    # KLU gave the default solver's figures at about two thirds of its CPU
    # time. It breaks .noise, which no deck here runs.
    return (".options reltol=1e-3\n" + solver_text() +
            f".save {' '.join(vectors)}\n"
            ".control\n"
            f"tran {STEP} {stop:g} 0 {STEP}\n"
            f"wrdata {record} {' '.join(vectors)}\n"
            ".endc\n.end\n")


# Decks

def network_deck(rf_hz=RF_HZ, lo_hz=LO_HZ):
    """Impedances of the RF input network at the bases, rf_in in 50 ohm and
    vb_rf grounded: differential at the RF frequency and common mode at
    2LO, for the whole network and for the shunt inductor alone, and the
    open-circuit differential voltage for 1 V of source at rf_in."""
    params, _, instances = top_pieces()
    shunt = "\n".join([".subckt shunt_network rf_p rf_n vb_rf",
                       instance(instances, "Xlshunt"), ".ends shunt_network"])
    lines = [preamble(f"model: RF input network seen from the bases, {rf_hz / 1e9:g} GHz"),
             rf_network_subckt(), shunt,
             "Xdiff diff_in diff_p diff_n 0 0 rf_network", "rdiff diff_in 0 50",
             "idiff diff_n diff_p dc 0 ac 1",
             "Xcm cm_in cm_p cm_n 0 0 rf_network", "rcm cm_in 0 50",
             "icm_p 0 cm_p dc 0 ac 0.5", "icm_n 0 cm_n dc 0 ac 0.5",
             "Xshunt_diff shunt_p shunt_n 0 shunt_network",
             "ishunt shunt_n shunt_p dc 0 ac 1",
             "Xshunt_cm shunt_cm_p shunt_cm_n 0 shunt_network",
             "ishunt_cm_p 0 shunt_cm_p dc 0 ac 0.5", "ishunt_cm_n 0 shunt_cm_n dc 0 ac 0.5",
             "Xopen open_in open_p open_n 0 0 rf_network",
             "vopen open_src 0 dc 0 ac 1", "ropen open_src open_in 50",
             ".control"]
    # one frequency an analysis, since the echo reads the current plot
    for freq, names in ((2 * lo_hz, (("cm", "zcm"), ("shunt_cm", "zshunt_cm"))),
                        (rf_hz, (("diff", "zdiff"), ("shunt", "zshunt")))):
        lines += [f"ac lin 1 {freq:g} {freq:g}",
                  "let zdiff = v(diff_p) - v(diff_n)",
                  "let zcm = (v(cm_p) + v(cm_n)) / 2",
                  "let zshunt = v(shunt_p) - v(shunt_n)",
                  "let zshunt_cm = (v(shunt_cm_p) + v(shunt_cm_n)) / 2"]
        for name, vector in names:
            lines += [f"let {name}_real = real({vector})",
                      f"let {name}_imag = imag({vector})",
                      f"echo \"{name}_real_ohm = $&{name}_real\"",
                      f"echo \"{name}_imag_ohm = $&{name}_imag\""]
    lines += ["let open_gain = mag(v(open_p) - v(open_n))",
              "echo \"open_voltage_gain = $&open_gain\"", ".endc", ".end", ""]
    return "\n".join(lines)


def source_elements(text, rf_hz=RF_HZ, lo_hz=LO_HZ):
    """Elements of the source that stands for the RF balun and the 50 ohm
    behind it: a resistor across the bases, and two coupled inductors from
    the source voltages. Together with the shunt inductor they give the
    network's differential impedance at the RF frequency and its
    common-mode reactance at 2LO."""
    def impedance(name):
        return complex(fit.echoed(text, f"{name}_real_ohm"),
                       fit.echoed(text, f"{name}_imag_ohm"))

    balun_diff = 1 / (1 / impedance("diff") - 1 / impedance("shunt"))
    balun_cm = 1 / (1 / impedance("cm") - 1 / impedance("shunt_cm"))
    admittance = 1 / balun_diff
    if not admittance.real > 0 or not admittance.imag < 0:
        raise BenchError(f"the balun side is {balun_diff:.4g} ohm, not a resistor "
                         "in parallel with an inductor")
    resistance = 1 / admittance.real
    inductance = -1 / (2 * math.pi * rf_hz * admittance.imag)
    common = 2 * balun_cm.imag / (2 * math.pi * 2 * lo_hz)
    if not common > 0:
        raise BenchError(f"the balun side's common mode is {balun_cm:.4g} ohm, "
                         "not inductive")
    half = (common + inductance / 2) / 2
    coupling = (common - inductance / 2) / (common + inductance / 2)
    return resistance, half, coupling, impedance("diff"), fit.echoed(text, "open_voltage_gain")


def source_lines(resistance, half, coupling):
    return (f"rsrc rf_p rf_n {resistance:.6g}\n"
            f"lsrc_p src_p rf_p {half:.6g}\n"
            f"lsrc_n src_n rf_n {half:.6g}\n"
            f"ksrc lsrc_p lsrc_n {coupling:.6g}\n")


def source_check_deck(resistance, half, coupling, rf_hz=RF_HZ):
    """The source with the shunt inductor, no core: its open-circuit voltage
    for 1 V across the two source voltages, and its impedance."""
    params, _, instances = top_pieces()
    network = "\n".join([".subckt source_network rf_p rf_n src_p src_n vb_rf",
                         instance(instances, "Xlshunt"),
                         source_lines(resistance, half, coupling).rstrip(),
                         ".ends source_network"])
    return "\n".join([
        preamble(f"model: source for the core stage at {rf_hz / 1e9:g} GHz, checked").rstrip()]
        + params + [network,
        "Xopen open_p open_n open_sp open_sn 0 source_network",
        "vopen_p open_sp 0 dc 0 ac 0.5", "vopen_n open_sn 0 dc 0 ac -0.5",
        "Xquiet quiet_p quiet_n 0 0 0 source_network",
        "iquiet quiet_n quiet_p dc 0 ac 1",
        ".control",
        f"ac lin 1 {rf_hz:g} {rf_hz:g}",
        "let open_gain = mag(v(open_p) - v(open_n))",
        "let zsource = v(quiet_p) - v(quiet_n)",
        "let source_real = real(zsource)", "let source_imag = imag(zsource)",
        "echo \"source_open_gain = $&open_gain\"",
        "echo \"source_real_ohm = $&source_real\"",
        "echo \"source_imag_ohm = $&source_imag\"",
        ".endc", ".end", ""])


def core_fixture():
    fixture = fixture_text().replace(
        "Xdut rf_in lo_in if_p if_n iref bias_en clamp avdd dvdd 0 strathmix",
        "Xdut rf_p rf_n vb_rf lo_in if_p if_n iref bias_en clamp avdd dvdd 0 core_stage")
    if "core_stage" not in fixture:
        raise BenchError(f"{FIXTURE}: the macro instance was not found")
    return fixture


def core_timing():
    """Read windows of the core run: the small-signal one, one for each drive
    step and one for each LO step. The run ends with the last."""
    small = (SETTLE, SETTLE + WINDOW)
    drive = step_windows(small[1], CORE_STEP_SETTLE, CORE_STEP_WINDOW, len(DRIVE_DBM))
    lo = step_windows(drive[-1][1], lo_step_settle(), CORE_STEP_WINDOW, len(CORE_LO_DBM))
    return small, drive, lo


def core_deck(source, scale):
    """The core stage from the source that stands for the RF balun. scale is
    the source voltage for 1 V of source at rf_in, so that each drive level
    is given as available power at rf_in."""
    small, drive, lo = core_timing()
    steps = [start - CORE_STEP_SETTLE for start, _ in drive]
    lo_steps = [start - lo_step_settle() for start, _ in lo]
    on_periods = ([(steps[0], freq) for freq in POLE_RF_HZ]
                  + [(start, RF_HZ) for start in steps + lo_steps[:1]])
    for start, freq in on_periods:
        if abs(start * freq - round(start * freq)) > 1e-6:
            raise BenchError(f"a step at {start:g} s is not on a whole period of {freq:g} Hz")

    # Each side's source is half the differential voltage. Both pole tones
    # stop at the first drive step, the 60 GHz tone rises at each step and
    # falls back to the acceptance level as the LO steps begin. The steps
    # fall on whole periods of every tone, so the phase holds.
    def amplitude(dbm):
        return source_amplitude(dbm) * scale / 2

    tones = [(amplitude(RF_DBM), RF_HZ, 0)]
    for freq in POLE_RF_HZ:
        tones.append((amplitude(POLE_DBM), freq, 0))
        tones.append((-amplitude(POLE_DBM), freq, steps[0]))
    level = amplitude(RF_DBM)
    for dbm, start in zip(DRIVE_DBM + (RF_DBM,), steps + lo_steps[:1]):
        tones.append((amplitude(dbm) - level, RF_HZ, start))
        level = amplitude(dbm)
    negative = [(-value, freq, delay) for value, freq, delay in tones]
    lo_levels = [(0.0, LO_DBM)] + list(zip(lo_steps, CORE_LO_DBM))

    return (preamble("model: core stage and shunt inductor from the RF balun's source, LO on")
            + core_stage_subckt() + "\n" + core_fixture() + "\n"
            + enabled_text(core_stage=True) + "\n"
            + tone_chain("sp", "vb_rf", "src_p", tones)
            + tone_chain("sn", "vb_rf", "src_n", negative)
            + source_lines(*source)
            + lo_source(LO_HZ, lo_levels)
            + transient(lo[-1][1], "core.txt", ["v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)"]))


def tone_core_deck(name, source, scale, rf_hz, lo_hz, lo_dbm, window):
    """The core stage from its source with the RF tone at the acceptance
    level, read at the IF load only."""
    amplitude = source_amplitude(RF_DBM) * scale / 2
    return (preamble(f"model: core stage from its source, {rf_hz / 1e9:g} GHz, "
                     f"LO at {lo_hz / 1e9:g} GHz and {lo_dbm:g} dBm")
            + core_stage_subckt() + "\n" + core_fixture() + "\n"
            + enabled_text(core_stage=True) + "\n"
            + tone_chain("sp", "vb_rf", "src_p", [(amplitude, rf_hz, 0)])
            + tone_chain("sn", "vb_rf", "src_n", [(-amplitude, rf_hz, 0)])
            + source_lines(*source)
            + lo_source(lo_hz, [(0.0, lo_dbm)])
            + transient(SETTLE + window, f"{name}.txt", ["v(if_p)", "v(if_n)"]))


def leak_windows():
    return step_windows(0.0, lo_step_settle(), LEAK_WINDOW, 2)


def leak_deck():
    """LO only, as the leak bench, with the LO raised by LEAK_STEP_DBM after
    the first window."""
    low, high = leak_windows()
    step_at = high[0] - lo_step_settle()
    return (preamble("model: 2LO at the RF port and supply current, LO only")
            + fixture_text() + "\n" + enabled_text() + "\n"
            "rrf rf_in rf_sense 50\n"
            "vrf_sense rf_sense 0 0\n"
            + lo_source(LO_HZ, [(0.0, LO_DBM), (step_at, LO_DBM + LEAK_STEP_DBM)])
            + transient(high[1], "leak.txt", ["i(vrf_sense)", "i(vdd)", "i(viref)", "i(vdvdd)"]))


def power_down_deck():
    """Enabled with the LO and RF off, then bias_en low and clamp high by
    transient, as the sequencer leaves them in power-down."""
    enabled = enabled_text().replace(
        "vbias_en bias_en_src 0 {dvdd}",
        f"vbias_en bias_en_src 0 pwl(0 {{dvdd}} {PD_FALL:g} {{dvdd}} {PD_FALL + 0.1e-9:g} 0)"
    ).replace(
        "vclamp clamp_src 0 0",
        f"vclamp clamp_src 0 pwl(0 0 {PD_FALL:g} 0 {PD_FALL + 0.1e-9:g} {{dvdd}})")
    if "pwl" not in enabled or enabled.count("pwl") != 2:
        raise BenchError(f"{ENABLED}: the enable and clamp sources were not found")
    vectors = ["i(vdd)", "i(viref)", "i(vdvdd)"]
    # KLU without the decks' shunt and raised gmin, whose currents (about
    # 0.2 uA at tt) the power-down figure would count
    return (preamble("model: supply current enabled and in power-down")
            + fixture_text() + "\n" + enabled + "\n"
            "rrf rf_in 0 50\nrlo lo_in 0 50\n"
            ".options reltol=1e-4 klu\n"
            f".save {' '.join(vectors)}\n"
            ".control\n"
            f"tran 0.1n {PD_WINDOW[1]:g} 0 1n\n"
            f"wrdata power_down.txt {' '.join(vectors)}\n"
            ".endc\n.end\n")


def chain_windows(window, count):
    """Read windows of a whole-chain run, the first after the settling from
    the start and one for each step of the LO."""
    first = (SETTLE, SETTLE + window)
    return [first] + step_windows(first[1], lo_step_settle(), window, count - 1)


def chain_deck(name, rf_hz, lo_hz, lo_dbms, window):
    """The whole macro with the RF at -30 dBm, as the conv and lodrive
    benches, and the LO stepping through lo_dbms."""
    windows = chain_windows(window, len(lo_dbms))
    starts = [0.0] + [start - lo_step_settle() for start, _ in windows[1:]]
    levels = " then ".join(f"{dbm:g}" for dbm in lo_dbms)
    return (preamble(f"model: whole chain at {rf_hz / 1e9:g} GHz, "
                     f"LO at {lo_hz / 1e9:g} GHz and {levels} dBm")
            + fixture_text() + "\n" + enabled_text() + "\n"
            f"vrf rf_src 0 dc 0 sin(0 {source_amplitude(RF_DBM):.6g} {rf_hz:g})\n"
            "rrf rf_src rf_in 50\n" + lo_source(lo_hz, list(zip(starts, lo_dbms)))
            + transient(windows[-1][1], f"{name}.txt", ["v(if_p)", "v(if_n)"]))


# Running

def run_ngspice(folder, name, deck, transient_run=True):
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(deck)
    wall = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, errors="replace") as handle:
        text = handle.read()
    seconds = time.time() - wall
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"# {name}: ngspice {seconds:.0f} s, {cpu:.0f} s of CPU", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for marker in ("Error", "error:", "Fatal", "aborted", "simulation(s) aborted"):
        if marker in text:
            raise BenchError(f"{name}: ngspice reported '{marker}', see {log}")
    if transient_run:
        problem = op_problem(text)
        if problem:
            raise BenchError(f"{name}: {problem}, see {log}")
    return text, seconds


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def settle_time(text):
    try:
        settle = float(text) * 1e-9
    except ValueError:
        raise BenchError(f"SIGNOFF_SETTLE_NS is '{text}', not a number") from None
    if not 1e-9 <= settle <= 20e-9:
        raise BenchError(f"a settling time of {text} ns is outside 1 to 20 ns")
    return settle


def main(argv=None):
    global SETTLE
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=MODEL_BINARY, help="built model testbench")
    parser.add_argument("--band", action="store_true",
                        help="also compare the model with the whole chain at 57 and 64 GHz")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("model.py: error: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    try:
        SETTLE = settle_time(os.environ.get("SIGNOFF_SETTLE_NS", "2"))
        figures = measure(folder)
        run_model(folder, args.model, figures, args.band)
    except (BenchError, fit.FitError, OSError) as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        return 1
    return 0


def input_source(folder, rf_hz, lo_hz):
    """The source for the core stage at one RF frequency, checked against
    the network, and its voltage for 1 V of source at rf_in."""
    tag = f"{rf_hz / 1e9:g}"
    text, _ = run_ngspice(folder, f"network_{tag}", network_deck(rf_hz, lo_hz),
                          transient_run=False)
    resistance, half, coupling, zout, open_gain = source_elements(text, rf_hz, lo_hz)
    text, _ = run_ngspice(folder, f"source_{tag}",
                          source_check_deck(resistance, half, coupling, rf_hz),
                          transient_run=False)
    source_z = complex(fit.echoed(text, "source_real_ohm"), fit.echoed(text, "source_imag_ohm"))
    if abs(source_z - zout) > 0.01 * abs(zout):
        raise BenchError(f"the core stage's source at {tag} GHz is {source_z:.4g} ohm, "
                         f"the network's {zout:.4g} ohm")
    return (resistance, half, coupling), open_gain / fit.echoed(text, "source_open_gain"), zout


def tone_core_gain(folder, name, source, scale, rf_hz, lo_hz, lo_dbm, window):
    """Available power at rf_in to the IF load, from the core stage."""
    run_ngspice(folder, name, tone_core_deck(name, source, scale, rf_hz, lo_hz, lo_dbm, window))
    time_s, values = fit.read_record(os.path.join(folder, f"{name}.txt"))
    output = fit.differential(values, 1, 2)
    return fit.tone_dbm(time_s, output, SETTLE, SETTLE + window, [rf_hz - 2 * lo_hz],
                        ohms=LOAD_OHMS)[0] - RF_DBM


def measure(folder):
    params = {}
    record = lambda name: fit.read_record(os.path.join(folder, name))

    # sources for the core stage, from the RF input network at each frequency
    sources = {freq: input_source(folder, freq, lo_hz)
               for freq, lo_hz in [(RF_HZ, LO_HZ)] + list(EDGE_LO_HZ.items())}
    source, scale, zout = sources[RF_HZ]
    figure("source_resistance_ohm", zout.real)
    figure("source_reactance_ohm", zout.imag)

    # core stage at the acceptance stimulus: available power at rf_in to the
    # bases, and the bases to the IF load
    run_ngspice(folder, "core", core_deck(source, scale))
    time_s, values = record("core.txt")
    bases = fit.differential(values, 1, 2)
    output = fit.differential(values, 3, 4)
    small, drive, lo = core_timing()
    base_levels = fit.tone_dbm(time_s, bases, *small, [RF_HZ] + list(POLE_RF_HZ))
    if_levels = fit.tone_dbm(time_s, output, *small,
                             [IF_HZ] + [freq - 2 * LO_HZ for freq in POLE_RF_HZ],
                             ohms=LOAD_OHMS)
    front_end = base_levels[0] - RF_DBM
    core_gain = if_levels[0] - base_levels[0]
    pole_gains = [out - base for out, base in zip(if_levels[1:], base_levels[1:])]
    pole_ifs = [freq - 2 * LO_HZ for freq in POLE_RF_HZ]
    pole = fit.if_pole_hz(pole_gains[0], pole_gains[1], *pole_ifs)
    figure("front_end_gain_60_db", front_end)
    figure("core_gain_db", core_gain)
    figure("core_droop_db", pole_gains[0] - pole_gains[1])

    # compression of the core, referred to rf_in through the front end
    points = []
    for dbm, window in zip(DRIVE_DBM, drive):
        base = fit.tone_dbm(time_s, bases, *window, [RF_HZ])[0]
        out = fit.tone_dbm(time_s, output, *window, [IF_HZ], ohms=LOAD_OHMS)[0]
        compression = (out - base) - core_gain
        figure(f"core_compression_{abs(dbm):g}_db", compression)
        points.append((fit.dbm_amplitude(base - front_end), compression))
    reference = fit.dbm_amplitude(RF_DBM)
    saturation, smoothness = fit.rapp_fit(points, reference)
    params["input_p1db_dbm"] = fit.amplitude_dbm(fit.p1db_amplitude(saturation, smoothness))
    params["rapp_smoothness"] = smoothness

    # Conversion gain at 1 GHz IF. Every gain was measured at the acceptance
    # level, so the model's own compression there is added back.
    at_reference = fit.rapp_compression_db(reference, saturation, smoothness)
    gains = {LO_DBM: front_end + core_gain}
    params["conversion_gain_60_db"] = gains[LO_DBM] - at_reference
    params["if_pole_hz"] = pole

    # gain against LO power, from the same run's LO steps
    for lo_dbm, window in zip(CORE_LO_DBM, lo):
        gains[lo_dbm] = fit.tone_dbm(time_s, output, *window, [IF_HZ],
                                     ohms=LOAD_OHMS)[0] - RF_DBM
    for lo_dbm in (LO_WEAK_DBM, LO_STRONG_DBM):
        figure(f"core_gain_change_{'weak' if lo_dbm < LO_DBM else 'strong'}_db",
               gains[lo_dbm] - gains[LO_DBM])
    slope, curvature = fit.lo_gain_law(gains, LO_DBM)
    params["lo_gain_slope_db_per_db"] = slope
    params["lo_gain_curvature_db_per_db2"] = curvature

    # band edges, each from the core stage with its own source and LO
    for freq, lo_hz in EDGE_LO_HZ.items():
        edge_source, edge_scale, _ = sources[freq]
        tag = f"{freq / 1e9:g}"
        gain = tone_core_gain(folder, f"core_{tag}", edge_source, edge_scale, freq, lo_hz,
                              LO_DBM, EDGE_WINDOW[freq])
        params[f"conversion_gain_{tag}_db"] = gain - at_reference

    # 2LO leakage and supply current with the LO on
    run_ngspice(folder, "leak", leak_deck())
    time_s, values = record("leak.txt")
    low, high = leak_windows()
    leak_low = fit.tone_dbm(time_s, values[:, 0], *low, [2 * LO_HZ], current=True)[0]
    leak_high = fit.tone_dbm(time_s, values[:, 0], *high, [2 * LO_HZ], current=True)[0]
    params["lo2_leakage_dbm"] = leak_low
    params["lo2_leakage_slope_db_per_db"] = fit.slope_db_per_db(
        LO_DBM, leak_low, LO_DBM + LEAK_STEP_DBM, leak_high)
    supply = -(values[:, 1] + values[:, 2] + values[:, 3])
    params["supply_current_enabled_ma"] = 1e3 * fit.window_mean(time_s, supply, *low)

    # supply current with the LO off and in power-down
    run_ngspice(folder, "power_down", power_down_deck())
    time_s, values = record("power_down.txt")
    supply = -(values[:, 0] + values[:, 1] + values[:, 2])
    params["supply_current_lo_off_ma"] = 1e3 * fit.window_mean(time_s, supply, *PD_ENABLED)
    params["supply_current_power_down_ua"] = 1e6 * fit.window_mean(time_s, supply, *PD_WINDOW)

    for name, value in params.items():
        shown = value / 1e9 if name == "if_pole_hz" else value
        figure("if_pole_ghz" if name == "if_pole_hz" else name, shown)
    return params


def run_model_tb(folder, command, params, tag, rf_hz, lo_hz, lo_dbm, sweep_count):
    """The model testbench at one RF and LO tone: the segments it held and
    the gain in each, the acceptance level first."""
    record = os.path.join(folder, f"model_if{tag}.txt")
    segments = os.path.join(folder, f"model_segments{tag}.txt")
    plusargs = [f"+{name}={value:.9g}" for name, value in params.items()]
    plusargs += [f"+record={record}", f"+segments={segments}",
                 f"+rf_hz={rf_hz:g}", f"+lo_hz={lo_hz:g}", f"+lo_dbm={lo_dbm:g}",
                 f"+accept_dbm={RF_DBM:g}",
                 f"+sweep_start_dbm={SWEEP_START_DBM:g}",
                 f"+sweep_step_dbm={SWEEP_STEP_DBM:g}",
                 f"+sweep_count={sweep_count}"]
    log = os.path.join(folder, f"model{tag}.log")
    with open(log, "w") as handle:
        result = subprocess.run(command + plusargs, cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if (result.returncode != 0 or "model run done" not in text
            or re.search(r"%Error|FATAL|ERROR|FAIL", text)):
        raise BenchError(f"the model run failed, see {log}")

    time_s, values = fit.read_record(record)
    output = fit.differential(values, 1, 2)
    rows = read_segments(segments)
    if len(rows) != sweep_count + 1:
        raise BenchError(f"{segments}: {len(rows)} segments, expected {sweep_count + 1}")
    gains = []
    for start, stop, dbm in rows:
        middle = start + (stop - start) / 2
        window = (middle - WINDOW / 2, middle + WINDOW / 2)
        gains.append(fit.tone_dbm(time_s, output, *window, [abs(rf_hz - 2 * lo_hz)],
                                  ohms=LOAD_OHMS)[0] - dbm)
    return rows, gains


def transistor_gains(folder, name, rf_hz, lo_hz, lo_dbms, window):
    """Gain of the whole chain at each LO level of one run."""
    run_ngspice(folder, name, chain_deck(name, rf_hz, lo_hz, lo_dbms, window))
    time_s, values = fit.read_record(os.path.join(folder, f"{name}.txt"))
    output = fit.differential(values, 1, 2)
    return [fit.tone_dbm(time_s, output, *read, [abs(rf_hz - 2 * lo_hz)],
                         ohms=LOAD_OHMS)[0] - RF_DBM
            for read in chain_windows(window, len(lo_dbms))]


def run_model(folder, binary, params, band=False):
    if not os.access(binary, os.X_OK):
        raise BenchError(f"{binary}: not built, run make model")

    # the whole chain on transistors with the LO at 0 dBm and then weak,
    # then the model over RF power
    chain, chain_weak = transistor_gains(folder, "chain", RF_HZ, LO_HZ, CHAIN_LO_DBM, WINDOW)
    figure("transistor_gain_60_db", chain)
    rows, gains = run_model_tb(folder, [binary], params, "", RF_HZ, LO_HZ, LO_DBM, SWEEP_COUNT)
    figure("model_gain_60_db", gains[0])
    figure("gain_error_db", gains[0] - chain)
    figure("ip1db_dbm", fit.p1db_from_sweep([row[2] for row in rows[1:]], gains[1:]))

    # the weak LO, and the band edges when asked, at the acceptance level
    cases = [("lo_weak", RF_HZ, LO_HZ, LO_WEAK_DBM, chain_weak)]
    if band:
        cases += [(f"{freq / 1e9:g}", freq, lo_hz, LO_DBM,
                   transistor_gains(folder, f"chain_{freq / 1e9:g}", freq, lo_hz, [LO_DBM],
                                    EDGE_WINDOW[freq])[0])
                  for freq, lo_hz in EDGE_LO_HZ.items()]
    for tag, rf_hz, lo_hz, lo_dbm, chain in cases:
        figure(f"transistor_gain_{tag}_db", chain)
        _, gains = run_model_tb(folder, [binary], params, f"_{tag}", rf_hz, lo_hz, lo_dbm, 2)
        figure(f"model_gain_{tag}_db", gains[0])
        figure(f"gain_error_{tag}_db", gains[0] - chain)


def read_segments(path):
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if len(fields) != 3:
                    raise BenchError(f"{path}: line {number} is not 'start stop dBm'")
                rows.append(tuple(float(field) for field in fields))
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    return rows


if __name__ == "__main__":
    sys.exit(main())
