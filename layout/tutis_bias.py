#!/usr/bin/env python3
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import BUILD, Canvas, Row, Trunks, finish, stack, write  # noqa: E402

GDS = os.path.join(BUILD, "gds", "tutis_bias.gds")

# mirror units of mn2, each two half-width fingers about its drain, in one diffusion on the
# gate nb; each output's four units and the beta multiplier's pair share one centroid
MIRROR = ["icmp", "iamp", "icmp", "iamp", "nb", "pb", "iamp", "icmp", "iamp", "icmp"]
MIRROR_W, MIRROR_L = 2.25, 4

PORTS = ["vdda", "vssa", "en", "iamp", "icmp"]


def main():
    lib = gdstk.Library("tutis_bias_lib", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("tutis_bias")
    cv = Canvas(top)
    trunks = Trunks("bias", 0.0, 1, first=["vssa", "vdda"])

    def trunk(net):
        return trunks

    # output and beta-multiplier mirrors with a dummy at each end
    mirror = Row("n", "vssa", trunk)
    mirror.dummy("n", False, MIRROR_L, MIRROR_W / 2)
    columns = ["vssa"]
    for drain in MIRROR:
        columns += [drain, "vssa"]
    mirror.mos("n", False, MIRROR_L, MIRROR_W / 2, columns, ["nb"] * (2 * len(MIRROR)),
               {"nb": "top", "vssa": "bottom", **{d: "top" for d in MIRROR if d != "vssa"}})
    mirror.dummy("n", False, MIRROR_L, MIRROR_W / 2)

    # start-up, power-down and enable
    control = Row("n", "vssa", trunk)
    control.device("n", False, 0.52, 4, 1, "sense", "nb", "vssa")
    control.device("n", False, 0.42, 1, 1, "pb", "sense", "vssa")
    control.device("n", False, 0.42, 0.15, 1, "sense", "enb", "vssa")
    control.device("n", False, 0.42, 0.15, 1, "nb", "enb", "vssa")
    control.device("n", False, 0.42, 0.15, 1, "enb", "en", "vssa")

    degeneration = Row("n", "vssa", trunk)
    degeneration.res(34.3, "vdda", "ps")

    # four units of mp1 in a well at their source, beside mp1 in its own
    multiplier = Row("p", "ps", trunk)
    multiplier.dummy("p", False, 2, 12.75)
    multiplier.mos("p", False, 2, 12.75, ["ps", "nb", "ps", "nb", "ps"], ["pb"] * 4,
                   {"pb": "top", "nb": "top", "ps": "bottom"})
    multiplier.dummy("p", False, 2, 12.75)

    diode = Row("p", "vdda", trunk)
    diode.dummy("p", False, 2, 12.75)
    diode.device("p", False, 12.75, 2, 1, "pb", "pb", "vdda")
    diode.dummy("p", False, 2, 12.75)
    diode.device("p", False, 0.42, 0.15, 1, "pb", "en", "vdda")
    diode.device("p", False, 0.84, 0.15, 1, "enb", "en", "vdda")
    diode.device("p", False, 0.42, 20, 1, "su1", "enb", "vdda")
    diode.device("p", False, 0.42, 20, 1, "su2", "enb", "su1")
    diode.device("p", False, 0.42, 20, 1, "sense", "enb", "su2")

    tracks, top_y = stack(cv, [mirror, control, degeneration, multiplier, diode], trunks)
    # the comparator's bias leaves at the top edge, the amplifier's at the bottom
    trunks.reach("icmp", top_y)
    trunks.assign()
    finish(cv, tracks, trunks, PORTS)
    write(lib, top, GDS)


if __name__ == "__main__":
    main()
