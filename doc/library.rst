Layout library
==============

GOAD draws matched structures on sky130A from a small set of leaf cells. Each leaf is drawn with Magic's box and paint commands, never with the PDK's device generators, and is written as a .mag file into ``build/mag``. Tilers place leaves side by side at their abutment boxes, add a dummy finger at both ends of every row, wire the terminals on metal1 and metal2, and label the ports. A ring wrapper then closes a tap ring around the tiled cell. The library is a Tcl package and runs inside Magic 8.3::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % lappend auto_path lib
    % package require goad
    % goad::kit::use sky130A
    % goad::tile::pair ccpair_nfet_core nfet_01v8 4 1 ABBA/BAAB
    % goad::ring::wrap ccpair_nfet ccpair_nfet_core ptap

``layout/prims.tcl`` builds the primitives that are signed off alone, and ``make`` runs it.

Rules and kit
-------------

``lib/goad/rules.tcl`` holds the sky130A rule values that the drawing code uses, under the rule names of the PDK's periphery rules (for example ``licon.11`` or ``poly.8``). Every coordinate is kept on the 5 nm grid, and a value off the grid is an error.

``goad::kit::use sky130A`` must be called first. It reads the model bins of the four MOS flavours from the PDK's combined models under ``$PDK_ROOT``. A kit that is not on the machine, or one that the library cannot draw, is refused.

Leaf cells
----------

.. list-table::
   :header-rows: 1

   * - leaf
     - procedure
     - terminals
   * - MOS finger (one gate)
     - ``goad::leaf::mos FLAVOUR W L``
     - D, G, S
   * - dummy finger, D, G and S joined on metal1
     - ``goad::leaf::dummy FLAVOUR W L``
     - D, G, S
   * - tap segment of a given length
     - ``goad::leaf::tap_segment KIND LENGTH``
     - B
   * - tap corner
     - ``goad::leaf::tap_corner KIND``
     - B

The flavours are nfet_01v8, pfet_01v8, nfet_g5v0d10v5 and pfet_g5v0d10v5. The 5 V flavours are drawn on the MV diffusion types, so Magic writes the thick-oxide marker (HVI) around them, and the n-well that holds a pfet_g5v0d10v5 is covered by HVI as a whole. W and L are those of one finger in um, and they must lie inside one model bin of the kit. The tap kinds are ptap, ntap, mvptap and mvntap, and the n-tap kinds carry their n-well.

A MOS finger has its gate vertical, the source contact column on the left and the drain on the right. The S and D metal1 straps are 0.26 um wide, so a via1 lands on them, and they run down to the bottom edge of the abutment box. The gate contact sits above the diffusion, and its metal1 strap runs up to the top edge. The edge margin is 0.20 um for the thin-oxide flavours and 0.35 um for the thick-oxide ones, which covers half the diffusion spacing and the n-well enclosure of a p-type finger.

Leaf contract
-------------

A leaf is any .mag file that keeps this contract, so a hand-drawn leaf can take the place of a generated one (``-leaf`` and ``-dummy`` of the tilers):

* a fixed abutment box, the ``FIXED_BBOX`` property;
* terminals labelled on metal1 inside the box: D, G and S for a MOS finger or dummy, B for a tap;
* the S and D metal1 reach the bottom edge of the box and G reaches the top edge, each at least 0.26 um wide under its label;
* geometry that stays clean when the box abuts a copy of itself on either side.

``goad::check::leaf PATH ?KIND?`` reads a .mag file as text and fails, naming the cell, when the box or a terminal label is missing, when a label lies outside the box, when an S or D label does not start at the bottom edge or a G label does not end at the top edge, or when a line cannot be read. The kind defaults to the ``GOAD_KIND`` property that generated leaves carry. The check does not judge the rest of the geometry, nor the width of a strap, which the tilers refuse when a via1 cannot land on it. DRC and LVS of the tiled cell judge the drawing.

Tilers
------

Patterns name the devices with letters, one string for each row, rows separated by ``/``. A word followed by ``xN``, joined to it or as a word of its own, stands for N copies of it, so ``Bx2 A Bx2`` and ``BBABB`` are the same pattern, and ``A B x4`` is ``ABBBB``. The first row is drawn on top.

.. list-table::
   :header-rows: 1

   * - tiler
     - procedure
     - pattern
     - ports
   * - common-centroid pair
     - ``goad::tile::pair CELL FLAVOUR W L PATTERN``
     - A and B in equal numbers, one centroid
     - DA DB GA GB S B
   * - ratioed mirror
     - ``goad::tile::mirror CELL FLAVOUR W L PATTERN``
     - B a whole multiple of A, one centroid
     - IN OUT S B

In a pair, device A has drain DA and gate GA, B has DB and GB, and both share the source S. In a mirror, A is diode-connected, so its drain IN is the common gate, and B drives OUT. Every row gets a dummy finger at each end with all its terminals on B.

Each row has a routing channel below it for S and D and one above it for G. A channel holds one metal2 track for each net that the row needs there. The metal1 straps of the leaves run through the channel and drop a via1 on the track of their own net. To the right of the array, one vertical metal1 bus line for each port joins the tracks of that net in every channel, and the port label sits at the top of its bus line. The bus line of B is the rightmost one. For a p-type flavour the whole cell is covered by n-well.

A pattern with devices other than A and B, unequal counts in a pair, a ratio that is not whole in a mirror, or centroids that differ is refused before anything is drawn.

Ring wrapper
------------

``goad::ring::wrap CELL INNER KIND ?TIE?`` places INNER and closes a ring of tap segments and corners around its abutment box. The ring is joined to the label TIE of the inner cell (B by default) by a metal2 strap from the top of its bus line to the right side of the ring, which crosses no other bus line because TIE's is the rightmost. The wrapper repeats the inner cell's port labels in its own top cell, in the same order, and an n-tap ring is filled with n-well under the ring and the inner cell.

Errors
------

Every error is a Tcl error whose message starts with ``goad:``. A cell that fails half-way is deleted from Magic, and any older file of the same name in the output folder is removed before the build starts, so a failed build leaves no .mag of that cell behind. The cases covered by the tests are an unknown flavour or tap kind, a kit that is not on the machine (``nokit``), an unbalanced or garbled pattern, a W or L outside the model bins or off the grid, and a missing or garbled leaf .mag.

Primitives
----------

The primitives below are built by ``layout/prims.tcl`` and signed off alone by ``signoff run signoff/prims.toml``. Each has a hand-written netlist in ``cells/prims``, written apart from the layout.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - W/L (um)
     - pattern
     - ring
   * - ccpair_nfet
     - nfet_01v8
     - 4 / 1
     - ABBA/BAAB
     - ptap
   * - mirror_pfet
     - pfet_01v8
     - 4 / 1
     - BABBAB (1:2)
     - ntap
   * - ccpair_nfet5
     - nfet_g5v0d10v5
     - 5 / 1
     - ABBA/BAAB
     - mvptap
   * - mirror_pfet5
     - pfet_g5v0d10v5
     - 5 / 1
     - BBABB (1:4)
     - mvntap
