# Wells and wire loads of the OFC cell

The bodies of zv_ccii's and zv_cfol's signal devices sit on their own potentials, so their
wells load those nodes. Until the cell was drawn, the schematic carried each well as a
capacitor of 0.12 fF/um² (Magic's extraction rule for p-well over deep n-well and for
n-well) times its footprint, and the wires as estimates at about 0.2 fF/um; these left the
schematic when the extracted cell took its place in both stages.

| node | wells on it | footprint estimate (um²) | carried in the schematic | drawn (um²) | extracted, all capacitance on the net |
|---|---|---|---|---|---|
| zv_ccii xr (replica of x) | p-well island (d2, bootstrap, x, replica NMOS); n-well (their PMOS) | 1134 + 1594 | 136 fF to vdd + 191 fF to vss | 1156 + 1651 | 446 fF |
| zv_ccii na | p-well island (follower, first diode) | 642 | 77 fF to vdd | 642 | 156 fF |
| zv_ccii pa | n-well (PMOS follower, first diode) | 705 | 85 fF to vss | 705 | 191 fF |
| zv_cfol w (output) | p-well island (d2, output, replica NMOS); n-well (their PMOS) | 210 + 340 | 25 fF to vdd + 41 fF to vss, plus 30 fF of wire | 173 + 192 | 88 fF |
| zv_cfol na | p-well island | 150 | 18 fF to vdd | 117 | 39 fF |
| zv_cfol pa | n-well | 180 | 22 fF to vss | 90 | 40 fF |
| x | none (wire only) | - | 30 fF of wire | - | 184 fF, 12 fF of it to vss, the rest to nodes that follow x (pc, pb, nc, xr, dn, dp) |
| g | none (wire, with Cp beside it) | - | 20 fF of wire | - | 96 fF besides Cp |
| zc | none | - | 20 fF of wire | - | 122 fF |

Footprints: zv_ccii's from the first drawn core cell (the schematic was rerun with them), zv_cfol's
from its planned rows. Drawn areas: the layout scripts' own printout (`make layout`).
Extracted: the sum of every capacitor on the net in signoff's C-only extraction of zv_ofc
(`signoff run signoff/ofc.toml`, pex), which also counts wire and coupling capacitance, so it
is larger than the wells alone.

Coupling that the bias repair asks to keep small, from the same extraction: none between w
and any bias line (ib, zv_ccii's filtered line, zv_tia's and zv_cfol's own lines); g to
zv_cfol's own line 4.1 fF and to zv_tia's 1.0 fF, each inside its own block.

## Power-off paths

With vdd and vddd at 0 and vcm driven at 2.5 V behind 10 ohm (vin at vcm through its 200 ohm
source, every tap and fs line low), vcm's current leaves the IP through these paths, all into
vdd. Figures from `make poweroff` (doc/runs/poweroff_paths.md: the extracted OFC cell, fingers
merged, in both stages; the other blocks as schematics; commit 6df6f6f, a clean tree, the
redrawn cell), at the DC operating point, tt / ff_hot:

| path | junction | tt (mA) | ff_hot (mA) |
|---|---|---|---|
| ladder 1, tap-5 gate's PMOS xtp (880/0.5): t5 (1.39 V) and x1 (1.18 V) | PMOS source/drain to its n-well at vdd | 16.27 | 18.93 |
| zv_cc, fast-settle switch's PMOS xtp (8/0.5): its source is vcm (2.07 V), its drain y2 | PMOS source/drain to its n-well at vdd | 15.58 | 16.46 |
| ladder 1, tap-4 gate's PMOS (40/0.5): t4 and x1 | PMOS source/drain to its n-well at vdd | 6.86 | 7.62 |
| ladder 1, tap-3, -2, -1, -0 gates' PMOS (20/0.5 each) | PMOS source/drain to its n-well at vdd | 3.91 | 4.72 |
| ladder 2, tap-5 gate's PMOS (20/0.5) | PMOS source/drain to its n-well at vdd | 0.12 | 0.14 |
| every other path (267 more n-well junctions, channels, resistors), each under 0.1 mA | | 0.20 | 0.33 |
| vcm's pin current (vcm at 2.071 / 2.018 V) | | 42.94 | 48.20 |

No device of the OFC cell carries 0.1 mA of it. Its isolated p-wells sit over deep n-wells on
vdd, but no extraction has a device for that junction, so the IP's runs give it no current. With a
diode added from each drawn island to vdd (`make poweroff`'s second run; the islands' area and
perimeter measured from the GDS, the kit's junction saturation currents and emission
coefficient), the paths through it are:

| p-well island (area, perimeter) | net | tt: V, mA | ff_hot: V, mA |
|---|---|---|---|
| zv_cfol's w (172.8 um², 53.6 um), stage 1 | w1 | 0.712 V, 0.223 mA | 0.539 V, 0.262 mA |
| zv_cfol's w, stage 2 | vout | 0.709 V, 0.202 mA | 0.531 V, 0.214 mA |
| zv_ccii's xr (1333.2 um², 159.3 um), stage 1 / 2 | xr | 0.488 / 0.339 V, under 0.1 mA | 0.404 / 0.233 V, under 0.1 mA |
| zv_ccii's na (642.0 um², 101.5 um), zv_cfol's na (117.3 um², 43.3 um), both stages | na | 0.25 V at most, under 0.1 mA | 0.17 V at most, under 0.1 mA |

x carries no well of its own (a wire; the table above). With the diodes the pin draws 42.96 mA
at tt and 48.23 mA at ff_hot: the wells take 1.0% and 1.1% of it, and pull w1 and vout from
0.96 V to 0.71 V (tt). The start-up bench's vcm-first figure (tt 40.7 mA, the average over 8 to
9 us after vcm rises) is read before the state settles: the same case run for 200 us (a
scratch copy of runs/poweroff.sp with the bench's 1 us vcm ramp and 100 nF on vcm, the
extracted cell, not kept) reads 41.2 mA at tt over 198 to 199 us, still rising toward the
operating point's 42.9, and 48.2 mA at ff_hot, equal to it. The start-up bench drives vcm at half
the corner's supply, 2.75 V at ff_cold and ff_hot, where this record drives 2.5 V at every
corner: hence the bench's 54.8 mA at ff_hot (vcm pulled to 2.20 V; CI run) against 48.2 mA here.
