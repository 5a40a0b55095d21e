Core layout
===========

The amplifier core (``amp``, ``servo`` and ``cmfb`` with C_s) is drawn by ``layout/core.py``, which
places the kit's PCells from Python with klayout.db and writes ``build/layout/core.gds``
(``make layout``). No GDS is committed. ``layout/core_png.py`` draws ``doc/core_layout.png`` from it.

.. image:: core_layout.png

Floorplan
---------

The core is two halves about a vertical axis. The script draws the left half, and the right half is
its mirror image in which every net of a pair is taken by its partner (aop by aon, sa by sb, fp by
fn and so on), so both nets of a pair have the same wiring by construction.

The transistors sit in five NMOS rows and three PMOS rows at the foot of the cell, each row inside
its own tie ring (p+ round NMOS, n+ in NWell round PMOS) whose two halves close at the axis. Above
them one row holds the servo's rhigh units, and the MIM array lies over both the transistor rows
and the resistor row. Nets run on Metal2 drops and Metal3 tracks in a channel above each row and on
vertical Metal4 spines at both outer edges. Shared nets (supplies, biases, vsource, x, st) run to
the axis in every channel and join their mirror image there. The devices that have no partner sit
on the axis: the servo tail centred on it, and the CMFB loads and power-down clamps as facing pairs
(xdx against xdy, xclx against xcly), drawn as mirror images of each other.

A pair whose nets have devices in both halves (ap and an, fp and fn, the tails' inner nodes, kp and
kn, gp and gn, sp and sn) crosses between the halves on Metal3 jumpers above the MIM array. Each
pair of jumpers lies between two vss shields, so that both jumpers of a pair see the same
neighbours. sa and sb cross on the C_s tracks, which run from a net's spine in one half to its
spine in the other. Every port is a labelled Metal2 pin at the top of its spine, and a port that no
device uses (pd, vbp) has a lone pin on the axis.

Matching
--------

Each row is written as a pattern string for the left half, one letter a device, in the device
table of the script. The full row is that pattern followed by its reverse with the letters of each
pair exchanged (A with B, C with D, E with F).

=====================  =====================  =================================================
Group                  Left half              Notes
=====================  =====================  =================================================
input pair             ``DABBAABBAAB``        centroids 0.2 units apart, dummies tied to vss
tails                  ``ABCDEFFEDCBAACE``    five units of each stacked tail a side
sinks                  ``A``
NMOS cascodes          ``AA``
servo NMOS             ``A``, ``A``, ``A``    bypass switch, degenerated pair, half of the
                                              degeneration bypass
CMFB sense pairs       ``AC``                 aop pair against vcm, tails and switches alike
PMOS sources           ``ABBAABBAABBA``       common centroid, six units a side in each half
PMOS cascodes          ``AA``                 CMFB loads as a facing pair on the axis
servo PMOS             ``A``                  power-down clamps as a facing pair on the axis
servo resistors        ``"P" * 20 + "SSSS"    aop string, servo degeneration, CMFB
                       + "UU"``               degeneration
C_s                    ``ABAB``, ``BABA``     five rows across both halves, checkerboard
C_f, C_g               ``PG``                 one unit of each a half, cross-connected
=====================  =====================  =================================================

The degeneration bypass xbd is drawn as two 0.5 um units in parallel, one in each half, which LVS
merges into the schematic's 1 um switch. The two servo strings lie in opposite halves rather than
side by side, and the cascodes and CMFB pairs are not interleaved. The devices that set the
currents (input pair, tails and PMOS sources) and C_s are interleaved.

C_s and C_f are two halves each, the top plate of one half on the node that carries the bottom
plate of the other, so that the extracted bottom-plate load is the same on both sides.

Pair capacitance
----------------

Each symmetric pair of nets must carry the same extracted capacitance within 1% (design review,
R19). ``layout/pairs.py`` prints the total capacitance of each net of a pair from an extracted
netlist, couplings included, and names the servo strings' inner nodes by walking each string from
its output:

.. code-block:: sh

   python3 layout/pairs.py build/signoff/core/netlists/core.spice

From the extraction of ``signoff run signoff/core.toml``:

=================  ==========  ==========  =======
Pair               fF          fF          apart
=================  ==========  ==========  =======
ap, an             245.97      245.94      0.01%
aop, aon           99.67       99.67       0.01%
fp, fn             280.95      280.90      0.02%
sa, sb             1142.12     1147.78     0.49%
sa1, sb1           223.06      223.06      0.00%
sa2, sb2           222.84      222.84      0.00%
ka, kb             85.14       85.14       0.00%
kp, kn             220.00      220.00      0.00%
gp, gn             169.67      169.67      0.00%
sp, sn             202.26      202.27      0.00%
ta, tb             86.19       86.19       0.00%
tr, ts             90.27       90.27       0.00%
ta2, tb2           11.36       11.36       0.00%
tr2, ts2           11.05       11.05       0.00%
r1p1 to r2p3       0.69        0.69        0.00%
=================  ==========  ==========  =======

The two C_s tracks of a row lie at different heights over the transistor rows, which differ at
those heights, so sa and sb are the one pair that is not an exact mirror image. Changing the order
of the tracks from row to row moves the difference by less than 0.1%. The jumpers and pins leave up to
0.05 fF between the nets of the other pairs.

Results
-------

From ``signoff run signoff/core.toml`` on this tree (extracted layout, capacitance only):

========================================  ==========================
Check                                     Result
========================================  ==========================
DRC, kit deck                             0 errors
LVS                                       match, 15 ports
area                                      167,669 um2 (370 x 453 um)
extracted wiring capacitance              6,475 fF
window gain at f_ch, typ                  30.36 dB (30.59 schematic)
window gain at f_ch, worst (slow_hot)     27.89 dB (28.10 schematic)
planted fault, C_s halves not crossed     LVS fails
========================================  ==========================

The window gain falls by about 0.2 dB on the extraction, where each output carries about 0.1 pF of
wiring. The schematic column is from ``signoff sim signoff/core.toml window --schematic``. The
channel benches of ``signoff/fosse_chop.toml`` run on this extracted core, and the core's
estimated wire loads on ap, an, aop and aon are gone from the top level. The CMFB and servo loop
benches break their loops inside the core, so they still include its schematic.
