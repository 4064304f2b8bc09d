Cell template
=============

Every jutrack row cell sits on ``JuSite``, 0.48 um wide and 5.04 um high, and its width is a whole number of sites. Rows are flipped every other row (MX), so that a cell shares its VSS rail, ptap1 strip and pSD band with the row below and its VDD rail, ntap1 strip and NWell with the row above. The kit's ``CoreSite`` is 3.78 um high, so jutrack cells and kit cells never share a row.

The values below are held in ``jutrack/template.py``, which the PCells, the assembly scripts and the LEF writer import. ``template.check()`` tests them against the rules they come from, and ``tests/test_template.py`` moves each one just past its limit. Rule names are those of "SG13G2 Open Source Layout Rules", chapter 5 and section 7.2. Lengths are in um, and y is measured from the VSS rail's centre line.

Site and tracks
---------------

============================ =========================== ==========================================
item                         value                       reason
============================ =========================== ==========================================
site                         0.48 x 5.04, CLASS CORE,    12 Metal1 tracks of 0.42
                             SYMMETRY Y
Metal1 tracks                horizontal, y = 0.42 k      the block flow makes the same tracks
Metal2 tracks                vertical, x = 0.24 + 0.48 k one track a site
============================ =========================== ==========================================

Rails and guard strips
----------------------

The guard strips are plain Activ, Cont and Metal1 shapes drawn by the ``guard`` PCell, not instances of the kit's ntap1 and ptap1 PCells. They run the full cell width, so that abutted cells continue them.

============================ =========================== ==========================================
item                         value                       rule
============================ =========================== ==========================================
VSS rail                     Metal1, y = -0.22 to 0.22   covers the strip's contacts (Cnt.h)
VDD rail                     Metal1, y = 4.82 to 5.26    as VSS
ptap1 strip                  Activ in pSD, 0.30 wide,    Cnt.c on a 0.16 contact
                             centred on y = 0
ntap1 strip                  Activ in NWell without pSD, Cnt.c
                             0.30 wide, centred on 5.04
strip contacts               0.16, at x = 0.24 + 0.48 k  Cnt.a, Cnt.b
============================ =========================== ==========================================

Wells and implant
-----------------

============================ =========================== ==========================================
item                         value                       rule
============================ =========================== ==========================================
NWell                        y = 2.52 to 5.43            NW.e (0.24 beyond the ntap1 Activ),
                                                         NW.f to the ptap1 strip
NWell side overhang          0.24 past each cell side    NW.e at the strip's ends
pSD band over ptap1          y = -0.18 to 0.18           pSD.c1 to the strip, Cnt.g2
pSD band over the PMOS       y = 2.52 to 4.86            pSD.d1 to the ntap1 Activ, Cnt.g1
pSD side overhang            0.03 past each cell side    pSD.c1 at the strip's ends
============================ =========================== ==========================================

Device regions
--------------

A vertical gate spans the height of its Activ, so the gate rules set the Activ edges. The kit's ``pmos`` PCell draws its own pSD 0.30 beyond its Activ, which must stay inside the band.

============================ =========================== ==========================================
item                         value                       rule
============================ =========================== ==========================================
NMOS Activ                   y = 0.48 to 2.21            pSD.j to the ptap1 band, NW.d
PMOS Activ                   y = 2.83 to 4.56            NW.c, pSD.i inside the band
============================ =========================== ==========================================

Both regions are 1.73 um high.

Pins
----

Signal pins of the cells drawn by our PCells are on Metal2, one pin a track. Each pin is a Via1 (0.19) on a 0.29 Metal1 landing (V1.c1 on every side) under a Metal2 rectangle 0.20 wide (M2.a) and 0.84 long (M2.d). Metal1 stays 0.09 and Metal2 0.105 inside the cell's sides, so that abutted cells keep M1.b and M2.b.

The T and F pins of one dual-rail signal are on adjacent tracks, mirrored about the cell's vertical centre line where the cell is symmetric, and the validity pins A_V and B_V are on the tracks next to their pair. Supply pins are the Metal1 rails, marked SHAPE ABUTMENT in the LEF.

Tap policy
----------

Cells drawn by our PCells carry both guard strips and are tapped by themselves. Cells from lclayout may come without strips. Those are listed as tapless (``TAPLESS`` in the Makefile). The block flow places ``JU_TAP`` at both row ends, and at most 25 um apart in every row when a tapless cell is in the design, which keeps every device within 20 um of a tap (LU.a, LU.b). ``JU_TAP`` is two sites wide, because one site would leave its ptap1 pSD band below the minimum area (pSD.k). It is also the library's endcap.
