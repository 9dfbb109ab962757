Header inrush at release
========================

Design
------
The header now turns on in two stages. A soft-start stage of 140 um (HVT,
gate on pd) charges the gated rail alone at first, and its saturation current
sets the peak. The 1600 um main stage, which sets the droop, has its own gate
driven from pd through a weak stacked pull-down, so its gate falls over a few
nanoseconds and the stage joins once most of the rail is up. The MOS
decoupling is gone and the rail keeps its eight MIMs, about 20 to 25 pF with
the stand-in load.

Failure
-------
With one 1600 um stage switched hard by pd and 46 pF on the rail, the header
drew 48.5 to 101.7 mA from the always-on rail at release, against a bound of
30 mA (hdr bench on the schematic, 2026-12-23, worst at ff_cold).

Cause
-----
The whole header came on within the pd buffer's edge, so the rail charged
through about 1.5 to 3.3 ohm. Slowing one stage does not help much, because a
MOS header's current grows with the square of its gate overdrive and peaks at
about three times its average.

Fix
---
The peak is now the soft-start stage's saturation current, which varies by
about 2.3 times over the corners. We removed the MOS decoupling to bring the
rail's charge within reach of that current, since without it the droop on the
stand-in load moved by under 0.03 points. The main stage's pull-down is two
stacked devices to keep its leakage low while pd is high.

Measured with the hdr bench on the schematic, 2026-12-23:

.. list-table::
   :header-rows: 1

   * - corner
     - inrush_ma
     - rail_ns
     - droop_pct
     - leak_ua
   * - tt
     - 17.9
     - 3.03
     - 0.38
     - 0.0002
   * - ss_cold
     - 9.9
     - 3.85
     - 0.29
     - 0.00005
   * - ss_hot
     - 12.9
     - 4.55
     - 0.34
     - 0.017
   * - ff_cold
     - 22.0
     - 2.12
     - 0.45
     - 0.0005
   * - ff_hot
     - 21.4
     - 2.47
     - 0.40
     - 0.164

The peak drawn by the whole macro on the wake bench at ff_cold was 22.0 mA
(schematic, 2026-12-23). The leak bench reads 0.175 uA at ff_hot.

Note that the macro's own droop during an edge now has less decoupling behind
it. It has not been measured on the macro.
