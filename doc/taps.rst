Tap distance
============

As *Epilay architecture*, section Cell template, requires, the library's row
cells carry no taps of their own. Their wells and substrate are tied by tap_1,
a cell of one site with a p-tap under VGND and an n-tap under VPWR, which
OpenROAD's ``tapcell`` places across the core and also as the end cap at both
ends of every row. The distance that you give to
``tapcell -distance`` must keep every diffusion of every row cell within reach
of a tap contact of the other type. The tap study in ``epilay/studies/taps.py`` models
the pattern that ``tapcell`` places, finds the worst distance from a
diffusion to its nearest reachable tap contact for any floorplan, and picks the
widest distance that keeps it within the kit's reach.

The rule
--------

LU.2 requires every n-diffusion to lie within reach of a p-tap contact, and
LU.3 requires every p-diffusion to lie within reach of an n-tap contact. The
SKY130A Magic technology file checks both in its full DRC style. It builds the
reach of each tap contact by growing the contact in square steps and cutting
the result back to the region it started in after every step, the n-well for
an n-tap and the area outside the n-well for a p-tap. A diffusion that is not
entirely inside the grown area is flagged. Both reaches come to 14.915 um
past the edge of the 0.17 um contact (15 um from its centre), so the study measures the Chebyshev
distance from the contact edge to the diffusion, within its own well or
substrate, and compares it with 14.915 um. The study reads the grow steps from
the technology file itself and fails when it cannot.

Because alternate rows are flipped, two neighbouring rows share the n-well
across their VPWR rail and the substrate across their VGND rail. A diffusion
is therefore served by the taps of its own row and of the row that shares the
rail on its side. A boundary row has no partner on its outer side.

OpenROAD's pattern
------------------

``tapcell`` rounds the distance D to database units (1 nm) and then down to
whole sites of 0.48 um. Call these counts n (from D) and m (from 2D). It places
tap_1 as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - First tap
     - Tap pitch
   * - bottom and top row of the core
     - n sites from the row start
     - n sites
   * - inner row, R0
     - n sites
     - m sites
   * - inner row, MX
     - m sites
     - m sites

An end cap sits on the first and on the last site of every row, and a tap is
placed only where it ends at or before the right end cap. The inner rows form
a checkerboard, so that two rows which share a rail hold a tap every n sites
between them when D is a whole number of sites. The phase of an inner row
follows its orientation, not its index. Note that a row of one site takes both
end caps on the same site.

You can compare the model with OpenROAD itself. The script
``tests/cases/taps/tapcell.tcl`` runs
``tapcell -distance D -tapcell_master tap_1 -endcap_master tap_1`` with
OpenROAD 26Q2 on floorplans made from the library's site and tap LEF, at
distances of 14, 14.2, 29.76 and 30.24 um, with odd and even row counts, a
flipped bottom row and rows of 1 to 261 sites. Two further distances, 0.5 nm
apart, round to different database units. The script records every tap in
``tests/cases/taps/openroad_taps.txt``, and ``tests/studies/test_taps.py`` holds the
model to every row of that file.

Worst distance
--------------

For each band of rows that share a rail, the study merges the tap contacts of
both rows along the row and takes, for every diffusion run between the taps of
a row, the point furthest from the nearest contact. A diffusion of a row cell
starts 0.135 um inside the cell edge (half of difftap.3) and spans the
template's n or p row. The vertical offset of a contact adds nothing once the
horizontal gap exceeds it, which is the case for every distance in the table.
Rows of 1 to 6 and every row length up to two periods of the pattern are
covered, and together they hold every kind of band and every way a row can
end.

The following table was printed by ``python -m epilay.studies.taps`` at commit
93674fb. The last three columns give the worst distance over both rules at each
place along the row.

.. list-table::
   :header-rows: 1

   * - D (um)
     - Sites
     - LU.2 (um)
     - LU.3 (um)
     - Row start (um)
     - Interior (um)
     - Row end (um)
     - Result
   * - 26.88
     - 56
     - 13.355
     - 13.355
     - 13.355
     - 13.355
     - 13.355
     - within reach
   * - 27.36
     - 57
     - 13.595
     - 13.595
     - 13.595
     - 13.595
     - 13.595
     - within reach
   * - 27.84
     - 58
     - 13.835
     - 13.835
     - 13.835
     - 13.835
     - 13.835
     - within reach
   * - 28.32
     - 59
     - 14.075
     - 14.075
     - 14.075
     - 14.075
     - 14.075
     - within reach
   * - 28.80
     - 60
     - 14.315
     - 14.315
     - 14.315
     - 14.315
     - 14.315
     - within reach
   * - 29.28
     - 61
     - 14.555
     - 14.555
     - 14.555
     - 14.555
     - 14.555
     - within reach
   * - 29.76
     - 62
     - 14.795
     - 14.795
     - 14.795
     - 14.795
     - 14.795
     - within reach
   * - 30.24
     - 63
     - 15.035
     - 15.035
     - 15.035
     - 15.035
     - 15.035
     - out of reach
   * - 30.72
     - 64
     - 15.275
     - 15.275
     - 15.275
     - 15.275
     - 15.275
     - out of reach
   * - 31.20
     - 65
     - 15.515
     - 15.515
     - 15.515
     - 15.515
     - 15.515
     - out of reach
   * - 31.68
     - 66
     - 15.755
     - 15.755
     - 15.755
     - 15.755
     - 15.755
     - out of reach

Chosen distance
---------------

The study chooses D = 29.76 um (62 sites), where the worst diffusion is
14.795 um from its nearest tap contact for both rules. At 30.24 um it would be
15.035 um away. The row starts decide D, because every row begins with a gap of
n sites from its end cap to the first tap of its own row or of the row that
shares its rail, and on the site grid no gap further along the row is wider.
R1 of the design review expected a distance of about 14 um, because it took a
diffusion at the start of a row to be a whole D from the nearest tap. That
holds only for rows without end caps.

Other modules take the distance from ``taps.chosen_distance()``, and
``python -m epilay.studies.taps --tcl PATH`` writes the ``tapcell`` command with it.
The distance holds only when tap_1 is also the end cap, so a flow must run that
command and never a platform's own ``tapcell`` script without
``-endcap_master``. A distance off the site grid can fail before the next site
is reached. At 30.0 um, for example, 2D rounds down to an odd count of sites,
and the merged taps of two inner rows are then 63 sites apart, as at 30.24 um.

The model has no macros or placement blockages. Rows that are cut around them
get further end caps and boundary rows, which the study does not cover, and
*Epilay architecture*, section Cell template, leaves the placed taps of the
routed block to sign-off's DRC. In ``signoff run signoff/epilay.toml`` at
commit 93674fb, the proving block placed with D = 29.76 um passed the drc
check of its routed GDS in the kit's KLayout deck and in Magic's full rules,
which hold LU.2 and LU.3.
