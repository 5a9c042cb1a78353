Core layout
===========

The drawn core, ``renlo_core``, holds three blocks. ``renlo_comp`` sits at the bottom left with
Cm and Cq over its transistors and CF beside them. ``renlo_gain2`` sits to its right, under CF's
overhang, and ``renlo_ota`` sits above ``renlo_comp`` with Cff over its transistors. You build it
with ``make layout``, which runs ``layout/build.tcl`` on the four scripts in ``layout/``, and you
redraw ``doc/layout.png`` with ``make picture``.

.. image:: layout.png

Every transistor is drawn by Magic's kit generator with its own guard ring. Sources leave each
device on metal2 at the left ring column and drains at the right one. Leads run on metal2 to
metal1 tracks in the channels between rows, and metal2 spines on each block's right side join the
channels. Metal3 and metal4 are kept for the MIM capacitors, so the arrays can cover the
transistors. The core joins comp and gain2 on metal3 tracks below the blocks, and the OTA to
gain2's spines on metal3 tracks between comp and the OTA.

The bleeder control of ``renlo_comp`` has its own NMOS row at the bottom of the block, below the
sense and I_R row, because MBLD and MSB2 are long and MCBL is a 20 um by 20 um gate capacitor. MCBL
is drawn with two fingers of 10 um, 12.6 um tall, beside MBLD and MSB2, and the row has its own
channel of VSS, SEN and BL tracks below it. MIB sits under R_AZC, MR and their dummies, with its
well 2.1 um from theirs. Their leads cross its 20 um gate on metal2, between its source and drain
bars and clear of its gate via. ``renlo_gain2`` is raised by the height of the bleeder row, 18.8 um,
so that CF overhangs the same rows as before and the middle channel meets its spines at the same
height. The space under gain2 is left empty.

The bounding box is 206.5 um by 143.0 um, 29,531 um2 (row ``core_area``, at most 30,000 um2, run T). M7's
nine fingers are 13.3 um tall and MFIX's five are 14.8 um, so that gain2's PMOS row keeps the core under
that area.

Current density
---------------

The limits are the kit's average-current figures at a junction temperature of 90 C, from the
``DCCURRENTDENSITY AVERAGE`` lines of the LAYER sections met1, via, met2, via2 and met3 in
``sky130_fd_sc_hd__nom.tlef`` (``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef``). They are
2.8 mA/um for metal1 and metal2, 6.8 mA/um for metal3, 0.29 mA for each via1 cut and 0.48 mA for
each via2 cut.

