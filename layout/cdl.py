import sys

# The kit's KLayout LVS reads MOS devices as M elements and MIM capacitors as C
# elements, while the ip netlists call the kit's models as subcircuits.
DEVICE_LETTER = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "cap_cmim": "C"}
KEPT_PARAMETERS = ("w", "l")


def convert(line):
    line = line.split(";")[0].rstrip()
    words = line.split()
    if not words or words[0].startswith("*"):
        return None
    if not words[0].upper().startswith("X"):
        return line
    model = next((word for word in words if word in DEVICE_LETTER), None)
    if model is None:
        return line
    position = words.index(model)
    parameters = [word for word in words[position + 1:]
                  if word.split("=")[0].lower() in KEPT_PARAMETERS]
    name = DEVICE_LETTER[model] + words[0][1:]
    return " ".join([name] + words[1:position] + [model] + parameters)


def main(paths):
    for path in paths:
        with open(path) as source:
            for line in source:
                converted = convert(line)
                if converted is not None:
                    print(converted)
    print(".end")


main(sys.argv[1:])
