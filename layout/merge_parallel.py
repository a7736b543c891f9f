# Merge parallel devices in an extracted netlist
#
# Magic writes each finger group of a drawn device as a device of its own, so a level shifter
# of 10 devices simulates as 18. Devices of one model and length on the same gate, bulk and
# pair of source and drain nets become one device whose width and junction areas are the
# sums and whose finger count is the number of pieces. Capacitors pass unchanged.
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def merged(lines):
    groups = {}
    order = []
    others = []
    for line in lines:
        words = line.split()
        model = next((word for word in words[1:] if word in MOS), None)
        if not words or not words[0].upper().startswith("X") or model is None:
            others.append(line)
            continue
        at = words.index(model)
        drain, gate, source, bulk = words[1:at]
        params = dict(word.split("=", 1) for word in words[at + 1:])
        params = {key.lower(): value for key, value in params.items()}
        key = (model, params["l"], gate, bulk, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "params": params,
                           "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "ng": 0}
            order.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        for name in ("w", "ad", "as", "pd", "ps"):
            source_name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
            group[name] += number(params.get(source_name, "0"))
        group["ng"] += int(params.get("ng", "1"))
    devices = []
    for key in order:
        group = groups[key]
        model, length, gate, bulk, _ = key
        extra = " ".join(f"{name}={value}" for name, value in group["params"].items()
                         if name not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m"))
        devices.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                       f"ad={group['ad'] * 1e12:.6g}p pd={group['pd'] * 1e6:.6g}u "
                       f"as={group['as'] * 1e12:.6g}p ps={group['ps'] * 1e6:.6g}u "
                       f"w={group['w'] * 1e6:.6g}u l={length} ng={group['ng']} {extra}".rstrip())
    return devices, others


def main():
    source_path, target_path = sys.argv[1], sys.argv[2]
    with open(source_path) as stream:
        text = stream.read().replace("\n+", " ")
    out = [f"* {source_path}, parallel devices merged by layout/merge_parallel.py"]
    body = None
    count = 0
    for line in text.split("\n"):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            out.append(line)
            body = []
        elif word == ".ends":
            devices, others = merged(body)
            count += len(body) - len(others) - len(devices)
            out.extend(devices)
            out.extend(line for line in others)
            out.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    with open(target_path, "w") as stream:
        stream.write("\n".join(out) + "\n")
    print(f"merge_parallel: {count} parallel devices merged into {target_path}")


main()
