import re
import sys

# fitted range of the hv models, in um (sg13g2_moshv_mod.lib)
LENGTH_MIN = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}
LENGTH_MAX = 10.0
FINGER_WIDTH_MIN = 0.30
FINGER_WIDTH_MAX = 10.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}:{number}: continuation with nothing before it")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
            else:
                lines.append((number, line.strip()))
    return lines


def check(path):
    devices, problems = 0, []
    for number, line in logical_lines(path):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[1:] if "=" not in word and word.lower() in LENGTH_MIN), None)
        if model is None:
            continue
        model = model.lower()
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in settings or "l" not in settings:
            raise NetlistError(f"{path}:{number}: {words[0]} has no explicit w and l")
        length = value(settings["l"]) * 1e6
        fingers = value(settings.get("ng", "1"))
        if fingers < 1 or fingers != int(fingers):
            raise NetlistError(f"{path}:{number}: {words[0]} has ng={settings['ng']}")
        finger_width = value(settings["w"]) * 1e6 / fingers
        devices += 1

        where = f"{path}:{number}: {words[0]} {model}"
        if length < LENGTH_MIN[model] - 1e-9 or length > LENGTH_MAX + 1e-9:
            problems.append(f"{where} l={length:g}u is outside {LENGTH_MIN[model]:g}u to {LENGTH_MAX:g}u")
        if finger_width < FINGER_WIDTH_MIN - 1e-9 or finger_width > FINGER_WIDTH_MAX + 1e-9:
            problems.append(f"{where} w/ng={finger_width:g}u is outside {FINGER_WIDTH_MIN:g}u to {FINGER_WIDTH_MAX:g}u")
    return devices, problems


def main(paths):
    if not paths:
        print("usage: check_devices.py NETLIST...", file=sys.stderr)
        return 2
    total, failed = 0, False
    for path in paths:
        try:
            devices, problems = check(path)
        except (OSError, NetlistError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        if devices == 0:
            print(f"error: {path} has no sg13_hv device", file=sys.stderr)
            return 2
        total += devices
        for problem in problems:
            print(problem)
            failed = True
    print(f"{total} sg13_hv devices checked, {'some outside' if failed else 'all inside'} the fitted range")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
