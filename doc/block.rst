Cellwall block
==============

``cellwall`` holds every row cell that has a layout, with its pins on the block's ports, so that signoff's routed check sees each cell as it is now drawn in a placed and routed block. It holds JU_BSTTL_NAND2_X1 and two JU_INV_X1 in series. JU_TAP is placed by the flow.

The flow is ``block/flow.tcl`` in OpenROAD, shared by every block. It reads the kit's technology LEF and our built LEFs and typical Liberty, floorplans ``JuSite`` rows with the template's tracks (Metal1 every 0.42 um in y from 0, Metal2 every 0.48 um in x from 0.24, and the same on Metal3 to Metal5), and keeps a 6.72 um margin, a multiple of both pitches, so that every cell pin lands on a track. ``tapcell`` puts JU_TAP at both ends of each row and at most 25 um apart. The power grid is the Metal1 rails with Metal4 straps 1.2 um wide every 12 um. Global placement in OpenROAD takes no seed and is deterministic; detailed routing runs with ``-or_seed 42`` and at most 64 iterations. No buffer is inserted and no cell is resized.

ORFS's ``def2stream.py``, run where it lies in ``$FLOW_HOME``, merges the cells' GDS into the block's GDS with a KLayout technology file that ``block/lyt.py`` writes from the platform's, listing our LEFs. Each cell's GDS is written flat, because the PCell variants in the cells' files share names and a merge would take them as one cell.

========================== ==============================================
item                       value (``make block``)
========================== ==============================================
die                        48.00 x 33.60 um, core 34.56 x 20.16 um, 4 rows
instances                  11: 3 cells and 8 JU_TAP
routing                    no violation after detailed routing
signoff routed check       KLayout DRC clean, LVS 39 devices match
========================== ==============================================

The block has no fillers, because JU_FILL1 and JU_FILL4 are not built yet. The flow stops with a message on a missing input file, a cell that does not link, a floorplan that fails, a failed global placement, cells left unplaced or any routing violation (``tests/test_block.py``).
