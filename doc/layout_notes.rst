Layout notes
============

The half of the track-and-hold, ``sampler_half``, is drawn by layout/sampler_half.tcl from the switch and mimarray
generators, the guardring generator's ring plans and kit transistors. Its floorplan is described in the README under
Layout of the half. This note gives what the drawn half measures, how the extracted half compares with the schematic,
and what the whole block would take.

Area
----

``signoff run build/half.toml --only lvs,drc,pex`` on the half at commit ccde459 (a configuration that lists only
``sampler_half``, with the limits file included) gave drc, lvs and pex PASS and ``sampler_half.area_um2 = 1026.8``.
The bounding box is 34.70 um by 29.59 um. The area goes, roughly, to four parts:

.. list-table::
   :header-rows: 1

   * - part
     - size
     - note
   * - deep n-well column
     - 13.4 um by 19.3 um
     - MS, the BP row with its tracks, the n-well ring around the deep n-well (1.78 um on each side)
   * - channel
     - 11 trunks at 0.66 um, 1 um of margin on the left and 2 um on the right
     - the right-hand margin holds the metal2 to metal4 stacks of the tracks from the right
   * - right-hand column
     - 11.4 um wide
     - MC, the VSS row and the pfet row stacked, each row with a ring and its tracks
   * - capacitors
     - CB 6.7 um by 7.7 um, CW 5.2 um by 6.2 um
     - over the deep n-well and over the pfet row

Most of the height of each row is tracks: the BP row has 7 net tracks below and 5 above a row of devices
1.3 um tall.

Projection of the block
-----------------------

The block holds two halves, mirrored, the hold capacitor array and the clock chain. The hold array of the schematic,
eight 2.17 um units in common centroid with a ring of dummy units, drawn by mimarray as two rows of four
(``mimarray harr {w 2.17 l 2.17 rows 2 columns 4 ... dummies 1 shield metal2}``), is 20.07 um by 16.96 um, or 340 um².
The clock chain is not drawn. Its 22 transistors, of which MRS is 18 um long, and the 4 um MIM capacitor CREF are
estimated at 150 um² with their rings.

.. list-table::
   :header-rows: 1

   * - part
     - area
   * - two halves as drawn
     - 2054 um²
   * - hold array
     - 340 um²
   * - clock chain, estimated
     - 150 um²
   * - total before routing between the parts
     - 2544 um²

The projection is over the 2000 um² of the area row by about a quarter, before the routing between the parts, so
the half's floorplan must shrink, and not the limit. The half would have to come to about 700 um². The
largest savings in sight are in the tracks and the deep n-well:

- local nets (N, NX, PM and the drains and sources that two neighbouring devices share) joined on li or metal1
  between the devices instead of on tracks, which would take two or three tracks off the BP row;
- the BP row drawn as two shorter rows, or beside MS in the deep n-well, where the space to the right of MS now holds
  no device;
- CW and CB placed side by side over the deep n-well and the pfet row at the same height.

Parasitics
----------

``signoff extract signoff/sampler.toml sampler_half`` at commit ccde459 gives a flat netlist with the schematic's net
names. The total capacitance on each internal net, from summing every C card at the net:

.. list-table::
   :header-rows: 1

   * - net
     - total
     - largest part
   * - BP
     - 49.7 fF
     - 22.5 fF to VDD, the junction of the isolated p-well with the deep n-well and its ring
   * - NW
     - 28.6 fF
     - 17.8 fF to VSS, the junction of the NW well with the substrate
   * - G
     - 16.6 fF
     - 4.0 fF to X
   * - X
     - 12.7 fF
     - 4.0 fF to G
   * - T
     - 9.9 fF
     - 4.3 fF to BP

The two well junctions are in the layout only, because the schematic has no deep n-well and no well of its own for
NW. Both grow with the area of their wells, so a smaller deep n-well and a smaller pfet row also take capacitance off
BP and NW.

Extracted half against the schematic
------------------------------------

``make extracted-benches`` at commit ccde459 ran the track, droop and stress benches on the block with both halves
taken from the extraction above, and on the schematic, at ff_cold, ff_hot and ss_hot, 18 runs in 292 s on 8 cores.
The coupling from each input to the output is 0.2645 fF from IN and 0.2644 fF from INX, so the mirrored switches cancel
their feedthrough to within 0.1 aF. IN to INX is below the extraction's threshold.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - corner
     - extracted
     - schematic
   * - track
     - bandwidth (GHz)
     - ff_cold / ff_hot / ss_hot
     - 3.729 / 3.081 / 1.663
     - 3.916 / 3.774 / 2.039
   * - droop
     - droop (mV)
     - ff_cold / ff_hot / ss_hot
     - 16.72 / 13.24 / 2.851
     - 0.047 / 0.174 / 0.042
   * - droop
     - step error (mV)
     - ff_cold / ff_hot / ss_hot
     - 0.107 / 0.121 / 88.61
     - 0.033 / 0.041 / 0.028
   * - droop
     - switched droop (mV)
     - ff_cold / ff_hot / ss_hot
     - 16.88 / 13.77 / 3.684
     - 0.049 / 0.181 / 0.034
   * - stress
     - largest voltage (V)
     - ff_cold / ff_hot / ss_hot
     - 2.012 / 2.007 / 1.855
     - 1.946 / 1.941 / 1.775
   * - stress
     - nfet body lead (V)
     - ff_cold / ff_hot / ss_hot
     - 0.210 / 0.201 / 0.291
     - 0.097 / 0.091 / 0.124
   * - stress
     - pfet well lead (V)
     - ff_cold / ff_hot / ss_hot
     - 0.122 / 0.129 / 0.145
     - 0.083 / 0.072 / 0.066

The bandwidth keeps its margin over 1 GHz at ss_hot, and the nfet body lead stays just under its 0.3 V row
(0.291 V at ss_hot). The rest do not hold: the droop and the switched droop are far over their 1 mV rows at every
corner, the step error is 88.6 mV at ss_hot against its 1 mV row, the largest voltage passes the 1.95 V row at all
three corners, and the pfet well lead passes its 0.1 V row at all three. The pattern fits the 50 fF on BP. MBH, 0.5 um wide,
grounds BP at the hold edge, and with four times the schematic's load BP is still falling during the droop
bench's read window, and couples into OUT through the junctions of MS and MDO. In track, MBI has to carry the same
load up to the input, which at ss_hot it does not finish, so the next sample starts from the wrong body bias. The
load on NW likewise slows the lift of the n-well and lets T lead it, which the pfet well lead shows. These rows are
judged on the layout only when the whole block is drawn, and until then they stay on signoff/pending with their
schematic figures. The next drawing of the
half must cut the BP and NW junctions with the area, and the design review must decide whether MBH and MBI, or
CW, are sized again for the layout's loads.
