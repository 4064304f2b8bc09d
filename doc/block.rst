Cellwall block
==============

``cellwall`` holds every row cell that has a layout, with its pins on the block's ports, and a random network of 24 JU_BSTTL_NAND2_X1, so that signoff's routed check sees each cell as it is now drawn, in a placed and routed block at a real density. The fixed part is JU_BSTTL_NAND2_X1 and JU_STTL_NAND2_X1 on the same input ports, and two JU_INV_X1 in series. In the network each gate takes its A and B triples (T, F and V rails) from one of four port triples or from the outputs of an earlier gate, and every gate whose outputs no later gate uses drives a port triple. ``block/cellwall/network.py`` writes the netlist from a fixed seed (``--cells 24 --seed 11``), and its first line says so. The same script works out the core from the LEF sizes: six rows, and the narrowest width on the site grid that keeps the cells' area at or under 65 % of the core.

The flow is ``block/flow.tcl`` in OpenROAD, shared by every block. It reads the kit's technology LEF and our built LEFs and typical Liberty, floorplans ``JuSite`` rows with the template's tracks (Metal1 every 0.42 um in y from 0, Metal2 every 0.48 um in x from 0.24, and the same on Metal3 to Metal5), and keeps a margin of 6.72 um in x (a multiple of the Metal2 pitch) and 10.08 um in y (a multiple of the row height and the Metal1 pitch), so that every cell pin lands on a track and the rows start on the core's edge. ``place_endcaps`` puts JU_TAP at both ends of each row. Every cell of the design carries guard strips, so no tap goes inside a row; a cell listed in ``TAPLESS`` would add ``place_tapcells`` at 25 um. After detailed placement every gap of two sites or more is filled with JU_TAP, an odd gap keeping one free site, because a gap of two sites leaves 0.48 um between the NWells of its neighbours, under NW.b (0.62 um). JU_TAP stands in for the filler cells until JU_FILL1 and JU_FILL4 are built. The power grid is the Metal1 rails with Metal4 straps 1.2 um wide every 12 um. Global placement in OpenROAD takes no seed and is deterministic; detailed routing runs with ``-or_seed 42`` and at most 64 iterations. No buffer is inserted and no cell is resized.

The flow takes the site name, the row height, the track pitches and offset, the rail width, the tap distance and both margins from ``jutrack.template.flow_settings()`` as environment settings. The Makefile gets them from ``network.py --template`` and the tests from the function itself, so no value is restated in Tcl. The flow stops when one of them is missing, when a margin is off its pitches, or when the site in the LEFs is not as high as the template says.

ORFS's ``def2stream.py``, run where it lies in ``$FLOW_HOME``, merges the cells' GDS into the block's GDS with a KLayout technology file that ``block/lyt.py`` writes from the platform's, listing our LEFs. Each cell's GDS is written flat, because the PCell variants in the cells' files share names and a merge would take them as one cell.

========================== ==================================================
item                       value (``make block``)
========================== ==================================================
die                        179.52 x 50.40 um, core 166.08 x 30.24 um, 6 rows
utilisation                0.650 of the core by the cells' area
instances                  384: 28 cells, 12 JU_TAP endcaps, 344 JU_TAP fill
place and route            56 s wall
routing                    no violation after detailed routing
signoff routed check       KLayout DRC clean, LVS 984 devices match
========================== ==================================================

Rows
----

A row holds its cells when their widths and the two JU_TAP endcaps (two sites each) add up to no more than the row's sites. The 52-site JU_BSTTL_NAND2_X1 alone therefore needs a core of 56 sites (26.88 um). With one site less, global placement stops at a utilisation over 100 % (GPL-0301).

OpenROAD's detailed placement never leaves a gap of one site when no master in the libraries is one site wide, and ours has none until JU_FILL1 is built. A row with exactly one spare site (57 sites for the NAND2) then failed with DPL-0036, although the cell fits. A one-site gap is legal in our rows, because the NWells of both neighbours meet across it, and the fill keeps such gaps already. The flow therefore declares an empty one-site spacer (``FLOW_SPACER1``, CLASS CORE SPACER) for the placer and destroys it again before the block is written, so it reaches neither the DEF nor the ODB.

The core must be at least 22 sites (10.56 um) wide, because the first pair of Metal4 straps (the first at 3.0 um from the core edge, the second 6 um further, each 1.2 um wide) needs 10.2 um. A narrower core stops the flow at the power grid (PDN-0185).

Checks
------

The plan (Place and route) records a first trial in which taps every 25 um left row segments of about 24 um, too short for the 25.92 um cell. With endcaps only, as now, the rows have no inner taps. The flow stops with a message on a missing input file or template setting, a margin off its pitches, a cell that does not link, a floorplan or power grid that fails, a failed global placement, cells left unplaced or any routing violation (``tests/test_block.py``). The same tests place the NAND2 alone in rows of 56 and 57 sites and see 55 sites refused. ``tests/test_block.py`` also checks that the committed netlist is the generator's output, that every network input comes from a port or an earlier gate, that the tap policy adds inner taps only for a tapless cell, and that after the fill no two neighbours in a row lie more than one site apart.
