#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilona import tankfit, waves  # noqa: E402
from ilona.bench import BenchError, recorded_control, run_deck  # noqa: E402

DRIVE_HZ = 2.45e9
SMALL_MV = 20
AMPLITUDES_MV = (SMALL_MV, 100, 250, 400, 550, 700, 850, 1000, 1150)
SENSOR_MID = 1.0e-12
SENSOR_HI = 1.2e-12
SENSORS_PF = (0.8, 0.9, 1.0, 1.1, 1.2)
FULL_CODE = 15
DRIVE_NS = 8.0
DRIVE_PERIODS = 8
COMPARE_NS = (15.0, 40.0)

# The gm cell and tail with their wiring are the core; every other instance of the top level
# but the coil loads the tank beside the sensor. The core reaches the tank through its routes'
# resistance.
CORE = ("xtail", "xgm", "xwire_tail", "xwire_foot", "xwire_vb",
        "xroute_tail", "xroute_foot", "xroute_vb", "xroute_tankp", "xroute_tankn")
COIL = "xcoil"
TOP = Path("spice/ilona_tank.spice")
FIXTURE = Path("benches/ilona_bench.spice")


# TOP LEVEL SPLIT

def split_top(text):
    """Instance lines of the top level, as (core, rest), with the coil left out of both."""
    body = re.search(r"(?ims)^\.subckt\s+ilona_tank\b[^\n]*\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{TOP}: no subcircuit ilona_tank")
    core, rest, names = [], [], set()
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise BenchError(f"{TOP}: continuation lines are not read here: {line.strip()}")
        name = words[0].lower()
        names.add(name)
        if name == COIL:
            continue
        (core if name in CORE else rest).append(line.strip())
    missing = [name for name in CORE + (COIL,) if name not in names]
    if missing:
        raise BenchError(f"{TOP}: no instance {', '.join(missing)}")
    return core, rest


PORTS = "VDD VDDD VSS IBIAS EN B0 B1 B2 B3 TANKP TANKN CLKDIV"


def subcircuit(name, lines):
    return "\n".join([f".subckt {name} {PORTS}", *lines, f".ends {name}"])


# DECKS

