"""Logic bench: the search RTL around the real-number model, and the Icarus reset test.

Run by signoff as a command bench with no corners. Both testbenches are compiled and run with
Icarus in $SIGNOFF_DIR (build/logic when unset); the figures go to stdout as name = value and
every failed check to stderr. The transistor netlist in $SIGNOFF_NETLIST (build/netlist when
unset) is only read to confirm that its search_logic has the ports of the RTL simulated here.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "search_logic.sv"
MODEL = ROOT / "model" / "coorec_model.sv"
TESTS = ROOT / "tests" / "logic"

# the rtl has no timescale of its own and takes the testbench's
FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]

# top module, sources, figure, and the start of each line that reports one count of the figure
BENCHES = (
    ("logic_tb", (TESTS / "logic_tb.sv", MODEL, RTL), "failures", "check failed:"),
    ("reset_tb", (TESTS / "reset_tb.sv", RTL), "unknown_outputs", "unknown output:"),
)

CRASH = re.compile(r"^(VVP ERROR|FATAL|ERROR:|model error:)")


class BenchError(Exception):
    pass


def summary(text, name, marker):
    """The figure that a simulation log gives under name, and the lines that report each count.

    The log must hold exactly one line "name = N", and exactly N lines starting with marker.
    """
    values, reported = [], []
    for line in text.splitlines():
        if CRASH.search(line):
            raise BenchError(f"simulation error: {line.strip()}")
        if line.startswith(marker):
            reported.append(line)
        elif re.match(rf"\s*{re.escape(name)}\b", line):
            found = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
            if not found:
                raise BenchError(f"unreadable summary line: {line.strip()!r}")
            values.append(int(found.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} summary lines \"{name} = N\", 1 expected")
    if values[0] != len(reported):
        raise BenchError(f"{name} = {values[0]}, but {len(reported)} lines start with {marker!r}")
    return values[0], reported


def rtl_ports(text):
    """Port bits of the RTL module in their order, each bus from bit 0 up."""
    ports = []
    for high, low, name in re.findall(r"\b(?:input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text):
        if high:
            ports += [f"{name}{bit}" for bit in range(min(int(high), int(low)), max(int(high), int(low)) + 1)]
        else:
            ports.append(name)
    return ports


def netlist_ports(text, cell="search_logic"):
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise BenchError(f"the netlist has no subcircuit {cell}")


def check_netlist(path):
    expected = rtl_ports(RTL.read_text()) + ["vstore", "vss"]
    found = netlist_ports(Path(path).read_text())
    if found != expected:
        raise BenchError(f"search_logic in {path} has ports {' '.join(found)}, "
                         f"the RTL {' '.join(expected)}")


def compile_bench(top, sources, folder):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    binary = folder / f"{top}.vvp"
    command = ["iverilog", *FLAGS, "-s", top, "-o", str(binary), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run iverilog: {error}") from error
    (folder / f"{top}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} did not compile:\n{result.stdout}{result.stderr}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"{top}: {line}", file=sys.stderr)
    return binary


def simulate(top, binary, folder):
    try:
        result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True,
                                text=True, check=False)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run vvp: {error}") from error
    text = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{top} ended with exit code {result.returncode}:\n{text[-2000:]}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ.get("SIGNOFF_NETLIST") or ROOT / "build" / "netlist" / "search_logic.spice")
    if netlist.is_file():
        check_netlist(netlist)
    elif "SIGNOFF_NETLIST" in os.environ:
        raise BenchError(f"missing netlist {netlist}")
    else:
        print(f"note: no {netlist}, so the netlist's ports were not compared with the RTL", file=sys.stderr)

    figures = {}
    for top, sources, name, marker in BENCHES:
        text = simulate(top, compile_bench(top, sources, folder), folder)
        figures[name], reported = summary(text, name, marker)
        for line in reported:
            print(line, file=sys.stderr)
        for line in text.splitlines():
            if line.startswith(("logic bench:", "reset test:")):
                print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