The currents come from the operating bench on the extracted core in run T, which runs at each corner at
the corner's own supply and at 2.3 V and 3.6 V. Each run writes ``id_uA`` for every device at loads of
50 uA, 1 mA and 10 mA in ``build/signoff/renlo/spec/operating/<run>/margins.txt``, and
``signoff sim signoff/renlo.toml operating --corner <corner>`` reruns it. The table gives the sum of the
devices that share each path, worst over the nine runs and three loads. Every path is worst at 10 mA and a
2.3 V supply, where the stage-2 mirror carries the most current. The N8 lane is worst in the run
``ss_cold`` and the other paths in the run ``tt_vdd_2.3``.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn
     - Worst current
     - Limit of the narrowest part
   * - Stage-2 ground, M8 and M9 sources to the VSS port
     - Ten 12.5 um source bars on metal2, 0.6 um leads with 4 via1 cuts each, a 1.0 um metal1
       track, 9 via1 cuts onto a 1.2 um metal2 spine, 4 via2 cuts onto a 1.0 um metal3 core track,
       a 1.0 um metal2 port drop
     - 1.16 mA (M8 0.23 mA, M9 0.92 mA)
     - 1.9 mA (4 via2 cuts)
   * - VG lane, M9 drains to M10 and MFIX
     - Eight 0.6 um M9 leads with 4 via1 cuts each, 1.0 um leads with 9 via1 cuts from M10, MFIX
       and MGV, 1.0 um metal1 tracks, a 1.0 um metal2 spine with 9 via1 cuts at each track
     - 0.92 mA (M9)
     - 2.6 mA (9 via1 cuts)
   * - VIN to M10, M7 and MFIX
     - 0.6 um source leads with 4 via1 cuts each, a 1.0 um metal1 track, 9 via1 cuts onto a
       1.2 um metal2 spine, 4 via2 cuts onto a 1.0 um metal3 core track, a 1.0 um metal2 port drop
     - 0.91 mA in M10's lead, 1.16 mA for gain2, 1.18 mA for the core at the port
     - 1.16 mA (M10's 4 via1 cuts), 1.9 mA (4 via2 cuts)
   * - N8 lane, M7 drain to the two M8 units
     - A 0.6 um M7 lead, a 0.6 um metal1 track, 4 via1 cuts onto a 0.5 um metal2 spine and 4 off
       it onto a 0.5 um metal1 track, 0.4 um M8 leads with one via1 cut each
     - 0.23 mA (M7), 0.12 mA in each M8 lead
     - 0.29 mA (one via1 cut in each M8 lead)

No path is over its limit. M10's source lead is the closest, at 79 % of its four via1 cuts. Every
other path carries less than 20 uA.

Matching
--------

The stage-2 mirror is drawn as twelve units of 12.5 um by 1 um in the order D B B A B B B B A B B
D, where A is M8, B is M9 and D a dummy tied to VSS, so that both devices are common-centroid and
interdigitated. The native pair (D A B B A D, with A for M1 and B for M2) and the stage-1 mirror
(the same order for M3 and M4) have dummies at both ends. R_AZC and MR sit side by side between two
dummies, all four in their own wells on V1 and of the same size, so that both see the same
surroundings.

Cm and Cq form one array of two rows of four units, with Cm in the outer columns and Cq in the
inner ones, so that each is common-centroid. Cff's eight units form a second array of the same
shape over the OTA.

Routing
-------

Each track runs from its own leftmost lead to its spine and no further. In the core's bottom
channel, VSS runs between the quiet nets (V1, PB and NB) and VG and VIN. In the middle channel,
VSS runs between VIN and the quiet nets. In gain2's channel above its M7 row, the tracks run V1,
N8, VG, VIN, VSS, PB and NB from the bottom, so that VG lies between N8 and VIN and a VSS track
separates VIN from PB. In comp's channel between its NMOS and PMOS rows, VSS, VIN and VG are the
top three tracks, so that VG has VIN on one side and the PMOS row on the other.

MIM coupling in the extraction
------------------------------

Magic keeps the MIM top plate (capm) on a plane of its own, so the extraction also counts the
metal4 that covers each top plate as metal4 over the metal3 bottom plate, at 84.03 aF/um2 (the
``defaultoverlap allm4 metal4 allm3 metal3`` line of the kit's ``sky130A.tech``). This coupling is
screened by capm and is already part of the MIM device, so the extracted netlist counts about 4 %
of every MIM twice. The table lists the metal4-over-metal3 area on the plates, measured on
``build/layout/renlo_core.gds``, and the whole coupling line between the same two nets in the
extracted netlist (``build/signoff/renlo_core/netlists/renlo_core.spice``), which also holds the
straps and wiring of those nets.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Nets
     - Units
     - Metal4 over metal3 on the plates
     - Duplicated coupling
     - Extracted line
   * - Cff
     - X, VSS
     - 8 of 25 um by 22.5 um
     - 4,439 um2
     - 373 fF
     - 501 fF
   * - Cq
     - CQ, VSS
     - 4 of 25 um by 22.5 um
     - 2,204 um2
     - 185 fF
     - 228 fF
   * - Cm
     - V1, VSNS
     - 4 of 25 um by 22.5 um
     - 2,193 um2
     - 184 fF
     - 217 fF
   * - CF
     - GF, V1
     - 1 of 30 um by 30 um
     - 877 um2
     - 74 fF
     - 84 fF
   * - CDB
     - DB, VSS
     - 1 of 12 um by 12 um
     - 135 um2
     - 11 fF
     - 30 fF
   * - CGU
     - VIN, D
     - 1 of 7 um by 7 um
     - 44 um2
     - 4 fF
     - 11 fF

The duplicates are left in the extraction, because each one adds only about 4 % to a capacitor on
the same two nets.

Signoff's extraction is the kit's Magic extraction, so the double count is in the tool's deck and
stands in ``signoff/pending`` under a ``tool:`` reason. In its place, the loop bench was rerun on run
T's extracted netlist (``build/signoff/renlo/netlists/renlo_core.spice``) with the six coupling lines
between the plate nets above removed, and on the same netlist as extracted, each used as the core's
netlist in a scratch copy of ``signoff/renlo.toml`` (``signoff sim <copy> loop --corner <corner> --at
iload=0,20u,50u,1m,10m --samples 0``). Removing the lines takes away their wiring share as well, so it
bounds the effect from the other side. Every margin stays above the 45 degrees of the rows
``phase_margin`` and ``phase_margin_light``.

.. list-table:: Phase margin (degrees), as extracted and without the duplicated lines
   :header-rows: 1

   * - Corner
     - No load
     - 20 uA
     - 50 uA
     - 1 mA
     - 10 mA
   * - tt
     - 71.9, 70.0
     - 76.4, 75.0
     - 80.7, 80.0
     - 72.5, 72.6
     - 52.4, 52.5
   * - ss_cold
     - 72.1, 69.3
     - 79.5, 76.8
     - 86.0, 84.4
     - 77.0, 77.1
     - 64.0, 64.1
   * - ff_hot
     - 60.8, 59.2
     - 66.7, 65.6
     - 72.6, 72.1
     - 70.1, 70.3
     - 50.6, 50.7
