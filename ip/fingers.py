#!/usr/bin/env python3
"""Type out the finger instances of a device into a SPICE file.

A line such as

    * fingers m1 d=d1 g=g1 s=s1 b=vss w=4u l=0.13u count=128

starts a block that this script rewrites, up to the line '* end fingers'. Each finger is a
separate sg13_lv_nmos instance with ng=1, so that the kit's fixed gate resistance is paid once
per finger and each finger draws its own mismatch.
"""
import re
import sys

START = re.compile(r"^\* fingers (\w+) (.*)$")
END = "* end fingers"
KEYS = ("d", "g", "s", "b", "w", "l", "count")


def block(name, settings):
    fields = dict(item.split("=", 1) for item in settings.split())
    missing = [key for key in KEYS if key not in fields]
    if missing:
        raise SystemExit(f"fingers {name}: missing {', '.join(missing)}")
    rfmode = fields.get("rfmode", "1")
    model = fields.get("model", "sg13_lv_nmos")
    count = int(fields["count"])
    return [
        f"x{name}_{index} {fields['d']} {fields['g']} {fields['s']} {fields['b']} {model} "
        f"w={fields['w']} l={fields['l']} ng=1 rfmode={rfmode}"
        for index in range(1, count + 1)
    ]


def rewrite(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    out = []
    index = 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        match = START.match(line)
        index += 1
        if not match:
            continue
        while index < len(lines) and lines[index] != END:
            index += 1
        if index == len(lines):
            raise SystemExit(f"{path}: '{line}' has no '{END}'")
        out.extend(block(match.group(1), match.group(2)))
        out.append(END)
        index += 1
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: fingers.py FILE...")
    for name in sys.argv[1:]:
        rewrite(name)
