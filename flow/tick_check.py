"""Formal check that the SDC's word-tick registers load only at the word tick."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/prbs7_checker.sv", "rtl/rx_core.sv")
SDC = "flow/constraint.sdc"
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref"
           / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
INDICES = re.compile(r"(\[[0-9]+\])+")
LIST_START = r"^\s*set\s+{}\s+\{{"

# Flip-flop types left by dffunmap, with their asynchronous control port
FLOPS = {"$dff": None, "$adff": "ARST", "$aldff": "ALOAD"}
# Single-bit flip-flops of a gate-level netlist read with the cells' Liberty functions, with
# their clock and asynchronous control polarity (the type's name holds both)
GATE_FLOPS = {"$_DFF_P_": (1, None), "$_DFF_PP0_": (1, 1), "$_DFF_PP1_": (1, 1),
              "$_DFF_PN0_": (1, 0), "$_DFF_PN1_": (1, 0), "$_DFF_N_": (0, None),
              "$_DFF_NP0_": (0, 1), "$_DFF_NP1_": (0, 1), "$_DFF_NN0_": (0, 0),
              "$_DFF_NN1_": (0, 0)}
# Held state the proof cannot model, so a listed register driven by one fails
STATEFUL = re.compile(r"^\$(.*dff.*|.*latch.*|sr|_sr_.*|ff|_ff_|mem.*)$", re.IGNORECASE)

PREFIX = "tick_check__"
STEP = "TICK_CHECK_STEP"
# A proof of a few thousand cells finishes in well under a second; this only stops a hung tool
YOSYS_TIMEOUT_S = 300


class CheckError(RuntimeError):
    pass


# SDC LIST

def name_list(sdc_path, variable, required=True):
    path = Path(sdc_path)
    if not path.is_file():
        raise CheckError(f"{path}: no such SDC")
    text = path.read_text()

    starts = list(re.finditer(LIST_START.format(variable), text, re.MULTILINE))
    if not starts and not required:
        return []
    if len(starts) != 1:
        raise CheckError(f"{path}: expected one 'set {variable} {{...}}', found {len(starts)}")
    body_start = starts[0].end()
    body_end = text.find("}", body_start)
    if body_end < 0:
        raise CheckError(f"{path}: {variable} has no closing brace")
    body = text[body_start:body_end]
    if "{" in body:
        raise CheckError(f"{path}: {variable} holds a nested brace")

    # Tcl continues a braced word over newlines, and a backslash-newline is only whitespace there
    names = body.replace("\\\n", " ").split()
    if not names:
        raise CheckError(f"{path}: {variable} is empty")
    for name in names:
        if not NAME.fullmatch(name):
            raise CheckError(f"{path}: {name!r} in {variable} is not a register name")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CheckError(f"{path}: {variable} names {', '.join(repeated)} more than once")
    return names


def tick_registers(sdc_path):
    return name_list(sdc_path, "tick_registers")


def tick_copies(sdc_path):
    """Registers that toggle as the tick does, which the listed registers may load on."""
    copies = name_list(sdc_path, "tick_copies", required=False)
    listed = sorted(set(copies) & set(tick_registers(sdc_path)))
    if listed:
        raise CheckError(f"{Path(sdc_path)}: {', '.join(listed)} both a tick copy and a tick register")
    return copies


# NETLIST

def run_yosys(commands, work, name):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise CheckError("yosys is missing")
    script = work / f"{name}.ys"
    script.write_text("\n".join(commands) + "\n")
    try:
        run = subprocess.run([yosys, "-s", str(script)], capture_output=True, text=True,
                             timeout=YOSYS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"yosys did not finish in {YOSYS_TIMEOUT_S} s") from None
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        errors = [line for line in (run.stdout + run.stderr).splitlines()
                  if "ERROR" in line or ": error:" in line or "Warning:" in line]
        raise CheckError(f"yosys failed (exit {run.returncode}): " + " | ".join(errors[-3:]))
    return run.stdout


def elaborate(sources, top, work):
    for source in sources:
        if not Path(source).is_file():
            raise CheckError(f"{source}: no such source")
    netlist = work / "netlist.json"
    # Every wire is kept, so a register that nothing reads is still checked. Flattened, so
    # that a register of the top is one wire. dffunmap moves every enable into a multiplexer
    # in front of D, so D is the next value at every edge.
    run_yosys([f"read_slang {' '.join(str(source) for source in sources)} --top {top}",
               "setattr -set keep 1 w:*", f"prep -top {top} -flatten", "memory_map", "dffunmap",
               "opt_clean", "check -assert", f"write_json {netlist}"], work, "elaborate")
    design = json.loads(netlist.read_text())
    if top not in design.get("modules", {}):
        raise CheckError(f"{top}: no such module after elaboration")
    return design, design["modules"][top]


def parameter(cell, name):
    return int(cell["parameters"][name], 2)


def is_flop(cell):
    return cell["type"] in FLOPS or cell["type"] in GATE_FLOPS


def reset_value(cell, offset):
    """The value a flip-flop bit takes in reset, or None if it has no asynchronous reset."""
    if cell["type"] in GATE_FLOPS:
        return None if GATE_FLOPS[cell["type"]][1] is None else int(cell["type"][-2])
    if cell["type"] == "$adff":
        value = cell["parameters"]["ARST_VALUE"]
        return int(value[len(value) - 1 - offset])
    if cell["type"] == "$aldff":
        # An asynchronous load of a constant is a reset; the JSON gives a constant as "0" or "1"
        value = cell["connections"]["AD"][offset]
        return int(value) if value in ("0", "1") else None
    return None


def clock_of(cell):
    """Clock bits and polarity of a word-level or gate-level flip-flop."""
    if cell["type"] in GATE_FLOPS:
        return cell["connections"]["C"], GATE_FLOPS[cell["type"]][0]
    return cell["connections"]["CLK"], parameter(cell, "CLK_POLARITY")


def control_of(cell):
    """Asynchronous control bits and their active level, or None."""
    if cell["type"] in GATE_FLOPS:
        polarity = GATE_FLOPS[cell["type"]][1]
        return None if polarity is None else (cell["connections"]["R"], polarity)
    control = FLOPS[cell["type"]]
    if control is None:
        return None
    return cell["connections"][control], parameter(cell, control + "_POLARITY")


def elaborate_netlist(netlist_path, liberty, top, work):
    """A synthesised netlist, its cells read from their Liberty functions, flattened."""
    for path in (netlist_path, liberty):
        if not Path(path).is_file():
            raise CheckError(f"{path}: no such file")
    netlist = work / "netlist.json"
    # A cell with Q and Q_N comes in as two flip-flops on one D; opt_merge makes them one, so
    # that Q_N is the inverse of the checked Q and not a free state of its own.
    run_yosys([f"read_liberty -ignore_miss_func {liberty}", f"read_verilog {netlist_path}",
               f"hierarchy -check -top {top}", "flatten", "opt_merge", "setattr -set keep 1 w:*",
               "opt_clean", "check -assert", f"write_json {netlist}"], work, "elaborate")
    design = json.loads(netlist.read_text())
    if top not in design.get("modules", {}):
        raise CheckError(f"{top}: no such module in the netlist")
    module = design["modules"][top]
    unknown = sorted({cell["type"] for cell in module["cells"].values()
                      if not cell["type"].startswith("$")})
    if unknown:
        raise CheckError(f"cells with no Liberty function: {', '.join(unknown[:5])}")
    return design, module


class Netlist:
    def __init__(self, module, gates=False):
        self.gates = gates
        self.cells = dict(module["cells"])
        self.names = {}
        for name, net in module["netnames"].items():
            if net.get("hide_name", 0) or name.startswith("$"):
                continue
            self.names[name] = net["bits"]

        # Q bit -> (cell name, offset)
        self.held = {}
        for cell_name, cell in self.cells.items():
            if is_flop(cell):
                for offset, bit in enumerate(cell["connections"]["Q"]):
                    self.held[bit] = (cell_name, offset)

        self.stateful = {}
        for cell_name, cell in self.cells.items():
            if not is_flop(cell) and STATEFUL.match(cell["type"]):
                for port, bits in cell["connections"].items():
                    if cell.get("port_directions", {}).get(port) == "output":
                        for bit in bits:
                            self.stateful[bit] = cell_name

    def register_bits(self, register):
        """(wire, index, bit) of every wire named register or register[i]..."""
        if self.gates:
            return self.gate_register_bits(register)
        found = []
        for name, bits in self.names.items():
            if name == register or (name.startswith(register + "[")
                                    and INDICES.fullmatch(name[len(register):])):
                found.extend((name, index, bit) for index, bit in enumerate(bits))
        return found

    def gate_register_bits(self, register):
        """(name, 0, Q bit) of every flip-flop cell that synthesis named after register.

        These are the cells that the SDC's tick_cells pattern finds, whatever net their Q drives
        (a register that drives a port takes the port's name).
        """
        pattern = re.compile(r"^(?:\$flatten\\)?" + re.escape(register)
                             + r"((?:\[[0-9]+\])*)\$_[A-Za-z0-9_]+\.")
        found = []
        for cell_name, cell in self.cells.items():
            match = pattern.match(cell_name)
            if match and is_flop(cell):
                found.extend((register + match.group(1), 0, bit) for bit in cell["connections"]["Q"])
        return sorted(found)

    def next_bit(self, bit):
        cell_name, offset = self.held[bit]
        return self.cells[cell_name]["connections"]["D"][offset]


# PROOF

def plan(netlist, registers, tick, clock, copies=()):
    """Checks that fail before any proof, each register's flip-flop bits and the tick's copies."""
    faults = []

    clock_bits = netlist.names.get(clock)
    if clock_bits is None or len(clock_bits) != 1:
        raise CheckError(f"{clock}: no one-bit clock of that name")
    tick_bits = netlist.names.get(tick)
    if tick_bits is None or len(tick_bits) != 1:
        raise CheckError(f"{tick}: no one-bit tick of that name")
    if tick_bits[0] not in netlist.held:
        raise CheckError(f"{tick}: not the output of a flip-flop")

    checked = {}
    for register in registers:
        bits = netlist.register_bits(register)
        if not bits:
            faults.append(f"{register}: no such register")
            continue
        other = sorted({netlist.stateful[bit] for _, _, bit in bits if bit in netlist.stateful})
        if other:
            faults.append(f"{register}: held by {', '.join(other)}, which is not a flip-flop")
            continue
        flop_bits = [(name, index, bit) for name, index, bit in bits if bit in netlist.held]
        if not flop_bits:
            faults.append(f"{register}: no flip-flop drives it")
            continue
        checked[register] = flop_bits

    # A copy of the tick must leave reset with the tick's value, so that the two stay equal
    copy_bits = []
    tick_cell, tick_offset = netlist.held[tick_bits[0]]
    tick_reset = reset_value(netlist.cells[tick_cell], tick_offset)
    for copy in copies:
        bits = [bit for _, _, bit in netlist.register_bits(copy)]
        if not bits or any(bit not in netlist.held for bit in bits):
            faults.append(f"{copy}: no flip-flop copy of {tick} of that name")
            continue
        for bit in bits:
            cell_name, offset = netlist.held[bit]
            if tick_reset is None or reset_value(netlist.cells[cell_name], offset) != tick_reset:
                faults.append(f"{cell_name}: a copy of {tick} that does not reset with it")
        copy_bits += bits

    # Every listed flip-flop, the tick's own and its copies' must be on the rising clock
    quiet = {}
    cells = {netlist.held[bit][0] for bits in checked.values() for _, _, bit in bits}
    cells.add(tick_cell)
    cells.update(netlist.held[bit][0] for bit in copy_bits)
    for cell_name in sorted(cells):
        cell = netlist.cells[cell_name]
        if clock_of(cell) != (clock_bits, 1):
            faults.append(f"{cell_name}: not clocked by the rising {clock}")
        control = control_of(cell)
        if control is not None:
            bits, polarity = control
            for bit in bits:
                if quiet.get(bit, 1 - polarity) != 1 - polarity:
                    raise CheckError(f"{cell_name}: reset polarity differs from another flip-flop's")
                quiet[bit] = 1 - polarity

    return faults, checked, tick_bits[0], copy_bits, quiet


def proof_netlist(design, module, netlist, checked, tick_bit, copy_bits, quiet):
    """The module with every flip-flop cut, so each Q is free, and named next and present nets."""
    module["cells"] = {name: cell for name, cell in module["cells"].items()
                       if not is_flop(cell)}
    names = module["netnames"]
    every_present, every_next = [], []
    for register, bits in checked.items():
        present = [bit for _, _, bit in bits]
        following = [netlist.next_bit(bit) for bit in present]
        names[PREFIX + "present__" + register] = {"hide_name": 0, "bits": present}
        names[PREFIX + "next__" + register] = {"hide_name": 0, "bits": following}
        every_present += present
        every_next += following
    names[PREFIX + "present"] = {"hide_name": 0, "bits": every_present}
    names[PREFIX + "next"] = {"hide_name": 0, "bits": every_next}
    names[PREFIX + "tick"] = {"hide_name": 0, "bits": [tick_bit]}
    names[PREFIX + "tick_next"] = {"hide_name": 0, "bits": [netlist.next_bit(tick_bit)]}
    if copy_bits:
        names[PREFIX + "copies"] = {"hide_name": 0, "bits": copy_bits}
        names[PREFIX + "copies_next"] = {"hide_name": 0,
                                         "bits": [netlist.next_bit(bit) for bit in copy_bits]}
    quiet_bits = sorted(bit for bit in quiet if not isinstance(bit, str))
    if quiet_bits:
        names[PREFIX + "quiet"] = {"hide_name": 0, "bits": quiet_bits}
    return design, [quiet[bit] for bit in quiet_bits]


def constant(values):
    return f"{len(values)}'b" + "".join(str(value) for value in reversed(values))


def solve(proof_json, top, work, name, steps):
    """Log section of each (label, sat command) step."""
    commands = [f"read_json {proof_json}", f"hierarchy -top {top}"]
    for label, command in steps:
        commands += [f"log {STEP} {label}", command]
    log = run_yosys(commands, work, name)

    sections = {}
    label = None
    for line in log.splitlines():
        if line.startswith(STEP + " "):
            label = line[len(STEP) + 1:].strip()
            sections[label] = ""
        elif label is not None:
            sections[label] += line + "\n"
    missing = [label for label, _ in steps if "Executing SAT pass" not in sections.get(label, "")]
    if missing:
        raise CheckError(f"no SAT run for {', '.join(missing)}")
    return sections


def proven(section):
    if "no model found: SUCCESS!" in section:
        return True
    if "model found: FAIL!" in section:
        return False
    return None


def shown_values(section):
    values = {}
    for line in section.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].startswith("\\" + PREFIX):
            values[fields[0][1:]] = fields[-1]
    return values


def register_fault(section, netlist, register, bits, tick):
    verdict = proven(section)
    if verdict:
        return None
    if verdict is None:
        return f"{register}: proof undecided"
    values = shown_values(section)
    present = values.get(PREFIX + "present__" + register, "")
    following = values.get(PREFIX + "next__" + register, "")
    changed = []
    if len(present) == len(following) == len(bits):
        for position, (name, index, bit) in enumerate(bits):
            offset = len(bits) - 1 - position
            if present[offset] != following[offset]:
                cell_name, cell_bit = netlist.held[bit]
                changed.append(f"{name} bit {index} (cell {cell_name} bit {cell_bit}) "
                               f"{present[offset]} -> {following[offset]}")
    detail = ", ".join(changed[:4]) + (" ..." if len(changed) > 4 else "")
    return f"{register}: loads with {tick} low" + (f", for example {detail}" if detail else "")


def prove(design, top, work, netlist, checked, quiet_values, tick, copies=0):
    proof_json = work / "proof.json"
    proof_json.write_text(json.dumps(design))

    # The copies are taken equal to the tick, which holds by induction: they leave reset
    # together, and the toggle proofs show that equal values stay equal at the next edge.
    quiet = f" -set {PREFIX}quiet {constant(quiet_values)}" if quiet_values else ""
    low, high = f"-set {PREFIX}tick 1'b0{quiet}", f"-set {PREFIX}tick 1'b1{quiet}"
    rises, falls = f"-prove {PREFIX}tick_next 1'b1", f"-prove {PREFIX}tick_next 1'b0"
    if copies:
        low += f" -set {PREFIX}copies {constant([0] * copies)}"
        high += f" -set {PREFIX}copies {constant([1] * copies)}"
        rises += f" -prove {PREFIX}copies_next {constant([1] * copies)}"
        falls += f" -prove {PREFIX}copies_next {constant([0] * copies)}"
    sections = solve(proof_json, top, work, "proof", [
        ("reachable", f"sat {low}"),
        ("tick rises", f"sat {low} {rises}"),
        ("tick falls", f"sat {high} {falls}"),
        ("every register", f"sat {low} -prove {PREFIX}next {PREFIX}present")])

    faults = []
    if "SAT solving finished - model found" not in sections["reachable"]:
        faults.append(f"no state has {tick} low with every reset released, so each proof is empty")
    for label in ("tick rises", "tick falls"):
        if not proven(sections[label]):
            subject = f"{tick} or a copy" if copies else tick
            faults.append(f"{subject} does not toggle at every edge ({label} not proven)")
    if proven(sections["every register"]):
        return faults

    # One proof a register, to name the registers and bits that change
    steps = []
    for register in checked:
        present, following = PREFIX + "present__" + register, PREFIX + "next__" + register
        steps.append((register, f"sat {low} -prove {following} {present} -show {present},{following}"))
    sections = solve(proof_json, top, work, "registers", steps)
    named = [register_fault(sections[register], netlist, register, bits, tick)
             for register, bits in checked.items()]
    named = [fault for fault in named if fault]
    if not named:
        named = ["the proof over every register failed, but no register failed alone"]
    return faults + named


def check(sources, sdc, top="rx_core", tick="tick", clock="clk250", work=None, gates=None,
          liberty=None, prefix=""):
    """Faults found; an empty list is a pass.

    With gates, the synthesised netlist of that path is checked instead of the sources, its
    cells read from liberty, and each listed register is looked for under prefix.
    """
    registers = [prefix + register for register in tick_registers(sdc)]
    copies = [prefix + copy for copy in tick_copies(sdc)]
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(work) if work else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        if gates:
            design, module = elaborate_netlist(gates, liberty, top, folder)
        else:
            design, module = elaborate(sources, top, folder)
        netlist = Netlist(module, gates=bool(gates))
        faults, checked, tick_bit, copy_bits, quiet = plan(netlist, registers, tick, clock, copies)
        if not checked:
            return faults
        design, quiet_values = proof_netlist(design, module, netlist, checked, tick_bit, copy_bits,
                                             quiet)
        try:
            faults += prove(design, top, folder, netlist, checked, quiet_values, tick,
                            len(copy_bits))
        except CheckError as error:
            faults.append(str(error))
        if not faults:
            bits = sum(len(bits) for bits in checked.values())
            copied = f" and its {len(copy_bits)} copies" if copy_bits else ""
            print(f"tick_check: {len(checked)} registers, {bits} flip-flop bits hold with {tick}"
                  f"{copied} low")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sources", nargs="*", help="SystemVerilog sources, rx_core's by default")
    parser.add_argument("--sdc", default=str(ROOT / SDC))
    parser.add_argument("--top", default="rx_core")
    parser.add_argument("--tick", default="tick")
    parser.add_argument("--clock", default="clk250")
    parser.add_argument("--work", help="folder kept for the netlists and logs")
    parser.add_argument("--gates", help="a synthesised netlist to check in place of the sources")
    parser.add_argument("--liberty", default=str(LIBERTY), help="the gates' cell functions")
    parser.add_argument("--prefix", default="", help="instance path of the registers in the gates")
    args = parser.parse_args(argv)
    sources = args.sources or [str(ROOT / source) for source in SOURCES]

    try:
        faults = check(sources, args.sdc, args.top, args.tick, args.clock, args.work, args.gates,
                       args.liberty, args.prefix)
    except CheckError as error:
        print(f"tick_check: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"tick_check: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
