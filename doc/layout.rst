Drawn matchline row
===================

ml_row is drawn by one Magic Tcl script, ``layout/ml_row.tcl``, from the kit's device generators (``magic::gencell`` on ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``). The script draws the cam_pair tile once, the ml_sense tile once, and places eight pair tiles and the sense tile in a row. Every wire is a rectangle at a coordinate taken from the tile grid, and every device has exactly the W and L of its schematic.

.. image:: ml_row.png

The picture shows the whole row on top and, below it, pairs 1 and 0 with the sense tile.

.. list-table::
   :header-rows: 1

   * - View
     - Width (um)
     - Height (um)
     - Area (um2)
   * - cam_pair tile
     - 9.0
     - 5.5
     - 49.5
   * - ml_sense tile
     - 9.4
     - 5.5
     - 51.7
   * - ml_row
     - 81.4
     - 5.5
     - 447.7

The plan budgets the pair tile at 9 um by 5 um. The tile meets the width and is 0.5 um taller.

Pair tile
---------

The tile holds two 6T cells with their compare stacks. Cell 0 is drawn in the left half and cell 1 is its mirror image about the tile's vertical axis, so both cells, their inverters and their compare stacks match. In each cell the true and complement inverters are a mirrored pair: the pull-down shares its diffusion with the access device, and the pull-up sits straight above with one poly gate for both. The shared pair devices (precharge pFET, pair inverter and discharge nFET) sit on the axis.

Layers are used as follows:

- local interconnect (li) for the short wires inside a cell and for every vertical crossing under a first-metal line;
- first metal for the horizontal lines: matchline, ground rail, wordline, supply rail and pair precharge line, and for the pair node and the vertical storage-node links;
- second metal only for the eight vertical searchlines and bitlines, which run through the tile with nothing horizontal on second metal.

The horizontal bands, from the bottom edge:

.. list-table::
   :header-rows: 1

   * - Band
     - y (um)
     - Contents
   * - matchline rail
     - 0 to 0.14
     - first metal at its minimum width, since all 32 searchlines cross it
   * - key gate contacts
     - 0.56
     - poly contact, mcon and via up to sl or slb
   * - compare stacks
     - 1.045 (centre)
     - two stacks per cell, data device on top; discharge nFET on the axis
   * - pair node line
     - 1.63 to 1.77
     - first metal, 0.14 wide, 0.21 below the ground rail, with a first-metal riser from each stack drain
   * - ground rail
     - 1.98 to 2.21
     - first metal, with two substrate taps per tile
   * - wordline
     - 2.41 to 2.55
     - first metal, 0.14 wide, 0.23 at the access gate contacts
   * - 6T n devices
     - 2.965 (centre)
     - access and pull-down in one diffusion per inverter; pair inverter nFET
   * - cross-coupling
     - 3.45 and 3.79
     - li from each storage node to the other inverter's gate
   * - 6T p devices
     - 4.32 (centre)
     - n-well from 3.515 to the top edge, two well taps per tile
   * - supply rail
     - 4.61 to 4.87
     - first metal
   * - pair precharge line
     - 5.28 to 5.42
     - first metal at its minimum width of 0.14, 0.41 from the supply rail

The vertical lines of the tile, at x from its left edge:

.. list-table::
   :header-rows: 1

   * - Line
     - x (um)
   * - slb0, bl0, blb0, sl0
     - 0.565, 1.445, 2.005, 2.885
   * - sl1, blb1, bl1, slb1
     - 6.115, 6.995, 7.555, 8.435

The storage nodes carry the labels q0, qb0, q1 and qb1, the pair node pn and the discharge gate dg, so that the extracted netlist keeps these names (xp7_q0, xp7_pn and so on).

Sense tile and row
------------------

The sense tile holds the devices of ml_sense, each on its own diffusion: the p devices in the well band and the n devices below the ground rail, with vertical poly where a pFET and an nFET share a gate. The latch node s and the sense output mlb are labelled. The pull-up of the match driver is drawn as one 1.68 um finger. Below the ground rail, beside the substrate tap, an nFET of 1 um by 0.5 um has its gate on the matchline rail and its diffusion on ground: a gate capacitor of about 4 fF that holds a matched line against the searchline coupling. The matchline precharge pFET is 0.5 um wide. The well of the sense tile starts 0.325 um lower than the pair tile's, because each generated pFET carries its own well 0.31 um beyond its diffusion. pre_ml_n, lat and lat_n run vertically through the tile on second metal as spines, and match leaves on first metal at the tile's right edge.

The row places pair tiles xp7 to xp0 from the left, so xp7 is farthest from the sense tile xs, as in the schematic. Pair xpk holds bits 2k and 2k+1. The extracted netlist is flat and names inner nets as the schematic does with the dots of sub-instances turned into underscores (xp7_q0, xs_mlb).

Every port is labelled on metal in the top cell:

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - wl, pre_pair_n, vdd, vss
     - first metal
     - left end of the row
   * - bl0 to bl15, blb0 to blb15, sl0 to sl15, slb0 to slb15
     - second metal
     - bottom end of each line
   * - pre_ml_n, lat, lat_n
     - second metal
     - bottom end of each spine in the sense tile
   * - match
     - first metal
     - right edge of the sense tile

Building and viewing
--------------------

