"""The bench amp_netlist: the amplifier with its trim on the netlist that the filter's runs simulate, against
Magic's extraction of it as written.

Every run of the filter and of the model's block runs simulates sieve_amp_trim as the corner's netlist gives it
(signoff/sieve.toml, its `extracted` netlist, made by `make extracted`). Magic's extraction as written
(build/extracted/sieve_amp_trim.spice, `signoff extract`) is the drawn block itself, one MOS a finger. A netlist
that the kit's MOS model evaluates otherwise moves the filter's cutoff without any figure showing it, so this bench
runs the model's amplifier block run (model/amp_block.sp, code 32, the inputs at the reference's CM, the outputs
loaded as in the filter) on both, with the same header, bias and cells:

    cin_ff, cin_magic_ff     input capacitance per side at 1 MHz
    cout_ff, cout_magic_ff   output capacitance at 10 MHz, outputs unloaded
    rout_ohm, rout_magic_ohm output resistance at 1 kHz
    *_diff_pct               the filter's netlist against Magic's, signed; cin_err_pct is the input's, unsigned

Run by signoff (a command bench) once for each corner, in the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. A failed run, a missing figure, or a netlist without exactly one sieve_amp_trim ends it with
exit status 1.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from measure.records import RecordError, report
from model.model_bench import BenchError, block_deck, require, spice

CELL = "sieve_amp_trim"
MAGIC = ROOT / "build/extracted/sieve_amp_trim.spice"
CM = 0.75                  # the reference's CM, where the filter calibrates
CAL = 0.2                  # the reference's difference; the block run's per-code part, skipped here, alone uses it
FIGURES = [("cin", "cin_amp", 1e15, "ff"), ("cout", "cout_amp", 1e15, "ff"), ("rout", "rout_amp", 1.0, "ohm")]


def subckt(text, name, source):
    """The one `.subckt name ... .ends` block of a netlist, as (start, end) offsets."""
    blocks = list(re.finditer(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text,
                              re.MULTILINE | re.DOTALL | re.IGNORECASE))
    if len(blocks) != 1:
        raise BenchError(f"{source}: {len(blocks)} subcircuits {name}, not one")
    return blocks[0].start(), blocks[0].end()


def with_cell(netlist_text, cell_text, name=CELL, source="netlist"):
    """The netlist with its subcircuit `name` replaced by the one in cell_text."""
    start, end = subckt(netlist_text, name, source)
    cell_start, cell_end = subckt(cell_text, name, "Magic's extraction")
    return netlist_text[:start] + cell_text[cell_start:cell_end] + netlist_text[end:]


def compare(filter_figures, magic_figures):
    """Each figure on both netlists and the filter's against Magic's, in percent; cin_err_pct unsigned."""
    out = []
    for short, name, scale, unit in FIGURES:
        mine, magic = filter_figures[name], magic_figures[name]
        if magic <= 0 or mine <= 0:
            raise BenchError(f"{name} is {mine:g} on the filter's netlist and {magic:g} on Magic's, not both positive")
        difference = (mine / magic - 1) * 100
        out += [(f"{short}_{unit}", mine * scale), (f"{short}_magic_{unit}", magic * scale),
                (f"{short}_diff_pct", difference)]
        if short == "cin":
            out.append(("cin_err_pct", abs(difference)))
    return out


def block(folder, header, netlist, name):
    deck = block_deck(header, netlist, ROOT / "model/amp_block.sp", f"amp_netlist: the amplifier on {name}",
                      f".param vcalp={CM + CAL / 2:.9g} vcaln={CM - CAL / 2:.9g} curve_code=-1 gains_run=0\n")
    found = spice(folder, name, deck)
    return dict(zip([f[1] for f in FIGURES], require(found, [f[1] for f in FIGURES], name)))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"amp_netlist: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        if not MAGIC.is_file():
            raise BenchError(f"no {MAGIC} (make extracted)")
        magic_netlist = folder / "cells_magic.spice"
        magic_netlist.write_text(with_cell(netlist.read_text(), MAGIC.read_text(), source=str(netlist)))
        filter_figures = block(folder, header, netlist, "amp_filter_netlist")
        magic_figures = block(folder, header, magic_netlist, "amp_magic_netlist")
        for name, value in compare(filter_figures, magic_figures):
            report(name, value, 6)
    except (BenchError, RecordError, OSError) as error:
        print(f"amp_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
