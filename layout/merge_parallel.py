#!/usr/bin/env python3
"""Joins the parallel fingers of Magic's extraction of sieve_amp_trim into one instance each, for simulation.

Magic extracts every finger and every trim unit as its own MOS: 580 devices against the schematic's 228 instances,
which makes the filter's runs several times longer. MOS lines with the same model, gate, bulk, drain-source pair
(either way round), L, W and NG are one instance here, with the multiplier m set to the number of fingers joined and
W, L and NG those of one finger; its AD, AS, PD and PS are the fingers' mean (the drain and source areas of the
fingers summed, then divided by m), so that the junctions add up to the fingers'. The kit's MOS model multiplies
every current, charge and junction of an instance by m, so the joined instance is the same fingers side by side to
the model, gate capacitance and all. One wide device with NG fingers is not: the kit's model divides its outer
fringe capacitance by NG, and gives it less gate capacitance than the fingers apart (106.5 against 125.2 fF for the
input pair's ten 5.2/0.3 um fingers at tt). The bench amp_netlist holds the result to Magic's extraction as written.

Mismatch: the kit draws a device's threshold and mobility mismatch with a spread of 1/sqrt(m*l*w), so a joined
instance draws the spread of its fingers' sum, as the fingers apart average theirs. Its dW and dL draws (4 nm and
2 nm) are one for the instance, applied to every finger, where fingers apart would average theirs: for bit 5 of the
trim (32 units of 3.2/3 um), 0.125 % of current from dW in place of 0.022 %, and 0.067 % from dL in place of
0.012 %, beside 0.22 mV of threshold. The mismatch samples' W and L spread is therefore wider than the extraction's.

Every other line (resistors, capacitors, the subcircuit's frame) is kept as it is, so all of Magic's capacitance
stays. Dummies with every terminal on one net (MOS and resistors) are left out: no voltage ever lies across them, so
they carry no current and no charge moves in them.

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
            m = value(params.get("m", "1"))
            if m <= 0 or m != round(m):
                raise ValueError(f"{name}: m={params['m']} is not a whole number of devices")
            key = (model, g, b, tuple(sorted((d, s))), round(value(params["l"]) * 1e9),
                   round(value(params["w"]) * 1e9), ng)
            swapped = (d, s) != key[3]
            if key not in groups:
                groups[key] = {"name": name, "m": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                               "extra": {k: v for k, v in params.items()
                                         if k not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps")}}
                order.append(key)
                kept.append(("mos", key))
            grp = groups[key]
            grp["m"] += int(m)
            for a, bb in (("ad", "as"), ("pd", "ps")):
                x, y = value(params.get(a, "0")), value(params.get(bb, "0"))
                if swapped:
                    x, y = y, x
                grp[a] += m * x
                grp[bb] += m * y
        elif words and words[0][0] in "Xx" and len(words) >= 6 and any(m in words for m in MOS):
            raise ValueError(f"{words[0]}: a MOS line not in the form NAME D G S B MODEL KEY=VALUE...")
        else:
            kept.append(("line", line))
    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        model, g, b, (d, s), l_nm, w_nm, ng = item
        grp = groups[item]
        m = grp["m"]
        extra = "".join(f" {k}={v}" for k, v in grp["extra"].items())
        out.append(f"{grp['name']} {d} {g} {s} {b} {model} w={w_nm / 1000:g}u l={l_nm / 1000:g}u"
                   + (f" ng={ng}" if ng != 1 else "") + f" m={m}"
                   f" ad={grp['ad'] / m * 1e12:.6g}p as={grp['as'] / m * 1e12:.6g}p pd={grp['pd'] / m * 1e6:.6g}u"
                   f" ps={grp['ps'] / m * 1e6:.6g}u{extra}")
    n_in = sum(1 for l in lines if len(l.split()) >= 6 and l.split()[5] in MOS)
    return "\n".join(out) + "\n", n_in, len(order), dropped


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as f:
        text = f.read()
    merged, n_in, n_out, dropped = merge(text)
    with open(argv[2], "w") as f:
        f.write(f"* {argv[2]}: written by layout/merge_parallel.py from {argv[1]} ({n_in} MOS fingers -> {n_out} instances,"
                f" {dropped} dummies on one net left out)\n")
        f.write(merged)
    print(f"{argv[2]}: {n_in} MOS fingers joined into {n_out} instances (m); {dropped} dummies on one net left out")


if __name__ == "__main__":
    main(sys.argv)
