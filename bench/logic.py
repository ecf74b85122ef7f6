import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from krel import logic_figures  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "krel_cal.sv"
BENCH = [ROOT / "rtl" / "tb" / "krel_cal_tb.sv", ROOT / "rtl" / "tb" / "krel_replica_model.sv"]
RESET = [ROOT / "rtl" / "tb" / "krel_cal_reset_tb.sv"]
CELL_FUNCTION = ROOT / "rtl" / "sim" / "sg13g2_lgcp_1.sv"
KIT_VERILOG = pathlib.Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
JOBS = 2


class SimulationError(Exception):
    pass


def kit_cells():
    """The kit's Verilog models, whose sg13g2_lgcp_1 synthesis places."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT not set")
    folder = pathlib.Path(pdk) / KIT_VERILOG
    files = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SimulationError(f"no kit model {', '.join(missing)}")
    return files


def run(command, folder, log):
    """Runs one tool in folder, keeps its output in log and returns it."""
    try:
        result = subprocess.run([str(word) for word in command], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{command[0]}: {error}") from error
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        # The kit's models draw a notice on every timing path with ifnone, which says nothing here.
        lines = [line for line in text.splitlines() if line.strip() and "ifnone" not in line]
        raise SimulationError(f"{command[0]} exited with {result.returncode}, see {folder / log}\n"
                              + "\n".join(lines[-5:]))
    return text


# ICARUS
# The testbench comes first, so that its timescale also applies to the RTL.
def icarus(folder, top, sources, name):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", image, *sources, RTL, *kit_cells()],
        folder, f"{name}_compile.log")
    return run(["vvp", "-n", image], folder, f"{name}.log")


# VERILATOR
# Two-state, with the clock gate's function model in place of the kit's
def verilator(folder, top, sources, name):
    build = folder / name
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", JOBS,
         "--top-module", top, "--Mdir", build, "-o", top, *sources, RTL, CELL_FUNCTION],
        folder, f"{name}_compile.log")
    return run([build / top], folder, f"{name}.log")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    # SIMULATIONS
    bench_icarus = logic_figures.bench_figures(
        icarus(folder, "krel_cal_tb", BENCH, "bench_icarus"), "logic bench in Icarus")
    bench_verilator = logic_figures.bench_figures(
        verilator(folder, "krel_cal_tb", BENCH, "bench_verilator"), "logic bench in Verilator")
    if bench_verilator["cases"] != bench_icarus["cases"]:
        raise SimulationError(f"the logic bench ran {bench_icarus['cases']} cases in Icarus "
                              f"and {bench_verilator['cases']} in Verilator")
    reset = logic_figures.reset_figures(
        icarus(folder, "krel_cal_reset_tb", RESET, "reset_icarus"), "reset test in Icarus")

    # FIGURES
    print(f"failures = {bench_icarus['failures'] + bench_verilator['failures']}")
    print(f"failures_icarus = {bench_icarus['failures']}")
    print(f"failures_verilator = {bench_verilator['failures']}")
    print(f"cases = {bench_icarus['cases']}")
    print(f"lock_cycles = {bench_icarus['lock_cycles_most']}")
    print(f"lock_cycles_least = {bench_icarus['lock_cycles_least']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    print(f"reset_scenarios = {reset['scenarios']}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
