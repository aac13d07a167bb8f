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
