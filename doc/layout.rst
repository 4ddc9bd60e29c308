Drawn blocks
============

Every leaf block of the core is drawn: the matchline row and, at its pitch, the searchline, write and wordline drivers and clk_phase. Each block has one short Magic Tcl script in ``layout/``, which places the kit's generated devices and draws every wire as a rectangle at a coordinate of the block's grid. The scripts share their drawing primitives (rectangles, devices, contacts, vias, taps and labels) through ``layout/draw.tcl``. ``make layout`` runs every script, and ``make layout-NAME`` runs one. Each script writes ``build/layout/NAME.gds``, keeps the block's Magic cells in ``build/layout/NAME/``, checks them in Magic's full DRC style and exits non-zero on any error. ``layout/cam_core.tcl`` then places the drawn blocks into the core, as described in the last section.

Matchline row
-------------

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
~~~~~~~~~

The tile holds two 6T cells with their compare stacks. Cell 0 is drawn in the left half and cell 1 is its mirror image about the tile's vertical axis, so both cells, their inverters and their compare stacks match. In each cell the true and complement inverters are a mirrored pair: the pull-down shares its diffusion with the access device, and the pull-up sits straight above with one poly gate for both. The shared pair devices (precharge pFET, pair inverter and discharge nFET) sit on the axis.

Layers are used as follows:

- local interconnect (li) for the short wires inside a cell and for every vertical crossing under a first-metal line;
- first metal for the horizontal lines: matchline, ground rail, wordline, supply rail and pair precharge line, and for the vertical storage-node links and each half's short pair-node strap;
- poly for the pair node's run under the ground rail to the pair inverter's gate;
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
   * - pair node
     - 1.6 to 2.2
     - each half's two stack drains joined by a short first-metal strap, which drops to poly and runs under the ground rail to the pair inverter's gate, so that the rail shields it from the searchlines that cross the tile
   * - ground rail
     - 1.98 to 2.21
     - first metal, with two substrate taps per tile under the outer ground ties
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
~~~~~~~~~~~~~~~~~~

The sense tile holds the devices of ml_sense, each on its own diffusion: the p devices in the well band and the n devices below the ground rail, with vertical poly where a pFET and an nFET share a gate. The latch node s and the sense output mlb are labelled. The pull-up of the match driver is drawn as one 1.68 um finger. Below the ground rail, beside the substrate tap, an nFET of 1 um by 0.5 um has its gate on the matchline rail and its diffusion on ground: a gate capacitor of about 4 fF that holds a matched line against the searchline coupling. The matchline precharge pFET is 0.5 um wide. Its gate via to the pre_ml_n spine sits just below the device, and its drain joins the keeper drain by a short li bridge above the devices, so that no matchline strap runs beside the precharge gate. Two grounded first-metal plates, hung on the ground rail, cover the matchline strap and its run to the sense gate. The well of the sense tile starts 0.325 um lower than the pair tile's, because each generated pFET carries its own well 0.31 um beyond its diffusion. pre_ml_n, lat and lat_n run vertically through the tile on second metal as spines, and match leaves on first metal at the tile's right edge.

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
~~~~~~~~~~~~~~~~~~~~

You build the row with ``make layout-ml_row``, which writes ``build/layout/ml_row.gds`` and a ``.mag`` file for each of its cells in ``build/layout/ml_row/``. To look at the row, open ``build/layout/ml_row.gds`` in KLayout with the kit's layer file, or load ``ml_row`` in Magic from ``build/layout``. You redraw the picture with ``$PYTHON_EXE layout/ml_row_png.py`` after ``make layout``.

Sign-off
~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~

The pair node and sense tile were redrawn in this form to lower both droops (doc/failures.rst, "Droop margins of the assembled core"). The figures below come from the earlier drawing, in which the pair node ran on a first-metal line across the tile at y = 1.63 to 1.77 um, and they are kept as its record. The redrawn row's pair node carries 2.81 fF of wire against 2.63 fF, and its pre_ml_n 0.12 fF less a row.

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Drivers and clk_phase
---------------------

