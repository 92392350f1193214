#!/usr/bin/env python3
"""Merges the parallel fingers of Magic's extraction of sieve_amp_trim into one device each, for simulation.

Magic extracts every finger and every trim unit as its own MOS: 580 devices against the schematic's 228 instances,
which more than doubles the filter's simulation time. MOS lines with the same model, gate, bulk, drain-source pair
(either way round), L and W per finger are one device here: W, NG and the junction areas and perimeters add up.
Every other line (resistors, capacitors, the subcircuit's frame) is kept as it is, so all of Magic's capacitance
stays. The kit draws a device's threshold and mobility mismatch with a spread of 1/sqrt(m*l*w) of its total W, so
for those a merged device draws the spread of the sum of its fingers. Its dW and dL draws (4 nm and 2 nm) are per
instance, so a merged trim bit takes one draw for all its units where separate units would average theirs: for
bit 5, 0.07 % of current from dL in place of 0.01 %, and 0.004 % from dW in place of 0.02 %, beside about 0.2 % from
the threshold. Dummies with every terminal on one net (MOS and resistors) are left out: no voltage ever lies across
them, so they carry no current and no charge moves in them.

    python3 layout/merge_parallel.py IN.spice OUT.spice
"""
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RES = ("rppd",)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """a SPICE number with an optional scale letter: '3.2u' -> 3.2e-6"""
    t = text.strip().lower()
    suffix = t[-1] if t and t[-1] in "fpnum" else ""
    try:
        return float(t[:-1] if suffix else t) * SCALE[suffix]
    except ValueError:
        raise ValueError(f"not a number: {text!r}") from None


def logical_lines(text):
    """the netlist's lines with '+' continuations joined"""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise ValueError("a continuation line before any line")
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def merge(text):
    lines = logical_lines(text)
    if not any(l.lower().startswith(".subckt") for l in lines) or not any(l.lower().startswith(".ends") for l in lines):
        raise ValueError("no .subckt ... .ends frame")
    groups, order, kept = {}, [], []
    dropped = 0
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS and len({words[1], words[2], words[3], words[4]}) == 1:
            dropped += 1
            continue
        if len(words) >= 5 and words[0][0] in "Xx" and words[4] in RES and words[1] == words[2] == words[3]:
            dropped += 1
            continue
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS:
            name, d, g, s, b, model = words[:6]
            params = {}
            for w in words[6:]:
                if "=" not in w:
                    raise ValueError(f"{name}: unparsed word {w!r}")
                k, v = w.split("=", 1)
                params[k.lower()] = v
            for k in ("w", "l"):
                if k not in params:
                    raise ValueError(f"{name}: no {k}")
            ng = int(round(value(params.get("ng", "1"))))
            w = value(params["w"])
            key = (model, g, b, tuple(sorted((d, s))), round(value(params["l"]) * 1e9), round(w / ng * 1e9))
            swapped = (d, s) != key[3]
            if key not in groups:
                groups[key] = {"name": name, "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                               "extra": {k: v for k, v in params.items()
                                         if k not in ("w", "l", "ng", "ad", "as", "pd", "ps")}}
                order.append(key)
                kept.append(("mos", key))
            grp = groups[key]
            grp["w"] += w
            grp["ng"] += ng
            for a, bb in (("ad", "as"), ("pd", "ps")):
                x, y = value(params.get(a, "0")), value(params.get(bb, "0"))
                if swapped:
                    x, y = y, x
                grp[a] += x
                grp[bb] += y
        elif words and words[0][0] in "Xx" and len(words) >= 6 and any(m in words for m in MOS):
            raise ValueError(f"{words[0]}: a MOS line not in the form NAME D G S B MODEL KEY=VALUE...")
        else:
            kept.append(("line", line))
    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        model, g, b, (d, s), l_nm, _ = item
        grp = groups[item]
        extra = "".join(f" {k}={v}" for k, v in grp["extra"].items())
        out.append(f"{grp['name']} {d} {g} {s} {b} {model} w={grp['w'] * 1e6:.6g}u l={l_nm / 1000:g}u ng={grp['ng']}"
                   f" ad={grp['ad'] * 1e12:.6g}p as={grp['as'] * 1e12:.6g}p pd={grp['pd'] * 1e6:.6g}u"
                   f" ps={grp['ps'] * 1e6:.6g}u{extra}")
    n_in = sum(1 for l in lines if len(l.split()) >= 6 and l.split()[5] in MOS)
    return "\n".join(out) + "\n", n_in, len(order), dropped


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as f:
        text = f.read()
    merged, n_in, n_out, dropped = merge(text)
    with open(argv[2], "w") as f:
        f.write(f"* {argv[2]}: written by layout/merge_parallel.py from {argv[1]} ({n_in} MOS fingers -> {n_out} devices,"
                f" {dropped} dummies on one net left out)\n")
        f.write(merged)
    print(f"{argv[2]}: {n_in} MOS fingers merged into {n_out} devices; {dropped} dummies on one net left out")


if __name__ == "__main__":
    main(sys.argv)
