Stick diagrams
==============

A stick diagram, cells/NAME/NAME.stk, describes one leaf cell on the kit's row template. It places transistors as gate columns on one NMOS and one PMOS diffusion row and names the net of every diffusion between them. The converter in uttile/sticks.py draws it with klayout.db. It takes every width, space and enclosure from the kit's rule value table and the row template from the kit's cells, so the file holds device sizes and topology only.

Lines
-----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - line
     - meaning
   * - ``cell NAME``
     - the cell's name
   * - ``sites N``
     - the width in CoreSite sites
   * - ``row NAME nmos|pmos w=W l=L``
     - a diffusion row and the width and length of its transistors in um
   * - ``place ROW TOKEN ...``
     - the slots of a row, from left to right, aligned with the other row slot by slot
   * - ``route NET ...``
     - nets for the router to join, in this order
   * - ``wire NET metal1|metal2|metal3 POINT POINT ...``
     - a wire through grid points, each segment horizontal or vertical, Metal2 only vertical and Metal3 only horizontal
   * - ``via NET POINT``
     - a Via1 with its Metal1 and Metal2 pads
   * - ``via2 NET POINT``
     - a Via2 with its Metal2 pad, drawn at the least Metal2 area, and its Metal3 pad
   * - ``pin NET [POINT]`` and ``label NET [POINT]``
     - a Metal1 label, with a pin shape for a pin, on the net's largest Metal1 rectangle when no point is given

A point is ``SLOT.TRACK``. Tracks are ``n`` and ``p`` at the diffusion contacts, ``vss`` and ``vdd`` on the rails, and ``m0``, ``m1`` and upwards at half the Metal1 pitch from the lowest poly contact.

Slots
-----

Slots alternate between diffusion and gate, starting and ending with diffusion.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - token
     - slot
   * - ``NET``
     - diffusion of NET, contacted when the net is a supply or is wired, routed or labelled
   * - ``NET+``
     - a wide contacted diffusion, where a Metal1 strap passes between contacts centred on the gates beside it, or a poly contact moved off its gate sits clear of the next gate
   * - ``NET~``
     - diffusion without a contact, as wide as a contacted one
   * - ``DEVICE:NET@mK``
     - a gate of NET with its poly contact on track mK; ``<`` or ``>`` after the track moves the contact over the slot to the left or right, and two tracks separated by a comma give two contacts
   * - ``|``
     - a break in the diffusion
   * - ``.``
     - nothing

Two gates in one column that share a net share one poly line. Two gates of different nets are drawn as two poly pieces, each up to its own contact.

Metal2 and Metal3 keep the platform's directions, Metal2 vertical and Metal3 horizontal. A wire that runs the other way stops the build at its line. Metal2 is for short vertical jumpers and the pads of via stacks, so the block router keeps its vertical tracks over the cell.

Pins
----

The block router reaches a pin with a Via1 from Metal2, and a pin's PORT holds all of its net's metal, so no other net's Metal2 may pass over the Metal1 of a pin. The router keeps to that, and a build that breaks it stops at the pin's line and names the net and the place. A build also checks that every signal pin has a point on its Metal1 where a Via1 fits in either orientation, with its pads clear of other nets by M1.b, Mn.b and V1.b, and where a Metal2 wire can leave up or down to the cell's edge clear of other nets' Metal2. A pin that fails stops the build at its line and names the shapes in the way. A ``pin`` line with a point on a signal net draws a square Metal1 pad there, large enough for the Via1 in either orientation, and keeps the Metal2 of other nets out of the column over it.

Routing
-------

``python -m uttile route NAME`` joins the nets of the ``route`` line with a maze router on the grid of slot centres and tracks, and keeps every space rule to the other nets. Metal1 runs both ways, Metal2 only vertically and Metal3 only horizontally on every third track (n, m0, m3, m6 and upwards). A Metal3 step costs more than a Metal1 step, so Metal3 carries only what the channel between the rows cannot. Metal2 in a column that has none yet costs more again, so that stacks share columns and the block keeps its vertical tracks. The router tries up to 60 orders of the nets, each time putting the net that failed first. It writes cells/NAME/NAME.wires, whose first line names the stick it was made for. A build reads the wires from that file. It stops when the file is missing or was made for another version of the stick, and names the file. A net that the router cannot join stops the build with the line of its ``route``.
