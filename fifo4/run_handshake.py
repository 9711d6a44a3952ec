"""fifo4 handshake test runner"""

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb_tools.config
import find_libpython

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["mu_c2_1", "mu_c2b_1", "mu_cplat_1", "mu_exor2_1", "mu_gdimux2_1"]

# Warnings that Icarus gives for every run of these models
# Icarus 13 does not support timing checks: mu_cplat_1's $setuphold compiles to nothing
# and its SDF TIMINGCHECK entries are set aside, so setup and hold are not checked here.
KNOWN_COMPILE_WARNINGS = ("warning: Timing checks are not supported",
                          "warning: Choosing max expression")
KNOWN_SDF_WARNING = re.compile(r"SDF WARNING: \S+:\d+: TIMINGCHECK not supported\.")


def fail(message):
    print(f"handshake: {message}", file=sys.stderr)
    sys.exit(1)


def inputs(corner):
    """Name every input file and fail naming any that is missing."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    files = {
        "top": ROOT / "fifo4/fifo4_top.v",
        "netlist": ROOT / "build/fifo4/6_final.v",
        "sdf": ROOT / f"build/fifo4/fifo4__{corner}.sdf",
        "kit": kit / "sky130_fd_sc_hd.v",
    }
    for cell in CELLS:
        files[cell] = ROOT / "lib/verilog" / f"{cell}.v"
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set, so the kit's Verilog models cannot be found")
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        fail(f"missing input: {', '.join(missing)}")
    return files


def compile_design(files, run):
    """Compile with specify blocks and SDF interconnects, taking the maximum of each triple.

    The kit's models are the timing ones: neither FUNCTIONAL nor USE_POWER_PINS is defined.
    """
    command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-Tmax",
               "-s", "fifo4_top", "-o", str(run / "fifo4.vvp"),
               str(files["top"]), str(files["netlist"])]
    command += [str(files[cell]) for cell in CELLS] + [str(files["kit"])]
    print("handshake: compiling: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (run / "compile.log").write_text(result.stdout + result.stderr)
    lines = (result.stdout + result.stderr).splitlines()
    known = [line for line in lines if any(warning in line for warning in KNOWN_COMPILE_WARNINGS)]
    other = [line for line in lines if line not in known]
    if result.returncode != 0:
        fail("iverilog failed:\n" + "\n".join(other))
    if other:
        fail("iverilog gave messages beyond its known warnings:\n" + "\n".join(other))
    print(f"handshake: compiled, {len(known)} known warnings (timing checks unsupported, "
          f"maximum of each min:typ:max chosen)", flush=True)


def environment(corner, files, run):
    """Set cocotb's variables as its own runner does for Icarus."""
    libpython = find_libpython.find_libpython()
    if libpython is None:
        fail("no libpython for cocotb's embedded Python")
    env = dict(os.environ)
    env.update({
        "COCOTB_TOPLEVEL": "fifo4_top",
        "COCOTB_TEST_MODULES": "handshake",
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_RESULTS_FILE": str(run / "results.xml"),
        "COCOTB_RANDOM_SEED": "20261221",
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": ";".join([libpython, cocotb_tools.config.pygpi_entry_point()]),
        "PYTHONPATH": os.pathsep.join([str(ROOT / "fifo4")] + sys.path),
        "FIFO4_CORNER": corner,
        "FIFO4_SDF": str(files["sdf"]),
        "FIFO4_NETLIST": str(files["netlist"]),
        "FIFO4_RUN": str(run),
    })
    return env


def simulate(corner, files, run):
    """Run vvp with cocotb, show its lines as they come and keep them all in sim.log.

    vvp runs under stdbuf with line-buffered output, because its block-buffered SDF warnings
    and cocotb's log broke into each other mid-line on the shared pipe, and a broken warning
    then failed the run. Standard error goes to a file of its own and joins the lines after.
    """
    command = ["stdbuf", "-oL", "-eL", "vvp", "-m", cocotb_tools.config.lib_entry("vpi", "icarus"),
               str(run / "fifo4.vvp"), f"+sdf={files['sdf']}", "-sdf-verbose", "-none"]
    print("handshake: simulating: " + " ".join(command), flush=True)
    lines = []
    with open(run / "sim.stderr", "w") as errors:
        with subprocess.Popen(command, cwd=run, env=environment(corner, files, run),
                              stdout=subprocess.PIPE, stderr=errors, text=True) as process:
            for line in process.stdout:
                lines.append(line.rstrip("\n"))
                if not line.startswith("SDF INFO") and not KNOWN_SDF_WARNING.search(line):
                    print(line, end="", flush=True)
    for line in (run / "sim.stderr").read_text().splitlines():
        lines.append(line)
        if not line.startswith("SDF INFO") and not KNOWN_SDF_WARNING.search(line):
            print(line, flush=True)
    (run / "sim.log").write_text("\n".join(lines) + "\n")
    return process.returncode, lines


def check_annotation(files, lines):
    """Fail on any SDF error or unknown warning, and count the interconnects annotated."""
    errors = [line for line in lines if "ERROR" in line]
    warnings = [line for line in lines if "SDF WARNING" in line and not KNOWN_SDF_WARNING.search(line)]
    if errors or warnings:
        fail("the simulator reported SDF trouble:\n" + "\n".join(errors + warnings))
    if not any(line.startswith("SDF INFO: Loading") for line in lines):
        fail("the simulator did not load the SDF")
    entries = len(re.findall(r"\(INTERCONNECT ", files["sdf"].read_text()))
    made = sum(1 for line in lines if "Created a vpiInterModPath" in line)
    if made != entries:
        fail(f"{made} of the SDF's {entries} INTERCONNECT entries were annotated")
    set_aside = sum(1 for line in lines if KNOWN_SDF_WARNING.search(line))
    print(f"handshake: SDF annotated: {made} of {entries} INTERCONNECT entries, no SDF errors, "
          f"{set_aside} TIMINGCHECK entries set aside as Icarus does not support them", flush=True)


def check_results(run):
    """Fail unless results.xml names the handshake test and no failure."""
    path = run / "results.xml"
    if not path.is_file():
        fail(f"cocotb wrote no {path}")
    try:
        cases = ElementTree.parse(path).getroot().iter("testcase")
    except ElementTree.ParseError as error:
        fail(f"cannot read {path}: {error}")
    cases = list(cases)
    failed = [case.get("name") for case in cases
              if case.find("failure") is not None or case.find("error") is not None]
    if not cases:
        fail(f"{path} lists no test")
    if failed:
        fail(f"failed: {', '.join(failed)}")
    return len(cases)


def main(arguments):
    if len(arguments) != 1:
        fail("usage: run_handshake.py CORNER, as in run_handshake.py tt_025C_1v80")
    corner = arguments[0]
    started = time.monotonic()
    files = inputs(corner)
    run = ROOT / "build/fifo4" / f"handshake_{corner}"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    print(f"handshake {corner}: run folder {run}", flush=True)

    # Compile, simulate and check
    compile_design(files, run)
    status, lines = simulate(corner, files, run)
    tests = check_results(run)
    if status != 0:
        fail(f"vvp exited with status {status}")
    check_annotation(files, lines)
    transfers = (run / "transfers").read_text().strip()
    delay = (run / "rin_to_ain_ps").read_text().strip()
    print(f"handshake {corner}: passed, {tests} cocotb test, {transfers} transfers checked, "
          f"rin to ain {delay} ps, {time.monotonic() - started:.1f} s", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