You build the row with ``make layout``, which runs the script in Magic in batch and writes ``build/layout/ml_row.gds`` with a ``.mag`` file for each cell. The script checks all three cells in Magic's full DRC style and exits non-zero on any error. To look at the row, open ``build/layout/ml_row.gds`` in KLayout with the kit's layer file, or load ``ml_row`` in Magic from ``build/layout``. You redraw the picture with ``$PYTHON_EXE layout/ml_row_png.py`` after ``make layout``.

Sign-off
--------

``signoff run -j 1 signoff/ml_row.toml`` runs DRC in the kit's KLayout deck (one thread) and in Magic's full rules, LVS in netgen against ml_row's schematic built from cells/ml_row.spice, cells/cam_pair.spice and cells/ml_sense.spice, the capacitance extraction, the ml_row_alone delay row at all five corners, and the planted layout fault. cam_pair and ml_sense are listed as schematic cells only, so LVS compares the flat row against the flattened schematic and the pair tile is not checked alone.

The whole run of commit 5780265 gave:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in either deck
   * - lvs
     - 205 devices and 72 ports match
   * - ml_row.area_um2
     - 451.4, because the first-metal pads of the matchline contacts reach 0.045 um below the tile's bottom edge
   * - ml_row.wiring_fF
     - 165.5
   * - faults
     - the missing discharge contact fails LVS

Extracted capacitance
---------------------

The table sets the extracted wire capacitance against the estimates that the schematics carried. A net's figure is the sum of every capacitor on it in ``build/extracted/ml_row.spice``, to ground and coupling alike, as printed by ``python3 benches/wire_caps.py build/extracted/ml_row.spice NET ...`` after ``make extract`` at commit 13bad9e. Figures for one tile come from the middle pair xp3, or from the row total less the sense tile, divided by eight, where a line runs through every tile. Extracted alone in Magic (``ext2spice cthresh 0``, not flattened), the pair tile gives 1.15 fF on its matchline segment and 2.18 fF on pn, and the sense tile 1.53 fF on its matchline; the tables and the benches use the row's figures, which are the larger.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted (fF)
     - Note
   * - ml, one pair tile
     - 1.8
     - 1.29
     - 11.81 on the whole row, 1.53 of it in the sense tile; 13.59 with the 0.26 um rail of commit b123653
   * - wl, one pair tile
     - 1.8
     - 2.65
     - 21.2 on the row
   * - pre_pair_n, one pair tile
     - 1.8
     - 1.52
     - 12.16 on the row, 0.169 fF per um
   * - bl or blb, one tile segment
     - 1.0
     - 1.17
     - 5.5 um long, 0.21 fF per um
   * - sl or slb, one tile segment
     - 1.0
     - 0.98 (sl), 1.03 (slb)
     - 0.18 to 0.19 fF per um
   * - pn
     - 2.0
     - 2.62
     - 2.22 on the stack row of commit b123653; the line beside the ground rail adds to ground and takes from the matchline and searchlines
   * - dg
     - none
     - 0.62
     -
   * - q0, qb0
     - none
     - 1.41, 1.39
     -
   * - xs mlb, xs s
     - 0.4 each
     - 2.06, 1.85
     - the sense tile spreads its devices out
   * - pre_ml_n, lat, lat_n in the row
     - 1.0 each
     - 1.03, 1.41, 1.32
     -
   * - match inside the row
     - none
     - 1.51
     - the 10 fF wire to the controller is outside the row

The architecture hopes for about 0.11 fF per um on the precharge lines. The pair precharge line is at the minimum first-metal width, at the tile's top edge and 0.41 um from the supply rail, and reaches 0.169 fF per um. The kit's Magic extraction rules give a minimum-width first-metal line about 0.085 fF per um to the substrate and well alone, and the eight second-metal lines that cross each tile add about 0.019 fF per um, so 0.11 fF per um is not reachable with this line on first metal. The rest is the supply rail beside the line and the gate contact and riser of each pair's precharge pFET. In a core with mirrored rows the line at the top edge can face the next row's pair precharge line, which carries the same signal.

The wordline is 50% above its estimate because its first-metal line runs 0.2 um from the ground rail and crosses the li risers of every pull-down source.

Search delay of the row alone
-----------------------------

benches/ml_row_alone.sp drives the extracted row through sky130_fd_sc_hd__buf_2 cells, each behind 1 kOhm from a source with 100 ps edges, on its searchlines, both precharge lines and both latch enables. The bitlines are held high and the wordline low by the same buffers, and match is loaded by a buf_2 input and 10 fF of wire. The storage nodes start by .ic with 1 in even bits and 0 in odd bits. A matched search leaves match high (printed as match_first_v), and the next search is off in bit 15 only, so sl15 rises and the far pair xp7 discharges the matchline. delay_ns runs from sl15 at half supply to match at half supply, and the spec row holds it to 1.55 ns, the sum of the delay budget's stages from searchline to latch output.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_ns
   * - tt_027C_1v80
     - 0.514
   * - ss_n40C_1v62
     - 0.816
   * - ff_085C_1v98
     - 0.371
   * - fs_085C_1v62
     - 0.669
   * - sf_085C_1v98
     - 0.435

These come from the same run of commit 5780265. Each buffer drives one row's segment here, so the searchline edge is faster than in the core, where the searchline driver loads sixteen rows. The figure starts at the searchline, so that edge is outside it.

signoff rewrote the bench's ``.ic v(xrow.xp7.q0)`` to ``v(xrow.xp7_q0)`` in the run deck, and did the same to an ``.ic`` line moved into a file that the deck includes, since it copies included files into the run deck. A probe deck of that second case was run once and not kept.
