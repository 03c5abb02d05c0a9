import sys
from collections import OrderedDict
from decimal import Decimal, InvalidOperation

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
SCALES = OrderedDict([
    ("meg", Decimal("1e6")), ("t", Decimal("1e12")), ("g", Decimal("1e9")), ("k", Decimal("1e3")),
    ("m", Decimal("1e-3")), ("u", Decimal("1e-6")), ("n", Decimal("1e-9")), ("p", Decimal("1e-12")),
    ("f", Decimal("1e-15")), ("", Decimal(1)),
])


class NetlistError(Exception):
    pass


def fail(line_number, message):
    raise NetlistError(f"line {line_number}: {message}")


def parse_number(text, line_number):
    lowered = text.lower()
    for suffix, scale in SCALES.items():
        if lowered.endswith(suffix):
            mantissa = lowered[:len(lowered) - len(suffix)]
            try:
                return Decimal(mantissa) * scale, suffix
            except InvalidOperation:
                continue
    fail(line_number, f"cannot read the number '{text}'")


def format_number(value, suffix):
    scaled = (value / SCALES[suffix]).quantize(Decimal("1e-6")).normalize()
    text = format(scaled, "f") if abs(scaled.adjusted()) < 12 else str(scaled)
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text + suffix


def read_lines(path):
    # SPICE continuation lines are joined to the card above
    cards = []
    with open(path) as netlist:
        for number, raw in enumerate(netlist, 1):
            text = raw.rstrip("\n")
            if text.startswith("+"):
                if not cards or cards[-1][1].startswith("*"):
                    fail(number, "continuation with no card above it")
                cards[-1] = (cards[-1][0], cards[-1][1] + " " + text[1:].strip())
            else:
                cards.append((number, text))
    return cards


def parse_device(number, text):
    tokens = text.split()
    positional = [token for token in tokens if "=" not in token]
    keywords = [token for token in tokens if "=" in token]
    if tokens[:len(positional)] != positional:
        fail(number, "a parameter stands before the model name")
    model = positional[-1]
    if model.lower() not in MOS_MODELS:
        return None
    if len(positional) != 6:
        fail(number, f"{model} needs four terminals, found {len(positional) - 2}")
    parameters = OrderedDict()
    for token in keywords:
        key, _, value = token.partition("=")
        key = key.lower()
        if not key or not value or key in parameters:
            fail(number, f"cannot read the parameter '{token}'")
        parameters[key] = value
    for key in ("ng", "nf", "m"):
        if key in parameters and parse_number(parameters[key], number)[0] != 1:
            fail(number, f"{key}={parameters[key]}: only one-finger devices are merged")
    for key in ("w", "l") + JUNCTION:
        if key not in parameters:
            fail(number, f"{model} has no {key}")
    drain, gate, source, bulk = positional[1:5]
    return {
        "number": number,
        "name": positional[0],
        "model": model,
        "drain": drain,
        "gate": gate,
        "source": source,
        "bulk": bulk,
        "parameters": parameters,
    }


def geometry(device):
    # everything but the junction areas, which are split between neighbours
    return tuple((key, value) for key, value in device["parameters"].items()
                 if key not in JUNCTION and key not in ("ng", "nf", "m"))


def merge(group):
    first = group[0]
    for device in group[1:]:
        if geometry(device) != geometry(first):
            fail(device["number"], f"{device['name']} differs in geometry from {first['name']} "
                 f"(line {first['number']}) on the same terminals")

    # Junction area and perimeter are summed per net. The net with the smaller
    # area is taken as the drain, which puts the array's outer stripes on the
    # source as the kit's multi-finger model does.
    nets = list(OrderedDict.fromkeys((first["drain"], first["source"])))
    area = {net: Decimal(0) for net in nets}
    perimeter = {net: Decimal(0) for net in nets}
    for device in group:
        parameters = device["parameters"]
        for net, area_key, perimeter_key in ((device["drain"], "ad", "pd"), (device["source"], "as", "ps")):
            area[net] += parse_number(parameters[area_key], device["number"])[0]
            perimeter[net] += parse_number(parameters[perimeter_key], device["number"])[0]
    if len(nets) == 2 and area[nets[1]] < area[nets[0]]:
        nets.reverse()
    drain, source = nets[0], nets[-1]

    # The device keeps its finger width with ng=1 and m fingers, so the kit
    # counts gate resistance, fringe and body once a finger, as drawn. The
    # junctions are given per finger, since m multiplies them.
    parameters = first["parameters"]
    count = len(group)
    area_suffix = parse_number(parameters["ad"], first["number"])[1]
    perimeter_suffix = parse_number(parameters["pd"], first["number"])[1]
    values = OrderedDict()
    for key, value in parameters.items():
        if key in ("ng", "nf", "m"):
            continue
        values[key] = value
    values["ng"] = "1"
    values["m"] = str(count)
    if len(nets) == 2:
        values["ad"] = format_number(area[drain] / count, area_suffix)
        values["as"] = format_number(area[source] / count, area_suffix)
        values["pd"] = format_number(perimeter[drain] / count, perimeter_suffix)
        values["ps"] = format_number(perimeter[source] / count, perimeter_suffix)
    else:
        # drain and source on one net: half of it each
        values["ad"] = values["as"] = format_number(area[drain] / 2 / count, area_suffix)
        values["pd"] = values["ps"] = format_number(perimeter[drain] / 2 / count, perimeter_suffix)
    order = ["w", "l", "ng", "m", "ad", "as", "pd", "ps"]
    order += [key for key in values if key not in order]
    text = " ".join(f"{key}={values[key]}" for key in order)
    return f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']} {text}"


def merge_netlist(source_path, target_path):
    cards = read_lines(source_path)
    subcircuits = [card for card in cards if card[1].lower().startswith(".subckt")]
    if len(subcircuits) != 1:
        raise NetlistError(f"expected one .subckt, found {len(subcircuits)}")
    subcircuit = subcircuits[0][1].split()[1]

    # READ
    groups = OrderedDict()
    kept = []
    inside = False
    for number, text in cards:
        stripped = text.strip()
        lowered = stripped.lower()
        if not stripped or stripped.startswith("*"):
            kept.append(text)
            continue
        if lowered.startswith(".subckt"):
            inside = True
            kept.append(text)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                fail(number, ".ends with no .subckt")
            inside = False
            kept.append(text)
            continue
        if not inside:
            fail(number, f"cannot read '{stripped}' outside the subcircuit")
        letter = lowered[0]
        if letter in "cr":
            if len(stripped.split()) < 4:
                fail(number, f"cannot read the element '{stripped}'")
            kept.append(text)
            continue
        if letter != "x":
            fail(number, f"cannot read the card '{stripped}'")
        device = parse_device(number, stripped)
        if device is None:
            kept.append(text)
            continue
        key = (device["model"], device["gate"], device["bulk"], frozenset((device["drain"], device["source"])))
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append(device)
    if inside:
        raise NetlistError(f"{subcircuit} has no .ends")

    # WRITE
    fingers = sum(len(group) for group in groups.values())
    lines = [merge(groups[entry]) if isinstance(entry, tuple) else entry for entry in kept]
    with open(target_path, "w") as target:
        target.write("\n".join(lines) + "\n")
    print(f"{subcircuit}: {fingers} fingers gathered into {len(groups)} devices of m fingers, written to {target_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        merge_netlist(sys.argv[1], sys.argv[2])
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: {sys.argv[1]}: {error}")
