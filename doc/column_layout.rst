Drawn column
============

The column is drawn by ``layout/column.py`` with gdstk, straight from the schematics: every
device takes its W, L and m from the SPICE line in ``ip/``, so a resized device redraws by
itself. Each block has its own drawing function, which names the devices of each row, so a
block whose circuit changes is redrawn in that function alone. ``make layout`` writes
``build/gds/column.gds``, and ``make picture`` renders ``doc/column.png`` from it.

.. image:: column.png

Floorplan
---------

The 16 bitcells sit at the top at a pitch of 4.5 um, each on its own wordline. The periphery
is placed below them in the order precharge, sense amplifier and column I/O. All of it fits
within one column pitch. The pitch is the widest row, widened by one riser slot at a time
until every met3 riser fits, which gives 12.91 um for the present circuit. The column is
136 um tall.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - block
     - rows, top to bottom
     - height
   * - precharge
     - NMOS: BLT link, equaliser, BLB link
     - 6.1 um
   * - sense amplifier
     - heads, full-on and rest PMOS; MP1 and MP2; MN1 and MN2; feet, fire and full-on NMOS;
       rest and link NMOS
     - 36.5 um
   * - column I/O
     - read PMOS and local inverters; write stacks, read NMOS and local inverters
     - 19.6 um

Bitcell
-------

- The access device (nfet_g5v0d10v5) is at the left of the column, inside one HVI marker that
  covers every cell and dummy. Its drain reaches BLT through local interconnect.
- The MIM store is centred on the column, on a met3 bottom plate that all 16 cells share and
  that is tied to VSS. The store node climbs through met2 to a met3 island and reaches the top
  plate through a met4 strap. The island keeps 1.34 um from the MIM and 1.2 um from the bottom
  plate, which sets the cell's width.
- The dummies are the mirror image of the access devices at the right, with gate and source
  on VSS, so BLB carries the same drains as BLT. A substrate tap sits under each dummy.

Bitlines
--------

In the array BLT and BLB run in met1, as far below the bottom plate as they can be, with a
VSS line on each side of each. The wordlines cross them in met2. Under the array both
bitlines turn to met3 risers of the same length, with VSS between them and an empty slot on
the outside of each. Every periphery channel that holds one bitline holds a track of the same
length for each, with a VSS track between them and an empty track outside.

The wiring capacitance below is from ``signoff extract signoff/column.toml column`` (Magic,
capacitance only) on the column as drawn for the amplifier at W = 2 um, L = 1 um.

=====  ========  ========
net    to VSS    total
=====  ========  ========
BLT    30.6 fF   44.8 fF
BLB    31.3 fF   41.9 fF
=====  ========  ========

BLT carries 2.9 fF more than BLB, mostly to DL (the read switch is on BLT alone), VBLP and
the second inverter's sense lines. BLT and BLB couple by 2.8 fF.

Periphery rows
--------------

- Each device is one finger, with its source on the left and its drain on the right, so all
  devices of a row have the same orientation. Gates are contacted on one side of the row and
  sources and drains on the other, and each side has its own channel of met2 tracks.
- Every net has one track in each channel it reaches. A met3 riser joins the tracks of a net
  that reaches more than one channel. Ports that are shared by every column run the full
  width of the column, so columns abut. CSEL, WDATA and DL differ from column to column and
  stop short of the edges.
- MP1 with MP2 and MN1 with MN2 are each drawn as ABBA, each device halved, with dummy poly
  at both ends of the run. The precharge's NMOS form one run with dummy poly at its ends.
- Every row has a substrate or well tap at each end.

Ports
-----

================  ====================================
port              label
================  ====================================
wl0 to wl15       met2, at the left edge
every other port  met2, on the port's highest track
================  ====================================

Checks
------

``signoff run signoff/column.toml`` runs DRC (the kit's KLayout deck and Magic's full rules),
LVS (Magic and netgen), the extraction and the column bench. The planted layout fault
straps the dummies' drains to BLT, which LVS must refuse.