def bias_current(text):
    """IBIAS as the whole-circuit fixture sets it, so both see one bias."""
    found = re.search(r"(?im)^\.param\b.*\bibias\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"{FIXTURE}: no .param ibias")
    return found.group(1)


def supplies(code, ibias):
    bits = " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(4))
    return "\n".join([
        f".param {bits}",
        "vdd vdd 0 {vdd}",
        "vddd vddd 0 {vdd}",
        f"ibias ibias 0 {ibias}",
        "rbias ibias 0 1meg",
        "ven en_drive 0 {vdd}",
        "ren en_drive en 50",
        *(f"vb{bit} b{bit}_drive 0 {{b{bit}*vdd}}\nrb{bit} b{bit}_drive b{bit} 50" for bit in range(4)),
    ])


def drive_deck(header, netlist, top, amplitude_mv, code):
    """Core and load, each across its own floating differential sine, so FOOT and TAIL move at 2f.

    The load has no DC path of its own across the tank, so its midpoint is held at the core's
    common mode through 1 Mohm. Left floating it sat near ground and the array's off switches
    conducted on the negative peaks.
    """
    half = amplitude_mv / 2000
    return "\n".join([
        f"* model: core and tank load driven at {amplitude_mv} mV, code {code}",
        f".include {header}",
        f".include {netlist}",
        subcircuit("model_core", top["core"]),
        subcircuit("model_load", top["rest"]),
        supplies(code, top["ibias"]),
        "xcore vdd vddd 0 ibias en b0 b1 b2 b3 corep coren core_clk model_core",
        f"vcorep corep core_mid sin(0 {half} {DRIVE_HZ})",
        f"vcoren core_mid coren sin(0 {half} {DRIVE_HZ})",
        "xload vdd vddd 0 ibias en b0 b1 b2 b3 loadp loadn clkdiv model_load",
        f"vloadp loadp load_mid sin(0 {half} {DRIVE_HZ})",
        f"vloadn load_mid loadn sin(0 {half} {DRIVE_HZ})",
        "rmid load_mid core_mid 1meg",
        "cload clkdiv 0 10f",
        ".save i(vcorep) i(vloadp)",
        *recorded_control(f"tran 1p {DRIVE_NS}n 0 2p", "let core_a = -i(vcorep)", "let load_a = -i(vloadp)",
                          "wrdata drive.txt core_a load_a"),
    ]) + "\n"


COIL_NS = 16.0


def coil_deck(root, header):
    """The coil alone across a small floating sine; its ladder ties its substrate to ground."""
    half = SMALL_MV / 2000
    return "\n".join([
        "* model: the coil alone, driven across its ports",
        f".include {header}",
        f".include {root}/spice/ilona_coil.spice",
        f".include {root}/spice/ilona_coil_model.spice",
        "xcoil coilp coiln ilona_coil",
        f"vcoilp coilp coil_mid sin(0 {half} {DRIVE_HZ})",
        f"vcoiln coil_mid coiln sin(0 {half} {DRIVE_HZ})",
        "rmid coil_mid 0 1meg",
        ".save i(vcoilp)",
        *recorded_control(f"tran 1p {COIL_NS}n 0 2p", "let coil_a = -i(vcoilp)", "wrdata drive.txt coil_a"),
    ]) + "\n"


# Largest time steps. ngspice's error control keeps the transistor deck's steps well below its
# bound, but the model's smooth waveform runs at whatever bound it is given, and gear's phase
# error at 5 ps puts a 2.5 GHz tank 0.2% low. At 1 ps it is under 0.01%.
WHOLE_STEP_PS = 5.0
MODEL_STEP_PS = 1.0


def tank_record(step_ps):
    """Transient up to the comparison's end at a largest step of step_ps, writing both tank nodes."""
    return recorded_control(f"tran {min(2.0, step_ps):g}p {COMPARE_NS[1]}n 0 {step_ps:g}p",
                            "wrdata tank.txt v(tankp) v(tankn)")


def whole_deck(root, header, netlist, sensor_pf):
    return "\n".join([
        f"* model: whole circuit at {sensor_pf} pF, code 0",
        f".include {header}",
        f".include {netlist}",
        f".param vsup={{vdd}} csens={sensor_pf}p b0=0 b1=0 b2=0 b3=0 en0=1 t_enable=5n",
        f".include {root}/benches/ilona_bench.spice",
        f".include {root}/spice/ilona_tank.spice",
        ".save v(tankp) v(tankn)",
        *tank_record(WHOLE_STEP_PS),
    ]) + "\n"


def model_deck(root, header, sensor_pf, g_neg, i_lim, c_fixed, step_ps=MODEL_STEP_PS):
    return "\n".join([
        f"* model: tank model at {sensor_pf} pF",
        f".include {header}",
        f".include {root}/spice/ilona_coil.spice",
        f".include {root}/spice/ilona_coil_model.spice",
        f".model tank ilona_tank g_neg={g_neg:.6g} i_lim={i_lim:.6g} c_fixed={c_fixed:.6g}",
        "ntank tankp tankn tank",
        "xcoil tankp tankn ilona_coil",
        f"csens tankp tankn {sensor_pf}p",
        "ikick tankp tankn pulse(0 1m 0.5n 50p 50p 200p 1)",
        "rcm tankn 0 1meg",
        *tank_record(step_ps),
    ]) + "\n"


def tank_frequency(record):
    return waves.tank_frequency(waves.read_table(record), COMPARE_NS[0] * 1e-9)


def model_frequency(sub, root, header, sensor_pf, g_neg, i_lim, c_fixed, step_ps=MODEL_STEP_PS):
    """Runs the model deck in its own folder and returns its tank frequency."""
    sub.mkdir(exist_ok=True)
    run_deck(sub, "model", model_deck(root, header, sensor_pf, g_neg, i_lim, c_fixed, step_ps))
    return tank_frequency(sub / "tank.txt")


# PARAMETERS

def drive_currents(folder, header, netlist, top, amplitude_mv, code):
    name = f"drive_{amplitude_mv}mv_code{code}"
    sub = folder / name
    sub.mkdir(exist_ok=True)
    run_deck(sub, "drive", drive_deck(header, netlist, top, amplitude_mv, code))
    table = waves.read_table(sub / "drive.txt")
    time = waves.column(table, "time")
    result = {}
    for part in ("core", "load"):
        in_phase, quadrature = tankfit.fundamental(time, waves.column(table, f"{part}_a"), DRIVE_HZ, DRIVE_PERIODS)
        amplitude = amplitude_mv / 1000
        result[part] = (in_phase / amplitude, quadrature / (2 * 3.141592653589793 * DRIVE_HZ * amplitude))
    return result


def coil_capacitance(folder, root, header, temp):
    """The coil's own capacitance across the tank: its quadrature current less its L and R's."""
    sub = folder / "drive_coil"
    sub.mkdir(exist_ok=True)
    run_deck(sub, "drive", coil_deck(root, header))
    table = waves.read_table(sub / "drive.txt")
    _, quadrature = tankfit.fundamental(waves.column(table, "time"), waves.column(table, "coil_a"), DRIVE_HZ, DRIVE_PERIODS)
    measured = quadrature / (2 * 3.141592653589793 * DRIVE_HZ * SMALL_MV / 1000)
    return measured - tankfit.coil_quadrature_capacitance(DRIVE_HZ, temp)


def parameters(folder, header, netlist, top, temp, c_coil):
    """g_neg from the small-signal run, i_lim and c_fixed at the amplitude the transistors reach."""
    amplitudes = [mv / 1000 for mv in AMPLITUDES_MV]
    runs = [drive_currents(folder, header, netlist, top, mv, 0) for mv in AMPLITUDES_MV]
    core_g = [record["core"][0] for record in runs]
    load_g = [record["load"][0] for record in runs]
    capacitance = [record["core"][1] + record["load"][1] for record in runs]
    for mv, record in zip(AMPLITUDES_MV, runs):
        print(f"# {mv} mV: core {record['core'][0] * 1e3:.3f} mS {record['core'][1] * 1e15:.1f} fF, "
              f"load {record['load'][0] * 1e3:.3f} mS {record['load'][1] * 1e15:.1f} fF", file=sys.stderr)

    # the amplitude where the core's gain meets the coil's and the load's loss at the middle sensor
    # value; the coil's own capacitance sits in the model's coil, not in c_fixed
    loss = [tankfit.coil_conductance(tankfit.resonance(c + c_coil + SENSOR_MID, temp), temp) + g
            for c, g in zip(capacitance, load_g)]
    amplitude = tankfit.balance(amplitudes, [-g for g in core_g], loss)

    g_neg = -core_g[0]
    i_lim = tankfit.limit_current(amplitude, tankfit.interpolate(amplitudes, core_g, amplitude), g_neg)
    c_fixed = tankfit.interpolate(amplitudes, capacitance, amplitude)

    # start-up: small signal at 1.2 pF and full code, the array's switch loss included
    full = drive_currents(folder, header, netlist, top, SMALL_MV, FULL_CODE)
    f_start = tankfit.resonance(full["core"][1] + full["load"][1] + c_coil + SENSOR_HI, temp)
    parallel_ohms = 1 / (tankfit.coil_conductance(f_start, temp) + full["load"][0])
    return {
        "g_neg": g_neg, "i_lim": i_lim, "c_fixed": c_fixed, "amplitude": amplitude,
        "misfit": tankfit.residual(amplitudes, core_g, g_neg, i_lim),
        "parallel_ohms": parallel_ohms, "f_start": f_start,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tank model from sine-driven block runs, against the transistors")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--margin", action="store_true", help="parameters and start-up margin only")
    mode.add_argument("--codes", action="store_true", help="the model at every code over the sensor range (long)")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    root = Path.cwd()
    core, rest = split_top((root / TOP).read_text())
    top = {"core": core, "rest": rest, "ibias": bias_current((root / FIXTURE).read_text())}

    c_coil = coil_capacitance(folder, root, header, temp)
    print(f"c_coil_ff = {c_coil * 1e15:.4g}")
    found = parameters(folder, header, netlist, top, temp, c_coil)
    print(f"# settled amplitude {found['amplitude'] * 1e3:.0f} mV, describing-function misfit "
          f"{found['misfit'] * 100:.1f}%, tank at start-up {found['parallel_ohms']:.1f} ohm "
          f"at {found['f_start'] / 1e9:.4f} GHz", file=sys.stderr)
    print(f"g_neg_ms = {found['g_neg'] * 1e3:.6g}")
    print(f"i_lim_ma = {found['i_lim'] * 1e3:.6g}")
    print(f"c_fixed_pf = {found['c_fixed'] * 1e12:.6g}")
    print(f"startup_margin = {found['g_neg'] * found['parallel_ohms']:.6g}")
    if arguments.margin:
        return
    if arguments.codes:
        sweep_codes(folder, root, header, netlist, top, found)
        return

    worst = 0.0
    modelled_at = {}
    rows = ["sensor_pf,transistors_ghz,model_ghz,error_pct"]
    for sensor in SENSORS_PF:
        sub = folder / f"sensor_{sensor}pf"
        sub.mkdir(exist_ok=True)
        run_deck(sub, "whole", whole_deck(root, header, netlist, sensor))
        transistors = tank_frequency(sub / "tank.txt")
        modelled = modelled_at[sensor] = model_frequency(folder / f"model_{sensor}pf", root, header, sensor,
                                                         found["g_neg"], found["i_lim"], found["c_fixed"])
        error = 100 * (modelled - transistors) / transistors
        print(f"# {sensor} pF: transistors {transistors / 1e9:.4f} GHz, model {modelled / 1e9:.4f} GHz, "
              f"{error:+.3f}%", file=sys.stderr)
        worst = max(worst, abs(error))
        rows.append(f"{sensor},{transistors / 1e9:.6f},{modelled / 1e9:.6f},{error:.4f}")
    (folder / "compare.csv").write_text("\n".join(rows) + "\n")
    print(f"err_pct = {worst:.6g}")

    # the model again at the middle sensor value with a fifth of its step: a step too long for the
    # model's smooth waveform shifts its frequency, which the comparison above would take as error
    fine_step = MODEL_STEP_PS / 5
    middle = SENSORS_PF[len(SENSORS_PF) // 2]
    fine = model_frequency(folder / "model_fine_step", root, header, middle, found["g_neg"], found["i_lim"],
                           found["c_fixed"], fine_step)
    coarse = modelled_at[middle]
    print(f"# model at {middle:g} pF: {coarse / 1e9:.5f} GHz at {MODEL_STEP_PS:g} ps, "
          f"{fine / 1e9:.5f} GHz at {fine_step:g} ps", file=sys.stderr)
    print(f"step_err_pct = {100 * abs(coarse - fine) / fine:.6g}")


def sweep_codes(folder, root, header, netlist, top, found):
    """Every offset code over the sensor range on the model, the array's capacitance from its own drive."""
    amplitude_mv = round(found["amplitude"] * 1000)
    base = drive_currents(folder, header, netlist, top, amplitude_mv, 0)["load"][1]
    rows = ["code,sensor_pf,model_ghz"]
    table = {}
    for code in range(2 ** 4):
        added = drive_currents(folder, header, netlist, top, amplitude_mv, code)["load"][1] - base if code else 0.0
        for sensor in SENSORS_PF:
            table[code, sensor] = model_frequency(folder / f"code{code}_{sensor}pf", root, header, sensor,
                                                  found["g_neg"], found["i_lim"], found["c_fixed"] + added)
            rows.append(f"{code},{sensor},{table[code, sensor] / 1e9:.6f}")
    (folder / "codes.csv").write_text("\n".join(rows) + "\n")

    steps = [table[code, 1.0] - table[code + 1, 1.0] for code in range(2 ** 4 - 1)]
    print(f"f_low_ghz = {min(table.values()) / 1e9:.6g}")
    print(f"f_high_ghz = {max(table.values()) / 1e9:.6g}")
    print(f"lsb_min_mhz = {min(steps) / 1e6:.6g}")
    print(f"lsb_max_mhz = {max(steps) / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waves.WaveError, tankfit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
