Floorplan
=========

The filter is drawn as a carpet of its six MIM plates over one field of devices. The plates fill a rectangle of 171.4 by 85.6 um, and every transistor and R1 lie beneath them or in the two corners that no plate covers. The devices are wired on Metal1 to Metal4. Metal5 carries the bottom plates and the landings of the top plates, and TopMetal1 carries the top plates.

Plates
------

Each plate is a cap_cmim generator cell, which draws 0.6 um of Metal5 around its MIM. Corners are the lower-left corners of those cells, in um from the cell origin. The carpet sits 0.55 um above the origin, so that the gap between C's halves lies over the out and w track of the shared vdd well.

.. list-table::
   :header-rows: 1

   * - Plate
     - MIM (um)
     - Corner
     - Top plate
     - Bottom plate
   * - C, first half
     - 81.6 x 40.8
     - (0, 0.55)
     - out
     - w
   * - C, second half
     - 81.6 x 40.8
     - (0, 44.15)
     - out
     - w
   * - Cs
     - 55 x 55
     - (83.4, 29.95)
     - s
     - ref
   * - Cvc
     - 25 x 25
     - (83.4, 0.55)
     - vc
     - ref
   * - Cz
     - 30 x 30
     - (140.2, 54.95)
     - z
     - ref
   * - Cf
     - 30 x 30
     - (140.2, 0.55)
     - zf
     - ref

Neighbouring cells are 0.6 um apart, which keeps their MIMs 1.8 um apart (MIM.b) and their top plates 2.2 um apart (TM1.b). Metal5 fills the gaps between plates of one bottom net, so the four ref plates form one piece and the two halves of C another.

A top plate reaches its net through TopMetal1, TopVia1, an island of Metal5 and Via4 onto a Metal4 track. Via4 keeps 0.81 um from a MIM (MIM.i), so the bottom plates are tapped in the gaps. The out island and the two w taps sit in the 1.6 um gap between C's halves, the ref tap in the gap between Cvc and Cs. The s and vc islands sit in the corner beside Cvc and under Cs, the z and zf islands in the corner between Cf and Cz.

Blocks
------

The devices stand in rows, and a group of rows shares one tie ring. Every NMOS of the filter shares the substrate group, and every PMOS with its body on vdd shares the vdd well. The pairs' wells on t and ta, the triode fingers' and the replica's wells, the pre-filter's well on ref and the wells on tk and s are groups of their own. Outlines are the groups' n-well or ring edges, in um.

.. list-table::
   :header-rows: 1

   * - Group
     - Outline
     - Under
     - Devices
   * - Substrate
     - (1.5, 1.5) to (157.5, 29.9)
     - C, Cvc, Cf, corner
     - servo fine up pair, tails, bias stacks, fast up pair and down mirror; transconductor mirror; bias mirrors and inverters; buffer Mn; triode switches
   * - vdd well
     - (1.5, 30.9) to (157.6, 59.5)
     - C, Cs, Cz, corner
     - servo fine down pair, tails, bias diodes, fast down pair, up mirror and charge dummy tail; transconductor tails; bp diode and inverters; buffer Mp
   * - Main pair, well t
     - (1.5, 61.5) to (47.6, 74.7)
     - C
     - M1, M2 ABBA with dummies
   * - Auxiliary pair, well ta
     - (49.6, 61.5) to (95.7, 74.7)
     - C, Cs
     - Mx, My ABBA with dummies
   * - Triode and replica
     - (97.7, 61.5) to (122.6, 68.4)
     - Cs
     - Mr1 (well z), Mr2 (well ref), Mrep (well ref)
   * - Charge dummy, well tk
     - (124.6, 61.5) to (142.5, 74.7)
     - Cs, Cz
     - Mk
   * - Clamp, well s
     - (144.5, 61.5) to (162.1, 66.2)
     - Cz
     - Mcu
   * - Pre-filter, well ref
     - (1.5, 76.7) to (128.2, 85.6)
     - C, Cs
     - Mf1 to Mf3, Mcd, Mgd
   * - R1
     - (158.5, 1.5) to (169.0, 23.9)
     - Cf
     - four segments and two dummies in a p+ ring

Wiring
------

Every device brings its drains to a Metal2 bar above it, its sources to a bar below and its gate to a pad at its left end, and each of the three rises on Metal3 to a Metal4 track over its own row. The tracks of a row are written slots at 0.65 um pitch, and nets whose spans do not overlap share a slot. Metal3 spines join a net's tracks in different rows, at columns where no tap of another net stands in the rows that they cross. The route checks every Metal3 and Metal4 spacing before it draws, and stops on a conflict. The ports come up on Metal3 from the lower cell edge.

Area
----

.. list-table::
   :header-rows: 1

   * - Item
     - um2
   * - MIM of the six plates
     - 12,109
   * - Substrate and vdd well groups
     - 8,892
   * - Own wells and R1
     - 3,017
   * - Gaps between groups, guard ring and port columns
     - 3,048
   * - Cell
     - 14,958

The group areas are their outlines above, so they add up to the cell with the gaps. The plates' TopMetal1 covers 80.4 % of the cell, above the kit's 70 % global maximum (TM1.d). A chip's global density averages it out, and the datasheet states it for integration.
