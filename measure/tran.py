"""Distortion and gain of the transient bench.

tran.dat holds `time vout vsrc` over a whole number of periods of f0, with vout the
differential output and vsrc the differential source. The bench cuts the window with
linearize, because ngspice's first point after a tstart is not at tstart::

    tran 5n 120u 20u 10n
    let vout = v(outp) - v(outn)
    let vsrc = v(vsp) - v(vsn)
    linearize vout vsrc
    wrdata tran.dat vout vsrc
"""

import sys

from measure import post
from measure.spectrum import harmonics, signed_gain
from measure.spicedata import read_wrdata


def measure(arguments):
    folder = post.run_dir(arguments)
    table = read_wrdata(folder / "tran.dat", "time", ["vout", "vsrc"])
    result = harmonics(table.scale, table["vout"], arguments.f0, arguments.highest)
    gain = signed_gain(table.scale, table["vout"], table["vsrc"], arguments.f0)
    return [
        ("thd_db", result.thd_db),
        ("hd2_db", result.hd_dbc[2]),
        ("hd3_db", result.hd_dbc[3]),
        ("gain", gain),
    ]


if __name__ == "__main__":
    command = post.parser("measure.tran", "THD, HD2, HD3 and signed gain of the tone.")
    command.add_argument("--f0", type=float, default=100e3, help="tone frequency in Hz")
    command.add_argument("--highest", type=int, default=9, help="highest harmonic in THD")
    sys.exit(post.main("measure.tran", measure, command.parse_args()))
