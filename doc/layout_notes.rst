Layout notes
============

The half of the track-and-hold, ``sampler_half``, is drawn by layout/sampler_half.tcl from the switch and mimarray
generators, the guardring generator's ring plans and kit transistors. Its floorplan is described in the README under
Layout of the half. This note gives what the drawn half measures, how the extracted half compares with the schematic,
and what the whole block would take. Every figure below comes from commit 5d0a322.

Area
----

``signoff run build/half.toml --only lvs,drc,pex`` (a configuration that includes the limits file and lists only
``sampler_half``) gave drc, lvs and pex PASS and ``sampler_half.area_um2 = 726.85``, a bounding box of 32.19 um by
22.58 um. The area goes to three columns:

.. list-table::
   :header-rows: 1

   * - column
     - width
     - contents
   * - left
     - 13.3 um
     - the deep n-well with MS and the BP row, its n-well ring (1.78 um on each side), and CB and CW side by side over it
   * - channel
     - 10 trunks at 0.66 um, 1.0 um of margin on the left and 1.4 um on the right
     - the right-hand margin holds the metal2 to metal4 stacks of the tracks from the right
   * - right
     - 11.5 um
     - MC, the VSS row and the pfet row stacked, each row in its ring with its tracks

Most of the height of each row is tracks. The BP row has 5 tracks at 0.44 um below a row of devices 1.3 um tall and
5 above it, the VSS row 4 and 2 at 0.64 um, and the pfet row 5 and 4 at 0.64 um. Neighbours that share a net (N, NX,
PM, and BP, M, VDD, NW, T and X where two devices meet) are joined under their row on metal1, so that a net of only
two neighbouring terminals needs no track.

The drawing took 2 s. Switch widths of 0.84 um and 2.52 um, and capacitor sides of 8.0 um and 6.0 um, redraw clean
in drc with no edit, and differ from the schematic in lvs only by the sizes.

Projection of the block
-----------------------

The block holds two halves, mirrored, the hold capacitor array and the clock chain. The hold array of the schematic,
eight 2.17 um units in common centroid with a ring of dummy units, drawn by mimarray as two rows of four
(``mimarray harr {w 2.17 l 2.17 rows 2 columns 4 ... dummies 1 shield metal2}``), is 20.07 um by 16.96 um. The
clock chain is not drawn. From the sizes of its 22 transistors (MRS alone is 0.42 um by 18 um) and of CREF, a 4 um
MIM unit in a 5.2 um by 6.2 um cell, it is estimated at about 120 um² with its rings.

The floorplan places the hold array between the two halves, so that each output reaches its half's OUT bar
directly, and the clock chain in a strip 20 um wide under the array, with its phases running out to both halves
through their channels.

.. list-table::
   :header-rows: 1

   * - part
     - width
     - height
   * - half, OUTP side
     - 32.19 um
     - 22.58 um
   * - hold array over the clock strip
     - 20.07 um
     - 16.96 um plus at most 5.6 um
   * - half, OUTN side, mirrored
     - 32.19 um
     - 22.58 um
   * - block
     - 84.45 um
     - 22.58 um

The projected bounding box is 84.45 um by 22.58 um, or 1907 um², against the 2000 um² of the area row. That leaves
93 um² for the wiring between the parts, and it holds only if the clock chain fits a strip of 20 um by 5.6 um, which
asks for a chain drawn densely, near the 120 um² of its devices and rings. CREF, a 4 um MIM unit in a cell of 5.2 um
by 6.2 um, does not fit that strip as drawn by mimarray, so it must go beside the array or into an empty corner of a
half.

Drawn the way the half is drawn, in rows inside rings with their tracks and a channel, the chain would take far
more. Its nfet row alone would be about 34 um long with MRS, and at the half's density (727 um² for 22 transistors
and two capacitors) it would take 300 to 450 um². The sum of the parts would then be 2100 to 2250 um² before any
wiring between them, over the limit. The floorplan of the block is therefore not settled. It needs either a clock
chain drawn several times more densely than the half, or a smaller half, and the next drawing of the half should
look for area in the tracks first, because most remaining tracks carry nets that leave their row.

Parasitics
----------

``signoff extract signoff/sampler.toml sampler_half`` gives a flat netlist with the schematic's net names. The total
capacitance on each internal net, from summing every C card at the net:

