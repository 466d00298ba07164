Larger replica left a systematic offset
=======================================

Symptom
-------

The replica XMR was redrawn at four times the detector's area with the
same W/L and the same model bin: strings of two w=12.75 l=2.5 fingers in
series, four strings in parallel. With mismatch off, the quiet detector
output (rep - det) then read +7.55 mV at ss_cold, +10.49 mV at tt and
+12.21 mV at ff_hot, against zero for the matched pair. The runs were
operating points of the schematic howl_det with its howl_bb and howl_bias
at each corner, from scratch decks that were not kept.

Cause
-----

The kit's nfet_01v8_lvt at l=2.5 carries more current as its drain voltage
rises. A DC deck of XMD against the strings alone at tt, with the gate set
for 0.47 uA in XMD, gave a string current 7 % above the pair at a drain
voltage of 0.2 V, equal near 0.85 V and 4 % below it at 1.3 V, a slope of
about 10 % per volt. The lower finger of each string sits at some tens of
millivolts and misses that rise. The detector output sits at 1.03 to
1.60 V across the corners, and the diode load carries about a sixth of the
branch current, so each percent of pair current moves the output by some
2 mV. Since det follows vdd, the same slope would also turn supply
changes into offset.

Other shapes of the same area did no better, as the table below shows.
Trimming the string width cannot null a spread of 4.7 mV over the corners.

.. list-table::
   :header-rows: 1

   * - Replica
     - ss_cold
     - tt
     - ff_hot
   * - Two in series, four strings (4x area)
     - +7.55 mV
     - +10.49 mV
     - +12.21 mV
   * - Three in series, six strings (9x area)
     - +9.52 mV
     - +13.79 mV
     - +16.35 mV
   * - Two fingers of w=25.5 l=5, next bin (4x area)
     - -47.66 mV
     - -41.94 mV
     - -38.04 mV
   * - Two fingers of w=20.15 l=3.95, same bin (2.5x area)
     - -40.05 mV
     - -34.88 mV
     - -31.54 mV

Shorter fingers do not restore the rise either: a single finger of l=0.5
rises only 11 % per volt faster than one of l=2.5.

Fix
---

None within the present current. XMR stays two fingers of w=12.75 l=2.5,
the same as XMD. A replica with exactly the detector's current density and
drain voltage needs four times the current as well: XMR, XMLR, both bleed
levels and XCOR four times over. Over 200 copies at ss_cold (eight seeds
of 25, copies ahead of howl_bias, schematic) that gave a detector offset
sigma of 5.10 mV and a chain sigma of 5.63 mV, against 6.55 mV and
6.96 mV for the same copies today, with no systematic offset. It costs
1.41 uA at tt, which breaks the 3.5 uA stretch row of the listening
current. At twice the current (0.47 uA more) the same copies gave 5.63 mV
and 6.10 mV.

The detector's share of the spread over those copies, taken by raising one
group's mult sixteen times (the mismatch of four times W and L with the
operating point unchanged), is listed below for ss_cold.

.. list-table::
   :header-rows: 1

   * - Devices
     - Share of the offset at the detector output
   * - XMD
     - 4.32 mV
   * - XMR
     - 4.51 mV
   * - Bleeds (XMSD, XMSR)
     - 1.79 mV
   * - Diode loads (XMLD, XMLR)
     - 0.95 mV
   * - Feed and pair mirror
     - 0.44 mV
   * - Stage 1 input pair (XM1, XM2)
     - 1.31 mV
   * - Stage 1 diode loads (XM4, XM5)
     - 1.45 mV
   * - Stage 1 cross-coupled loads (XM6, XM7)
     - 1.21 mV
   * - Stage 2 pair (XM8, XM9)
     - 0.43 mV
   * - Stage 2 loads (XM11 to XM14)
     - 0.20 mV

XMD and XMR alone set 6.24 mV, so no change elsewhere brings the chain
under 5.7 mV at ss_cold while the replica keeps the detector's area.