The searchline, write and wordline drivers are drawn at the row's pitch, so that the core script can place them by abutment, and clk_phase is drawn as one block for the core's corner. Each schematic holds devices only, with the sizes it had before it was drawn. The wide devices of clk_phase are split into fingers of at most 2 um, which LVS merges.

.. image:: periphery.png

The picture shows, left to right and at one scale, wl_driver, sl_driver, wr_driver and clk_phase.

.. list-table::
   :header-rows: 1

   * - Block
     - Width (um)
     - Height (um)
     - Area (um2)
     - Placed
   * - sl_driver
     - 4.5
     - 4.38
     - 19.7
     - sixteen side by side under row 0, odd bit columns mirrored in x
   * - wr_driver
     - 4.5
     - 3.96
     - 17.8
     - sixteen side by side under the searchline drivers, odd bit columns mirrored in x
   * - wl_driver
     - 4.13
     - 5.5
     - 22.7
     - one at the wordline end of each row, stacked
   * - clk_phase
     - 32.47
     - 16.30
     - 535.1
     - right of the driver rows, below the sense column

A driver is drawn for an even bit column (slb, bl, blb and sl at 0.565, 1.445, 2.005 and 2.885 um from its left edge) and placed mirrored for an odd one, which gives exactly the row's column lines. sl and slb leave the top edge of sl_driver on second metal, and bl and blb leave the top edge of wr_driver. The core carries the bitlines up through sl_driver on second metal, so sl_driver keeps the bl and blb tracks free over its whole height, and in the same way wr_driver keeps free the tracks of k1 (x = 4.10) and k0 (x = 3.30), which enter sl_driver at its bottom edge. wdata_q enters wr_driver at x = 3.70 between them. eval crosses sl_driver on first metal at y = 3.20, and blpre_n and wl_en cross wr_driver at y = 0.26 and 2.48, so sixteen drivers side by side join them by abutment, together with their vdd and vss rails. The vss rail at the top of wr_driver meets the one at the bottom of sl_driver.

wl_driver takes wsel on first metal at its left edge and drives wl on first metal out of its right edge at the row's wl rail (y = 2.41 to 2.55). wl_en, vdd and vss run the full height on second metal, so sixteen stacked drivers join them. The rightmost 1.5 um of the cell holds only the wordline, with no well and no other metal, because the row's well on vdd_row starts at the row's edge and because the core will bring pre_pair_n and rsl down through that strip to the rows' far-pair ends.

clk_phase has two rows of devices, mirrored about a shared vdd rail, laid out in signal order: the write path, the eval chain, the x NAND, the clock buffer and the y and lat NANDs above, and the replica searchline with its fourteen compare gates, the pair precharge drivers, the recovery delay and the matchline precharge drivers below. The eval chain is drawn with each inverter's output facing the next one's input across one gap, on one track. Its pins are on the edges that the floorplan gives them:

.. list-table::
   :header-rows: 1

   * - Edge
     - Pins, in order
     - Layer
   * - left, toward the driver rows
     - wl_en (y = 13.09), eval (12.67), blpre_n (11.83), rsl (5.31), pre_pair_n (3.21)
     - first metal
   * - top, toward the sense column
     - lat_n, lat, replica, pre_ml_n (left to right)
     - second metal
   * - bottom
     - sen, clk, wen (left to right)
     - second metal

