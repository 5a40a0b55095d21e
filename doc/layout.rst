Core layout
===========

The amplifier core (``amp``, ``servo`` and ``cmfb`` with C_s) is drawn by ``layout/core.py``, which
places the kit's PCells from Python with klayout.db and writes ``build/layout/core.gds``
(``make layout``). No GDS is committed. ``layout/core_png.py`` draws ``doc/core_layout.png`` from it.

.. image:: core_layout.png

Floorplan
---------

The transistors sit in five NMOS rows and three PMOS rows at the foot of the cell, each row inside
its own tie ring (p+ round NMOS, n+ in NWell round PMOS). Above them a single row holds the servo's
rhigh units, and the MIM array lies over both the transistor rows and the resistor row. Nets run
on Metal1 and Metal2 channels between the rows and on vertical Metal3 spines at the right. The
halves of each differential pair are routed at opposite ends of every channel and of the spines.
Every port is a labelled Metal2 pin in the top cell.

Matching
--------

Each row is written as a pattern string, one letter a device, in the device table of the script.

=====================  =====================  =================================================
Group                  Pattern                Notes
=====================  =====================  =================================================
input pair             ``DABBAABBAD``         common centroid, dummies tied to vss
tails                  ``ABABAB``             three units a side
sinks                  ``AB``
NMOS cascodes          ``ABBA``
PMOS sources           ``ABABABABABABABAB``   eight units a side
PMOS cascodes          ``ABBA``
CMFB sense pairs       ``ACBD``               aop and aon pairs against vcm
servo resistors        ``"PN" * 20 + "R"``    each P unit beside its N unit, then the degeneration
C_s                    ``AB BA AB BA AB``     five 6.6 pF units a half, checkerboard
C_f                    ``PN``                 halves cross-connected
C_L                    ``LM``
=====================  =====================  =================================================

C_s and C_f are two halves each, the top plate of one half on the node that carries the bottom
plate of the other, so that the extracted bottom-plate load is the same on both sides.

Results
-------

From ``signoff run signoff/core.toml`` in the clean-clone CI run of this tree (extracted layout,
capacitance only):

========================================  ==========================
Check                                     Result
========================================  ==========================
DRC, kit deck                             0 errors
LVS                                       match, 82 devices, 15 ports
area                                      74,363 um2 (152 x 489 um)
extracted wiring capacitance              3,436 fF
window gain at f_ch, typ                  27.38 dB (28.05 schematic)
window gain at f_ch, worst (slow_hot)     25.07 dB (25.70 schematic)
planted fault, C_s halves not crossed     LVS fails
========================================  ==========================

The window gain falls by about 0.7 dB on the extraction because each output picks up about 0.2 pF
of wiring, 7 to 9% of C_L. The channel benches of ``signoff/fosse_chop.toml`` run on this extracted
core, and the core's estimated wire loads on ap, an, aop and aon are gone from the top level. The
CMFB and servo loop benches break their loops inside the core, so they still include its schematic.
The schematic column is from ``signoff sim signoff/core.toml window --schematic``.
