Etlay user guide
================

Etlay cells are placed in the rows of an sg13g2_stdcell block like any kit cell. Every cell is a whole
number of 0.48 um CoreSite sites wide and 3.78 um high, with its VSS and VDD rails on Metal1 along the
bottom and top edges. The substrate tap under VSS and the well tap under VDD run along the full width of
every cell, so a row of Etlay cells needs no tap cell. Signal pins are Metal1 shapes, each of which holds a
Via1 on one of the horizontal routing tracks (0.42 um pitch from the row's lower edge).

etl_dly2_1
----------

etl_dly2_1 is a two-stage delay cell. X follows A after the delay of a stacked inverter and an output
inverter sized like the sg13g2_inv_1 output stage, so the output slew does not depend on the internal
delay.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - description
   * - A
     - input
     - data in
   * - X
     - output
     - data out, X = A
   * - VDD
     - supply
     - 1.2 V rail
   * - VSS
     - ground
     - 0 V rail

.. list-table:: Devices (cells/etl_dly2_1/etl_dly2_1.cdl)
   :header-rows: 1

   * - device
     - drain, gate, source
     - type
     - W/L (um)
   * - MN1A, MN1B
     - n1, A, ns1 and ns1, A, VSS
     - sg13_lv_nmos
     - 0.30/0.13 each
   * - MP1A, MP1B
     - n1, A, ps1 and ps1, A, VDD
     - sg13_lv_pmos
     - 0.50/0.13 each
   * - MN2
     - X, n1, VSS
     - sg13_lv_nmos
     - 0.74/0.13
   * - MP2
     - X, n1, VDD
     - sg13_lv_pmos
     - 1.12/0.13

The cell is 4 sites wide (1.92 um), 7.2576 um² against 14.5152 um² for sg13g2_dlygate4sd1_1. The area is
the figure etl_dly2_1.area_um2 of ``signoff run signoff/etlay.toml``. Its delay, slew, capacitance and
power will be given by the Liberty files, which are not characterised yet.

The layout places, from left to right, the n1 contacts, the two stacked gates on A, one supply column
shared by both stages, the output gate on n1 and the X contacts. The input contact sits on a poly bar that
joins the stacked gates, and n1 reaches the output gate on Metal1 one track above the A pin.

Generating cells
----------------

The KLayout library Etlay holds the PCell dly, whose parameters are strings: stages ("2") and drive ("1").
Other values of the plan ("4" stages, drive "2") are refused with an error that names the parameter until
they are drawn. To build the GDS of every cell, run::

    make gds

which runs ``klayout -zz -r klayout/build_cells.py`` with the technology sg13g2 and writes
build/gds/CELL.gds, flat, with every port labelled on Metal1 in the top cell. To try other parameters,
name the family and its parameters::

    klayout -zz -r klayout/build_cells.py -rd names="dly:stages=2,drive=1" -rd out=build/try

A parameter that is not understood stops the build before anything is written.

Design rules
------------

Every rule value that the generator uses is kept in etlay/rules.py under the kit deck's own name (Act_a,
Gat_b, Cnt_c and so on), and a unit test reads each of them back from the kit's DRC deck. The row template
(rails, taps, implants and well) is kept in etlay/template.py. Layer numbers are read from the kit's layer
table, sg13g2.lyp, because sg13g2.map lists only the metal layers.
