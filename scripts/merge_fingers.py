#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist into multi-finger devices.

Magic writes every finger of a MOS device as its own instance. Fingers that share
their gate, bulk, model, length, width and source-drain pair become one instance with
ng fingers, the summed width and the summed junction areas and perimeters, which the
kit's models take as given. Parasitic capacitors between the same two nets are summed.
Every other line is kept as it is.
"""
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined(lines):
    """Netlist lines with continuation lines joined."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def parse_mos(line):
    fields = line.split()
    if len(fields) < 7 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"unexpected field {item!r} in {line!r}")
        key, text = item.split("=", 1)
        params[key] = text
    for key in (*SUMMED, "l"):
        if key not in params:
            raise NetlistError(f"no {key} in {line!r}")
    return {"name": fields[0], "nodes": fields[1:5], "model": fields[5], "params": params}


def merge(lines):
    """Merged netlist lines from the lines of one flat subcircuit."""
    out = []
    devices = {}
    order = []
    capacitors = {}
    for line in joined(lines):
        mos = parse_mos(line) if line.startswith("X") else None
        if mos:
            drain, gate, source, bulk = mos["nodes"]
            params = dict(mos["params"])
            if source < drain:
                drain, source = source, drain
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
            key = (mos["model"], drain, gate, source, bulk, params["w"], fixed)
            if key not in devices:
                devices[key] = {"count": 0, "sums": {k: 0.0 for k in SUMMED}}
                order.append(key)
                out.append(("device", key))
            devices[key]["count"] += 1
            for name in SUMMED:
                devices[key]["sums"][name] += value(params[name])
            continue
        if re.match(r"^C\S*\s", line):
            fields = line.split()
            if len(fields) != 4:
                raise NetlistError(f"cannot read the capacitor {line!r}")
            pair = tuple(sorted(fields[1:3]))
            if pair not in capacitors:
                capacitors[pair] = 0.0
                out.append(("capacitor", pair))
            capacitors[pair] += value(fields[3])
            continue
        out.append(("line", line))

    text = []
    for number, (kind, item) in enumerate(out):
        if kind == "line":
            text.append(item)
        elif kind == "capacitor":
            text.append(f"Cm{number} {item[0]} {item[1]} {capacitors[item]:.6g}")
        else:
            model, drain, gate, source, bulk, _, fixed = item
            sums = devices[item]["sums"]
            count = devices[item]["count"]
            params = " ".join(f"{k}={sums[k]:.6g}" for k in SUMMED)
            rest = " ".join(f"{k}={v}" for k, v in fixed)
            text.append(f"XM{number} {drain} {gate} {source} {bulk} {model} {params} ng={count} {rest}".rstrip())
    return text


def schematic_names(lines):
    """Instance names of the schematic, by model and terminals, in their order."""
    names = {}
    inverters = {}
    for line in joined(lines):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        name = fields[0].upper()
        model = next((field for field in fields[1:] if "=" not in field and not field[0].isdigit()
                      and field in (*MOS_MODELS, "cap_cmim", "rppd", "sg13g2_inv_1")), None)
        if model is None:
            continue
        nodes = fields[1:fields.index(model)]
        if model in MOS_MODELS:
            key = (model, frozenset((nodes[0], nodes[2])), nodes[1], nodes[3])
        elif model == "cap_cmim":
            key = (model, nodes[0], nodes[1])
        elif model == "rppd":
            key = (model, frozenset(nodes[:2]))
        else:
            inverters[(nodes[1], nodes[0])] = name
            continue
        names.setdefault(key, []).append(name)
    return names, inverters


def extracted_key(fields):
    model = fields[5] if len(fields) > 5 and fields[5] in MOS_MODELS else None
    if model:
        return (model, frozenset((fields[1], fields[3])), fields[2], fields[4])
    if len(fields) > 3 and fields[3] == "cap_cmim":
        return ("cap_cmim", fields[1], fields[2])
    if len(fields) > 4 and fields[4] == "rppd":
        return ("rppd", frozenset(fields[1:3]))
    return None


def renamed(lines, schematic):
    """Lines with each device named after its schematic device; copies of one get a number."""
    names, inverters = schematic_names(schematic)
    used = {}
    out = []
    for line in lines:
        fields = line.split()
        key = extracted_key(fields) if fields and fields[0].startswith("X") else None
        if key is None:
            out.append(line)
            continue
        choices = names.get(key)
        if choices:
            count = used.get(key, 0)
            used[key] = count + 1
            name = choices[count] if count < len(choices) else f"{choices[-1]}{count - len(choices) + 1}"
        elif key[0] in MOS_MODELS and (key[2], fields[1]) in inverters:
            name = inverters[(key[2], fields[1])] + ("N" if key[0] == "sg13_lv_nmos" else "P")
        elif key[0] in MOS_MODELS and (key[2], fields[3]) in inverters:
            name = inverters[(key[2], fields[3])] + ("N" if key[0] == "sg13_lv_nmos" else "P")
        else:
            raise NetlistError(f"no schematic device for {line!r}")
        out.append(" ".join([name, *fields[1:]]))
    names_out = [line.split()[0] for line in out if line.startswith("X")]
    if len(names_out) != len(set(names_out)):
        raise NetlistError("two devices got the same name")
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--schematic", type=Path, help="name the devices after this netlist's")
    args = parser.parse_args()
    try:
        lines = args.source.read_text().splitlines()
        if not any(line.startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.source} holds no subcircuit")
        merged = merge(lines)
        if args.schematic:
            merged = renamed(merged, args.schematic.read_text().splitlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    args.target.write_text("\n".join(merged) + "\n")
    devices = sum(1 for line in merged if line.split()[0:1] and len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    print(f"merge_fingers: {args.source} to {args.target}, {devices} MOS devices, {len(merged)} lines")


if __name__ == "__main__":
    main()
