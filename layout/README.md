# rx_fir layout

The equaliser rx_fir is drawn by `rx_fir.tcl`, a Magic script that places the kit's own device generators (`magic::gencell_makecell` with the `sky130::` procedures) and draws every wire itself. `make layout-gds` runs it and writes build/layout/rx_fir.gds, which is built and never committed. doc/rx_fir_layout.png is drawn from that GDS by `plot.py` with the KLayout module and the kit's layer colours (`$PYTHON_EXE layout/plot.py`).

![rx_fir](../doc/rx_fir_layout.png)

## Floorplan

The block is 203 x 81 um. It has two rows, the taps at the bottom and the delay line at the top.

- The tap row has 53 columns on a 2.6 um pitch. Each column holds one tap unit, a res_high_po of 0.69 x 34.5 um under an nfet_01v8_lvt of 1.4 / 0.35 um. From left to right the row holds a dummy, the 20 main-tap units, the 15 units on line_dc with the DC dummy unit, the 15 units on the line, and a dummy. Every terminal of the two end dummies is on vss. The units of one group share their sources through a metal1 strap at the resistor heads.
- Each back-tap unit has its two steering switches above it, with its group's drain strap in metal3 between them. The line units and the line_dc units stand in separate groups, so that the gate tracks of line5 and line_dc share no length.
- Every tap unit drops its gate to its track on the source side, so the main tap's input (ls) stays clear of its drain.
- out runs in metal2 just above the main-tap devices, where a short stub from each drain joins it. Past the last main-tap unit it steps up to a metal3 track along the steering switches, where each switch's out drain has its own via stack. No other wire of its layer runs beside it, and it keeps at least 1.8 um from the group drain straps.
- The steering switches' vdd rail runs 1.6 um below out's track. Their source vias and the links between the two switches of a pair sit at the lower end of the contacts, out from under the track.
- The level-shift and sum resistors stand at the left end of the tap row, and the 15 select inverters at its right end.
- The five delay stages stand in one row on a 38.3 um pitch. Each stage has its gain device (four 4.5 um fingers with shared drains) under its degeneration and load resistors, which stand side by side, followed by its 18 switched capacitor units. The line runs in metal3 straight over the capacitor gate contacts, from each stage's drains to the next stage's gate, and line_dc runs beside it along the whole row.
- Substrate taps under every row of n-channel devices tie the substrate to vss, the only ground. Well taps along each row of p-channel devices tie the wells to vdd.

Metal1 carries the device contacts, the rails and short straps, metal2 runs vertically (except out's track over the main tap), metal3 horizontally and metal4 carries the trunks at both edges and the three vertical links (ls up to the first stage, line5 and line_dc down to the tap gates).

## Wire widths

Wires that carry DC are sized to a third of the kit's average current limits at 90 °C (2.8 mA/um in metal1 and metal2, 6.8 mA/um in metal3 and metal4, 0.29 mA a via cut and 0.48 mA a via2 or via3 cut), to leave margin at 125 °C.

| path | current (mA) | wire | cuts |
|---|---|---|---|
| gain device to its load and degeneration resistors | 0.46 | two metal2 risers of 0.4 um each way | 8 drain, 12 source, 6 at each resistor foot |
| load to vdd, degeneration to vss | 0.46 | metal2 0.9 um | 9 via, 6 via2 |
| stage supply tracks | 2.3 | metal3 1.2 um | 15 via3 to each trunk |
| sum resistor to out, and out along the main tap | 0.85 | metal2 1.0 um, then 0.4 um | 9 via |
| out along the steering switches | 0.38 | metal3 0.3 um | one via2 at the step, one via and one via2 at each drain |
| level-shift pull-up | 0.42 | metal2 0.6 um | 6 via, 4 via2 |
| vss rail under the tap resistors | 1.5 | metal1 1.2 um | 18 via, 15 via2, 15 via3 to each trunk |
| vdd rail under the steering switches | 0.36 | metal1 0.5 um | |
| supply trunks | 4 | metal4 2.0 um | |

## Ports

Every port is labelled in the top cell.

| port | layer | place |
|---|---|---|
| in | metal3 | left edge, tap row |
| out | metal3 | left edge, below the steering switches |
| wt3 to wt0 | metal3 | left edge, select tracks |
| dly3 to dly0 | metal3 | left edge, top of the stage row |
| line_dc | metal3 | left edge, bottom of the stage row |
| vdd, vss | metal4 | left-hand trunks |

## Checks

The sign-off tool's checks were run on the GDS of commit 35d3cd3 (`signoff run signoff/rx_fir.toml -j 2`); the capacitances and the pole below come from its capacitance-only extraction.

| check | result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation |
| LVS against circuits/rx_fir.spice | 124 devices and 13 ports match |
| area | 16,460 um² |
| extracted wiring capacitance, whole block | 894.6 fF |
| wiring on each of line1 to line4, line5, ls, out | 18.5, 32.8, 33.9, 38.6 fF |
| sum-node pole at ss, extracted | 1.56 GHz on a 2 MHz grid (the fir_boost review deck's own grid prints 1.59) |

The sum-node pole is still under the 1.6 GHz that the equaliser needs at ss. By the extractor's area and perimeter coefficients, up to 14 fF of out's wiring is local interconnect and metal1, nearly all of it the devices' own contact metal on its 51 drains.

Every device is drawn at its schematic size. The gain devices' shared drain strips are 0.33 um wide, so each stage's drain junction is 2.97 um² with 19.3 um of perimeter against 2.61 um² and 1.16 um in the schematic, and its source junction 4.28 um² against 3.92 um². The two end dummies of the tap row are not in the schematic.