.. list-table::
   :header-rows: 1

   * - net
     - total
     - largest part
   * - BP
     - 42.7 fF
     - 20.3 fF to VDD, the junction of the isolated p-well with the deep n-well and its ring
   * - NW
     - 26.4 fF
     - 15.5 fF to VSS, the junction of the NW well with the substrate
   * - G
     - 17.0 fF
     - 3.8 fF to X
   * - X
     - 11.4 fF
     - 3.8 fF to G
   * - T
     - 9.9 fF
     - 3.8 fF to BP

The two well junctions are in the layout only, because the schematic has no deep n-well and no well of its own for
NW. Both grow with the area of their wells.

Extracted half against the schematic
------------------------------------

``make extracted-benches`` ran the track, droop and stress benches on the block with both halves taken from the
extraction above, and on the schematic, at ff_cold, ff_hot and ss_hot: 18 runs in 228 s on 8 cores. The coupling from
each input to the output is 0.2644 fF from IN and 0.2644 fF from INX, so the mirrored switches cancel their
feedthrough to the extraction's last digit. IN to INX is below the extraction's threshold.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - row
     - extracted, ff_cold / ff_hot / ss_hot
     - schematic, ff_cold / ff_hot / ss_hot
   * - track
     - bandwidth (GHz)
     - at least 1
     - 3.709 / 3.040 / 1.639
     - 3.916 / 3.774 / 2.039
   * - droop
     - droop (mV)
     - at most 1
     - 18.37 / 14.95 / 3.806
     - 0.047 / 0.174 / 0.042
   * - droop
     - step error (mV)
     - at most 1
     - 0.188 / 0.149 / 97.14
     - 0.033 / 0.041 / 0.028
   * - droop
     - switched droop (mV)
     - at most 1
     - 18.56 / 15.75 / 5.526
     - 0.049 / 0.181 / 0.034
   * - stress
     - largest voltage (V)
     - at most 1.95
     - 2.029 / 2.025 / 1.876
     - 1.946 / 1.941 / 1.775
   * - stress
     - nfet body lead (V)
     - at most 0.3
     - 0.271 / 0.247 / 0.322
     - 0.097 / 0.091 / 0.124
   * - stress
     - pfet well lead (V)
     - at most 0.1
     - 0.139 / 0.135 / 0.166
     - 0.083 / 0.072 / 0.066

The bandwidth keeps its margin over 1 GHz at ss_hot. Every other row is missed on the extracted half: the droop and
the switched droop by more than ten times at the fast corners, the step error by 97 times at ss_hot, the largest
voltage at both fast corners, the nfet body lead at ss_hot and the pfet well lead at all three corners. The thd and
offset benches are not part of ``make extracted-benches``. With both halves extracted, THD fails at ss_cold and
ss_hot, and the offset sigma fails at ss_hot and lies at the limit at ss_cold.

The probes of the first layout of the half (their own README under study/probes) add the extracted well loads to
the schematic as linear capacitors, 56 droop and stress runs at ff_cold and ss_hot. The load on BP alone reproduces
the droop at ss_hot (6.0 mV against 3.8 mV) and the nfet body lead, because MBH (0.5 um) then grounds BP too slowly
after the hold edge. It does not reproduce the droop at the fast corners (0.04 mV against 18.4 mV), the step error
at ss_hot (0.03 mV against 97 mV) or the pfet well lead, which the load on NW lowers rather than raises. The
extracted devices with every extracted capacitor removed meet every row, so those figures need the extracted
devices and their capacitances together. The junctions of the drawn devices and the wiring on G, X and T (17.0,
11.4 and 9.9 fF) are not tested yet. One lead is in the device cards: the extraction gives MDO, whose body is BP, a
source junction of 1.46 um² and 13.6 um on OUT, where the schematic gives it 0.18 um². The extraction hands the
whole diffusion of a net to one of its devices, here including the part of OUT on MC in the substrate, so OUT's
junction to BP is overstated, and a falling BP then drags OUT in hold. Whether this accounts for the fast-corner
droop is not tested. A wider MBH (2.0 um) brings the extracted half's droop under 1 mV at both corners but leaves
the 97 mV step error and takes the largest voltage to 2.067 V, so it is not the remedy alone.

These rows are judged on the layout only when the whole block is drawn. Until then they stay on signoff/pending
with their schematic figures and the corners at which they fail with both halves extracted. Before the block is
drawn, the cause of the step error and of the fast-corner droop must be found on the extracted half, and the design
review must decide on MBH and on the wells. The schematic should carry the two well junctions so that its figures
keep their meaning.
