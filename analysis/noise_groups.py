import os
import re
import sys

# Device groups of the channel, matched in this order against the full instance path.
GROUPS = (
    ("follower", r"\.x[ab]\.xt(7|8|8c_\d|9)$"),
    ("capacitor_side", r"\.x[ab]\.(xt(2|4|5c|6c|5f|5n|5_\d|6_\d)|xc\d\.r\d)$"),
    ("compressors", r"\.x[ab]\.xt[13]$"),
    ("clamps", r"\.x[ab]\.x[hl]\d\w*$"),
    ("it_reference", r"xcore\.(xnrc\d|xnr\d|xps|xns\d)$"),
    ("references", r"xcore\.(xr\d|xk\d|xkf|xkb|xnr[12]c?\d+|xnk[12]c?\d+)$"),
    ("pseudo_conductances", r"(xcore\.(xg|xpg)|xout\.xgo)"),
    ("folds", r"xcore\.xf"),
    ("copies_of_it", r"xcore\.xn"),
    ("output_removal", r"xout\.xdc"),
    ("conveyor", r"xdut\.xconv\."),
    ("bias_and_dac", r"xdut\.x(bias|dac)\."),
    ("bias_source", r"^r(shot|bias)$"),
    ("preamplifier", r"^rpre$"),
    ("load", r"^xload\."),
    ("core_extracted", r"^xdut\.xcore\.x\d+$"),  # the extraction renumbers the core's devices
)

# One line a device; the lines with a suffix (_idid, _flicker, _thermal, ...) are its parts.
# MOS devices and the kit's resistors are named n.PATH.MODEL, plain resistors r.PATH inside
# a subcircuit and rNAME at the top.
LINE = re.compile(r"^\s*onoise_total_(?:n\.(\S+?)\.(?:nsg13_lv_[np]mos|nr\d+)|r\.(\S+?)|(r[a-z]\w*?))\s*=\s*(\S+)\s*$")
PART = re.compile(r"_(thermal|1overf)$")


class NoiseReportError(ValueError):
    pass


def read_contributions(path):
    if not os.path.isfile(path):
        raise NoiseReportError(f"no noise report {path}")
    totals = {}
    with open(path) as report:
        for line in report:
            match = LINE.match(line)
            device = match and next(name for name in match.groups()[:3] if name)
            if match and not PART.search(device):
                try:
                    value = float(match.group(4))
                except ValueError:
                    value = float("nan")
                if value != value or value < 0:
                    raise NoiseReportError(f"bad contribution in {path}: {line.strip()}")
                totals[device] = value ** 2
    if not totals:
        raise NoiseReportError(f"{path} holds no device contributions")
    return totals


def group_shares(totals):
    shares = dict.fromkeys([name for name, _ in GROUPS] + ["other"], 0.0)
    for device, power in totals.items():
        name = next((group for group, pattern in GROUPS if re.search(pattern, device)), "other")
        shares[name] += power
    whole = sum(shares.values())
    if whole <= 0:
        raise NoiseReportError("the contributions add up to zero")
    return {name: 100 * power / whole for name, power in shares.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    shares = group_shares(read_contributions(os.path.join(folder, "noise_contrib.txt")))
    for name, share in shares.items():
        print(f"noise_share_{name}_pct = {share:.2f}")


if __name__ == "__main__":
    try:
        main()
    except NoiseReportError as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        sys.exit(1)
