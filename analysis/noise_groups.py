import os
import re
import sys

# Device groups of the channel, matched in this order against the full instance path.
GROUPS = (
    ("follower", r"\.x[ab]\.xt[789]$"),
    ("capacitor_side", r"\.x[ab]\.xt[2456]c?$"),
    ("compressors", r"\.x[ab]\.xt[13]$"),
    ("clamps", r"\.x[ab]\.x[hl]\d\w*$"),
    ("references", r"xcore\.(xr\d|xk\d|xk2[a-d]|xnr[12]c?\d+|xnk[12]c?\d+)$"),
    ("pseudo_conductances", r"(xcore\.(xg|xpg)|xout\.xgo)"),
    ("folds", r"xcore\.xf"),
    ("copies_of_it", r"xcore\.xn"),
    ("output_removal", r"xout\.xdc"),
    ("conveyor", r"xdut\.xconv\."),
    ("bias_and_dac", r"xdut\.x(bias|dac)\."),
    ("load", r"^xload\."),
    ("core_extracted", r"^xdut\.xcore\.x\d+$"),  # the extraction renumbers the core's devices
)

# One line a device; the lines with a suffix (_idid, _flicker, ...) are its parts.
LINE = re.compile(r"^\s*onoise_total_n\.(\S+?)\.(?:nsg13_lv_[np]mos|nr\d+)\s*=\s*(\S+)\s*$")


class NoiseReportError(ValueError):
    pass


def read_contributions(path):
    if not os.path.isfile(path):
        raise NoiseReportError(f"no noise report {path}")
    totals = {}
    with open(path) as report:
        for line in report:
            match = LINE.match(line)
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    value = float("nan")
                if value != value or value < 0:
                    raise NoiseReportError(f"bad contribution in {path}: {line.strip()}")
                totals[match.group(1)] = value ** 2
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
