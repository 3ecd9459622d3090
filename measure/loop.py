"""Phase margins and loop gain of the loop bench.

Both files hold complex vectors over `frequency`, from two AC runs on the same sweep
(run 1 voltage injection, run 2 current injection, see measure.loopgain for the signs).

loop_dm.dat: v1p v1n i1p i1n v2p v2n i2p i2n, the differential loop broken at gp and gn,
with vinjn and iinjn at 180 degrees.

loop_cm.dat: either the same eight vectors with every source at 0 degrees, for a
common-mode loop broken at two points, or v1 i1 v2 i2 for one broken at a single node.

The differential bench, with the plus side of each vinj on the OTA gate::

    vinjp gp gp_net dc 0 ac 1
    vinjn gn gn_net dc 0 ac 1 180
    iinjp 0 gp dc 0 ac 0
    iinjn 0 gn dc 0 ac 0 180

    ac dec 20 1k 1g
    let v1p = v(gp)
    let v1n = v(gn)
    let i1p = i(vinjp)
    let i1n = i(vinjn)
    alter @vinjp[acmag] = 0
    alter @vinjn[acmag] = 0
    alter @iinjp[acmag] = 1
    alter @iinjn[acmag] = 1
    ac dec 20 1k 1g
    let v2p = v(gp)
    let v2n = v(gn)
    let i2p = i(vinjp)
    let i2n = i(vinjn)
    let v1p = ac1.v1p
    let v1n = ac1.v1n
    let i1p = ac1.i1p
    let i1n = ac1.i1n
    wrdata loop_dm.dat v1p v1n i1p i1n v2p v2n i2p i2n
"""

import sys

from measure import MeasureError, post
from measure.loopgain import gain_db_at, phase_margin, tian, tian_common_mode, tian_differential
from measure.spicedata import header_for, read_header, read_wrdata

PAIR = ["v1p", "v1n", "i1p", "i1n", "v2p", "v2n", "i2p", "i2n"]
SINGLE = ["v1", "i1", "v2", "i2"]


def differential_loop(path):
    table = read_wrdata(path, "frequency", PAIR, complex_values=True)
    return table.scale, tian_differential(*(table[name] for name in PAIR))


def common_mode_loop(path):
    header = [column.lower() for column in read_header(path)]
    if header == header_for("frequency", SINGLE, True):
        table = read_wrdata(path, "frequency", SINGLE, complex_values=True)
        return table.scale, tian(*(table[name] for name in SINGLE))
    if header == header_for("frequency", PAIR, True):
        table = read_wrdata(path, "frequency", PAIR, complex_values=True)
        return table.scale, tian_common_mode(*(table[name] for name in PAIR))
    raise MeasureError(
        f"{path}: header is {' '.join(header)!r}, expected the complex vectors "
        f"{' '.join(SINGLE)} or {' '.join(PAIR)}"
    )


def measure(arguments):
    folder = post.run_dir(arguments)
    dm_frequency, dm_loop = differential_loop(folder / "loop_dm.dat")
    cm_frequency, cm_loop = common_mode_loop(folder / "loop_cm.dat")
    return [
        ("pm_dm_deg", phase_margin(dm_frequency, dm_loop)),
        ("pm_cm_deg", phase_margin(cm_frequency, cm_loop)),
        ("t100k_db", gain_db_at(dm_frequency, dm_loop, 100e3)),
        ("t300k_db", gain_db_at(dm_frequency, dm_loop, 300e3)),
    ]


if __name__ == "__main__":
    command = post.parser("measure.loop", "Phase margins and loop gain by Tian's method.")
    sys.exit(post.main("measure.loop", measure, command.parse_args()))
