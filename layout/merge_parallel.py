"""Merge parallel kit devices of an extracted netlist into one instance with m and mult."""
import argparse
import re
import sys
from pathlib import Path

# Magic writes one instance a finger or unit. Merged, ngspice evaluates one device a group, and
# mult keeps the kit's mismatch at that of the whole group, as in the schematic.
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def parse_instance(line):
    """Name, nets, model and parameters of an X line, parameters in their written order."""
    words = line.split()
    params = {}
    names = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise MergeError(f"garbled parameter {word!r}: {line}")
            params[key] = value
        elif params:
            raise MergeError(f"a net after the parameters: {line}")
        else:
            names.append(word)
    if len(names) < 2:
        raise MergeError(f"no model: {line}")
    return words[0], names[:-1], names[-1], params


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"parameter {text!r} is not a number: {line}") from None


def group_key(nets, model, params, line):
    if "m" in params or "mult" in params:
        raise MergeError(f"already multiplied: {line}")
    if FET.match(model):
        if len(nets) != 4:
            raise MergeError(f"a FET with {len(nets)} nets: {line}")
        drain, gate, source, bulk = nets
        return (model, gate, bulk, frozenset((drain, source)), params.get("w"), params.get("l"))
    if RESISTOR.match(model):
        if len(nets) != 3:
            raise MergeError(f"a resistor with {len(nets)} nets: {line}")
        return (model, nets[2], frozenset(nets[:2]), params.get("w"), params.get("l"))
    return None


def merge(text):
    """The netlist with every group of parallel FETs or resistors written as one instance."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    groups, order, out = {}, [], []
    for line in lines:
        if not line[:1] in ("X", "x"):
            out.append(line)
            continue
        name, nets, model, params = parse_instance(line)
        key = group_key(nets, model, params, line)
        if key is None:
            out.append(line)
            continue
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append((name, nets, params, line))

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        members = groups[item]
        name, nets, params, _ = members[0]
        count = len(members)
        if count > 1:
            params = dict(params)
            if FET.match(item[0]):
                totals = dict.fromkeys(JUNCTIONS, 0.0)
                for _, member_nets, member_params, line in members:
                    swapped = member_nets[0] != nets[0]
                    for key in JUNCTIONS:
                        side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
                        totals[key] += number(member_params.get(side, "0"), line)
                for key in JUNCTIONS:
                    if key in params or totals[key]:
                        params[key] = f"{totals[key] / count:.6g}"
            params["m"] = str(count)
            params["mult"] = str(count)
        words = [name] + nets + [item[0]] + [f"{key}={value}" for key, value in params.items()]
        merged.append(" ".join(words))
    return "\n".join(merged) + "\n", sum(len(groups[key]) for key in order), len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        text, before, after = merge(args.source.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    args.target.write_text(text)
    print(f"{args.target}: {before} devices in {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
