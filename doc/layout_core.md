# Core layout

The drawn cell `danaif_core` holds the gyrator-C active inductor, the loss element, the
common-mode conductance devices, the negative resistor and the four tank MIM capacitors. It is
drawn by `layout/danaif_core.py`, a gdstk script that reads `spice/danaif_core.spice` on every
run. It takes each device's W, L and nf and the port list from the netlist, so the layout follows
the schematic without hand edits. Magic's own device generator makes one cell for every distinct
device under `build/layout/`. The script places those cells in matched rows, wires them with
straight straps and writes `build/gds/danaif_core.gds` with the top cell `danaif_core`.

![Drawn core](layout_core.png)

## Floorplan

The vertical axis (x = 0) is the axis of symmetry. Nets of the p side (`xp`, `yp`) are wired on
the left and those of the n side on the right. The n-channel rows sit at the bottom, centred on
the axis, and the p-channel loads sit above them in one n-well, as mirrored halves. The MIM
capacitors are on top.

Rows are chosen by instance-name prefix in the `GROUPS` table of the script. Two devices of one
group are partners when their nets mirror each other (`xp` for `xn`, `yp` for `yn`). This is how
the four `XMGX` devices split into a diode pair and a cross-coupled pair.

| Group | Devices | Pattern |
|---|---|---|
| Gyrator pairs, loss element | `XMA*`, `XMB*`, `XML*` | Interdigitated units of two fingers on the shared tail strip, a dummy at both ends tied to the tail |
| Negative resistor | `XMN1`, `XMN2` | Common-centroid quad, AB over BA, on the shared `tn` strip |
| Common-mode conductance | `XMGX*`, `XMGY*` | Each pair in one row, drain, source, drain |
| Tails and mode switch | `XMT*`, `XMSW` | One centred row each, under the group it feeds |
| Loads | `XMP*`, `XMS*` | Mirrored halves, p side left |
| Tank capacitors | `XC*` | Mirrored pairs, x inner, y outer |

The n-channel groups are stacked in table order: rows on y first, then rows on x and y, then rows
on x only, so that each tank trunk spans only the rows it serves.

## Wiring

Every device keeps the generator's guard ring, tied to `vss` (p-tap) or `vdd` (n-tap). Within a
row, each source or drain net has one met2 strap across the diffusion. Gate nets are strapped over
the gate contacts on met2 (two gate nets in one row take the top and bottom contacts), and each
guard ring gets a supply strap. Every strap runs straight out to a vertical met3 trunk of its net.
A tank node has one trunk on its own side, and every other net has a mirrored pair of trunks.

The trunk slots start at the axis: `xp` and `xn` innermost, then a `vss` trunk as a shield, then
`yp` and `yn`. The other nets are packed into slots where their extents do not overlap. Nets used
only by the mirrored load halves (`vdd`, the load gates) are joined across the axis by bus lines
between the two blocks. A tank trunk rises to a met4 link that reaches its capacitor's top plate,
and the bottom plates sit on a met3 `vss` bar. Every port is labelled on its trunk in met3
(70/5).

Two choices cut the wiring capacitance at the tank nodes:

- Fingers of 4 um or more carry contacts and metal on half their width. Full-length strips added
  about 20 fF at each x node through their sidewalls.
- Rows that end on drains (the quad's halves and the conductance pairs, one finger a device) have
  no dummies. A dummy there would hang its gate and junction on a tank node, about 15 fF each.

The script stops with a message naming the device, net or layer for anything it cannot draw:
a size under the kit's minimum, a device that no group matches or that has no mirror partner,
an ideal element, a body off its supply, or a layer outside its table. It removes the old GDS
first, so no stale layout is left behind.

## Checks

| Command | Result |
|---|---|
| `make layout` | writes the GDS |
| `make layout-plot` | renders `doc/layout_core.png` with the klayout module of `$PYTHON_EXE` |
| `signoff extract signoff/danaif_core.toml danaif_core` | runs LVS and writes `build/extracted/danaif_core.spice` in seconds |
| `signoff run signoff/danaif_core.toml` | DRC (KLayout and Magic), LVS, C extraction, the rows and the fault |

The LVS schematic is `spice/danaif_core.spice` itself, which holds no estimated wire loads
since the core was drawn.

The rows come from `bench/core_cap.py`. It holds the tank nodes at 1.05 V, biases the core with
kit diodes on one unit current, and measures the capacitance from each node to ground at
401.5 MHz with one node pair driven differentially and the other held.

| Row | Limit | Schematic, no wire loads | Extracted |
|---|---|---|---|
| `cap_x` | 0.8 to 1.25 pF | 0.771 to 0.885 pF | 0.910 to 1.020 pF |
| `cap_y` | 0.95 to 1.45 pF | 0.969 to 1.159 pF | 1.073 to 1.260 pF |

The range runs from ff_cold to ss_hot. The schematic carried estimated wire loads of 20 fF at
each x node and 15 fF at each y node before the core was drawn. The drawn core adds about
0.14 pF at each x node and 0.10 pF at each y node instead. Of the extracted wiring on `xp`,
about 60 fF lies in the load rows, mostly finger metal beside the gates and sources, and 20 fF
is the MIM's own fringe. The models leave both out. The estimates are gone from
`spice/danaif_core.spice`, and the tank MIMs were cut to 12.25 um (x) and 18.8 um (y) squares to
hold the loaded node near 1.02 pF. The figures come from `python3 -m bench.core_cap --compare`
after `make extract`:

| Corner | x schematic (pF) | x extracted (pF) | y schematic (pF) | y extracted (pF) |
|---|---|---|---|---|
| tt | 0.825 | 0.961 | 1.060 | 1.163 |
| ss_hot | 0.885 | 1.020 | 1.159 | 1.260 |
| ff_cold | 0.771 | 0.910 | 0.969 | 1.073 |

The bench holds the other node pair, and x carries the input pair and the buffers only in the
whole filter, so these are the core's own capacitances.

The planted fault `tests/faults/quad_wired_straight.patch` gives each half of the quad its own
drain as gate, and LVS must catch it.

## When the netlist changes

- A new instance prefix needs a line in `GROUPS`. The script names any device that no group
  matches.
- A new port that is not a tank node needs a bias rule in `BIAS` of `bench/core_cap.py`. The bench
  names any port that it cannot bias.
- The row bounds follow the MIM sizes and move with them.
- Labels, trunks and straps follow the ports and nets without edits.