Every block has its own supply in the core (vdd_sl, vdd_wr, vdd_wl and vdd_clk beside the rows' vdd_row), and wells on different supplies must be 1.27 um apart. sl_driver's well starts 1.64 um above its bottom edge and wr_driver's well ends 1.75 um above its own, so the two rows of drivers can abut. clk_phase keeps its well 1.37 um inside its left edge and 1.07 um inside its top edge. The top edge is enough because a row's well starts 3.19 um above the row's bottom edge.

Extracted capacitance of the periphery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table sets the extracted wire capacitance against the estimates that the schematics carried, from ``python3 benches/wire_caps.py build/extracted/NAME.spice NET ...`` at commit a63386b. The spine estimates moved from clk_phase's schematic into cam_core.spice, less the part that now lies inside a drawn block: eval, wl_en and blpre_n keep 2 fF each for about 10 um from clk_phase to the driver rows, and pre_pair_n and rsl keep 16 fF and 14 fF until the core is drawn.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted (fF)
     - Note
   * - sla, slba in sl_driver
     - 0.4 each
     - 1.39, 0.84
     -
   * - sl, slb in sl_driver
     - none
     - 2.09, 1.61
     - the driver's part of the searchline, beside 0.98 and 1.03 fF a row
   * - eval along the driver row
     - 16 (spine)
     - 24.7
     - 1.54 fF in each of sixteen sl_drivers, and 5.7 fF inside clk_phase
   * - wl_en along the drivers
     - 16 (spine)
     - 41.9
     - 1.17 fF in each wr_driver and 1.46 fF in each wl_driver, and 3.6 fF inside clk_phase
   * - blpre_n along the drivers
     - 16 (spine)
     - 19.4
     - 1.21 fF in each wr_driver, and 1.3 fF inside clk_phase
   * - wl in wl_driver
     - none
     - 1.03
     - beside 21.2 fF on the row
   * - n1, x, y in clk_phase
     - 2 each
     - 3.70, 3.58, 5.17
     -
   * - pa, pb in clk_phase
     - 1, 2
     - 2.03, 3.58
     -
   * - rsensed in clk_phase
     - 1
     - 2.09
     -
   * - pre_pair_n, rsl in clk_phase
     - none
     - 5.93, 5.72
     - beside the 16 and 14 fF of spine in cam_core.spice

clk_phase carries 85.3 fF of wire in all. Its small stages (0.42 um nFETs) drive about as much wire as gate, which is why the first drawing was too slow (see the design failures).

Sign-off of the periphery
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run -j 1 signoff/core.toml`` runs DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen, the capacitance extraction, one delay row on each block alone at all five corners, and the planted layout fault. It also checks ml_row, which the write bench uses as its far row, and lists cam_pair and ml_sense as schematic cells for ml_row's LVS. signoff/rufous_match.toml lists the four blocks with their layouts, so every bench that uses them simulates their extractions. In the whole run of commit a63386b the macro benches' cells.spice held clk_phase, sl_driver, wr_driver, wl_driver and ml_row, each "extracted by Magic".

Each bench drives its block as the core does and loads it with its real next stage:

- sl_driver_alone drives eval through an inverter of the eval driver's size into sixteen extracted drivers, and loads sl and slb with sixteen rows of key gates and extracted searchline wire (0.98 and 1.03 fF a row). delay_ns runs from eval at the driver to sl at the far end.
- wr_driver_alone turns the bitline precharge off, raises wl_en through an inverter of its driver's size into a drawn wl_driver, and writes a 1 through fifteen rows of access drains and bitline into bit 0 of a drawn ml_row. write_ns runs from wl_en to the later storage node of that bit.
- wl_driver_alone raises wl_en through the same inverter, loaded by 32 write enables and a column of fifteen idle extracted drivers, and the selected driver drives 32 access gates on 21.2 fF of wordline in sixteen segments. delay_ns runs from wl_en at the driver to the far end of the wordline.
- clk_phase_alone feeds clk through a sky130_fd_sc_hd__clkbuf_4 in a search cycle, with eval on sixteen extracted searchline drivers and every other output loaded with the gates and wire of the core. delay_ns runs from clk at the block's pin to eval at the far driver.

The stage table of the plan measures 0.52 ns from the clock edge to eval and 0.23 ns from eval to the far searchline at ss_n40C_1v62, so clock_to_eval and searchline_rise_delay hold 0.68 and 0.30 ns, 30% above them. The table has no wordline or write stage, so wordline_rise_delay and write_far_cell_delay take the drawn block's figure at ss plus 30%. The write phase is 5 ns long, far above either.

.. list-table::
   :header-rows: 1

   * - Corner
     - clock_to_eval (ns)
     - searchline_rise_delay (ns)
     - wordline_rise_delay (ns)
     - write_far_cell_delay (ns)
   * - tt_027C_1v80
     - 0.421
     - 0.167
     - 0.294
     - 0.457
   * - ss_n40C_1v62
     - 0.631
     - 0.258
     - 0.503
     - 0.758
   * - ff_085C_1v98
     - 0.333
     - 0.128
     - 0.214
     - 0.335
   * - fs_085C_1v62
     - 0.498
     - 0.206
     - 0.386
     - 0.633
   * - sf_085C_1v98
     - 0.385
     - 0.143
     - 0.232
     - 0.362
   * - limit
     - 0.68
     - 0.30
     - 0.65
     - 1.0

The same run matched every block in LVS (clk_phase 88 devices and 14 ports, sl_driver 12 and 7, wr_driver 9 and 7, wl_driver 6 and 5) and found no DRC violation in either deck. The planted fault, a wordline driver whose enable gate lacks its via up to the wl_en spine, failed LVS with wl_en missing one gate of each kind.

The wordline rises 0.50 ns after wl_en at ss, above the 0.3 ns that the driver's first sizing note expected, for two reasons. The wordline carries 21.2 fF of extracted wire instead of 15 fF, and the wl_en edge is slow: clk_phase's wl_en inverter (1.5 um and 3 um) was sized for 40 fF, but wl_en also carries the 32 write-enable nFETs of the write drivers and the wire inside the drawn drivers, about 96 fF in all. In a variant of the bench with a 0.1 ns edge on wl_en, run while the driver was drawn and not kept, the wordline rose in 0.34 ns. The write phase leaves ample time, so the inverter was not resized.

Core
----

``layout/cam_core.tcl`` reads the GDS of every drawn block into one Magic session and places them by coordinates: sixteen rows, the replica row above a spacer, sixteen searchline and sixteen write drivers, sixteen wordline drivers and clk_phase. Spines, straps, jogs and ties are straight rectangles, and there is no router. The script writes ``build/layout/cam_core.gds`` and Magic's LEF ``build/layout/cam_core.lef``, and checks the core in Magic's full DRC style. ``make layout-cam_core`` draws the blocks first, since the core reads their GDS. The instances carry the schematic's names (xr0 to xr15, xrep, xsl0, xwr0, xwl0, xphase), and the core's inner nets carry the schematic's net names as labels, so the flat extraction names a storage node xr0_xp0_q0 and a searchline sl15.

.. image:: cam_core.png

The picture shows the core with wells, diffusion, poly and the four metals. The wordline drivers are at the left, the array in the middle with the sense tiles at its right end, the driver rows at the bottom and clk_phase at the bottom right. The match outputs run across the empty area above clk_phase to the right edge.

Floorplan
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - x (um)
     - y (um)
   * - wordline-driver column, with the pair precharge and rsl spines in its right strip
     - 0 to 4.13
     - row by row
   * - left strap column (row supply, ground, write-driver supply, searchline-driver supply)
     - 4.13 to 6.73
     - 0 to 119.0
   * - array: pair tiles from pair 7 at the left, then the sense tiles
     - 6.73 to 88.13
     - 14.15 to 111.7
   * - right strap column (row supply, ground)
     - 88.13 to 90.23
     - 0.24 to 111.7
   * - write drivers, then searchline drivers, one bit column each
     - 6.73 to 78.73
     - 5.51 to 13.85
   * - clk_phase
     - 90.23 to 122.70
     - 0 to 16.30
   * - replica row and its ties
     - 6.73 to 88.13
     - 111.7 to 119.0

Rows are flipped in pairs. In each pair the two pair precharge lines face each other across a 0.18 um gap, which the rows' wells fill, and join at the spine. Between pairs the two matchlines face each other across a 1.04 um gap with a grounded first-metal line in its middle, 0.45 um from either matchline. A pair of rows takes 12.14 um, 6.07 um a row against the row's own 5.5 um. The row does not abut itself (doc/failures.rst, "Rows that do not abut"), and this arrangement keeps every clocked line away from a matchline.

Stacked without flipping, with a grounded line between each pair precharge line and the next matchline at a row pitch of 6.3 um, the extraction gave 284 fF on pre_pair_n and up to 14.9 fF on a matchline. Flipped in pairs it gives 199.6 fF and 14.0 fF, because facing pair precharge lines share their field instead of coupling to ground. The row alone has 12.2 fF on pre_pair_n and 11.8 fF on its matchline.

The replica row sits above row 15, which is flipped, so the gap between them is a matchline gap with its grounded line. This gap is the spacer: the column lines, lat and lat_n are not bridged across it, only pre_ml_n is, and the replica takes pre_pair_n from the spine like every row. Above the replica three first-metal lines tie its columns: rsl feeds both searchlines of its bit 15, a ground line takes the other searchlines, lat_n and the complement bitline of bit 15, and a supply line takes the other bitlines and lat. The replica's wordline is joined to its ground rail. The complement bitline of the far cell is tied low, so that the cell powers up holding a 1. Its state does not matter for the search, since both of its stacks see rsl, but with every tie symmetric LVS cannot tell the cell's two nodes apart and the extraction names neither of them.

Column lines run straight on second metal from the drivers through every row, bridged across each row gap. k1 and k0 pass through the write drivers on second metal at 0.14 um and leave at the bottom edge with wdata_q. clk_phase's eval pin lines up with the searchline drivers' eval line. wl_en and blpre_n jog up to clk_phase's pins on second metal under the sense column, and wl_en also runs left along the write drivers to the wordline-driver column. pre_pair_n and rsl leave clk_phase's left edge, run left below the driver rows and go up the wordline-driver column's free strip on second metal. pre_ml_n, lat and lat_n rise from clk_phase's top edge and cross to the sense spines on fourth metal. The replica's sense output comes down the right side on second metal to clk_phase.

Each row's ground and supply rails are strapped at both ends to vertical third-metal straps. The supplies of the rows, the searchline drivers, the write drivers, the wordline drivers and clk_phase stay separate nets, each with its own pin. Ground joins the straps, the driver rows, the wordline-driver column and clk_phase along a first-metal line at the bottom.

Pins
~~~~

Every pin is labelled on metal in the top cell, in the schematic's port order.

.. list-table::
   :header-rows: 1

   * - Pins
     - Edge
     - Layer
   * - k1_0 to k1_15, k0_0 to k0_15, wdata_q0 to wdata_q15
     - bottom, at each bit column
     - metal 2
   * - clk, sen, wen
     - bottom, at clk_phase
     - metal 2
   * - wsel0 to wsel15
     - left, at each row's wordline driver
     - metal 1
   * - match0 to match15
     - right, at each row's match output height
     - metal 1
   * - vdd_sl, vdd_wr, vdd_clk, vss
     - bottom, on the straps
     - metal 3
   * - vdd_wl
     - bottom, on the wordline-driver column's supply line
     - metal 2
   * - vdd_row
     - top, on the left row-supply strap
     - metal 3

Area
~~~~

.. list-table::
   :header-rows: 1

   * - View
     - Width (um)
     - Height (um)
     - Area (um2)
   * - cam_core, as its LEF gives it
     - 122.70
     - 119.00
     - 14,602, or 57.0 a bit
   * - drawn blocks inside it, summed
     -
     -
     - 9,172
   * - controller cells, routed (sky130_fd_sc_hd)
     -
     -
     - 6,619 of cells at 64% utilisation

The core is 1.6 times the sum of its blocks. About 3,300 um2 of it is the empty area above clk_phase, which is 32.5 um wide against the 11.5 um of the sense tiles and their straps, and the row gaps add 0.57 um a row. A clk_phase redrawn tall and narrow beside the sense tiles would save most of that area.

Extracted spines
~~~~~~~~~~~~~~~~

The flat extraction of the core gives these wires. The benches that build a part of the core from its blocks (row_search, row_energy and the model's decks) take their lumped spines from this table, less the wire of the blocks that they place themselves.

.. list-table::
   :header-rows: 1

   * - Net
     - Wire in the core (fF)
     - Estimate before the core was drawn (fF)
   * - pre_pair_n
     - 199.6
     - 228.6
   * - rsl
     - 38.2
     - 21.7
   * - eval
     - 33.3
     - 32.3
   * - wl_en
     - 51.7
     - 47.7
   * - blpre_n
     - 27.0
     - 22.7
   * - pre_ml_n, lat, lat_n
     - 26.9, 31.8, 29.7
     - 20.2, 23.9, 23.8
   * - replica, with the replica's match output
     - 13.9
     - 12.8
   * - a match output to the core's edge, with the sense tile's
     - 4.7
     - 11.5

Sign-off of the core
~~~~~~~~~~~~~~~~~~~~

signoff/core.toml lists cam_core with its layout and LEF beside the blocks. In the whole run of commit 94a6ed9 cam_core showed no violation in either DRC deck, matched cam_core.spice in LVS with 4,005 devices and 89 ports, carried 3.6 pF of extracted wire, and passed the LEF check (89 pins, 122.7 um by 119.0 um, no metal outside a pin or an obstruction). cam_core.spice holds instances only. signoff/rufous_match.toml lists cam_core with its layout, so every macro bench simulates its flat extraction. The run's cells.spice for macro_random_search holds cam_core "extracted by Magic" with 4,024 kit devices and no instance of a leaf block.

core_write_search drives the core's pins through sky130_fd_sc_hd__buf_2 cells, and clk through a sky130_fd_sc_hd__clkbuf_4 behind 200 Ohm, as the controller would, and loads each match output with a buffer input. It writes 0x89DE into row 15, the far row, which held its complement, runs an idle cycle, then searches twice. The first search hits that word. The second, 0x09DE under the mask 0x0FF0, misses it by bit 15 alone and hits row 0, which holds 0x01CE, only through the mask, so one cycle holds the one-bit miss and the masked hit. Every other row and the replica start from storage .ic in the flat core's names, two bits or more from each key outside its mask. It reads all sixteen match outputs 0.2 ns before each rising edge.

The bench searched three times, the masked hit in a cycle of its own, until the run that gives the table below. Folding the masked hit into the miss cycle keeps every case in four cycles instead of five (40.3 ns instead of 50.3 ns). The figures come from ``signoff run -j 1 signoff/core.toml`` on the working tree based on commit 6392774, on 2026-12-25, which ended SIGNOFF PASS. The miss delay moved by 9 ps at most against the five-cycle bench in the whole run of commit 94a6ed9 (1.698, 2.723 and 1.285 ns), because eight bits of the miss key are masked.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong match outputs of 32 read
     - Written bits wrong
     - Idle cycle errors
     - Falling clock to the missed row's match fall (ns)
   * - tt_027C_1v80
     - 0
     - 0
     - 0
     - 1.689
   * - ss_n40C_1v62
     - 0
     - 0
     - 0
     - 2.729
   * - ff_085C_1v98
     - 0
     - 0
     - 0
     - 1.280

The block rows were unchanged from the run of a63386b (clock_to_eval 0.631 ns, searchline_rise_delay 0.258 ns, wordline_rise_delay 0.503 ns and write_far_cell_delay 0.760 ns at ss). The planted fault replica_lat_on_spine, the spacer left bridging lat into the replica row, fails LVS with vdd_row taking lat's gates.
