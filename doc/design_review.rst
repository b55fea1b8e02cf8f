SUBCIA: cases from the second review of the plan
================================================

Each case below was found by reading the plan; each is entered here with what was run to show it
and where it stands. Figures are from the schematic (ngspice through ``signoff sim`` or
``signoff run``), at the corner named.

1. CMRR with electrode offset
-----------------------------

With +/-30 mV of electrode offset the pre-amplifier's X1 or X2 carries 3 x 30 mV / 100 kOhm =
0.9 uA, sourcing on one side and sinking on the other, near the ends of its range at the
common-mode extremes. A 20 mV common-mode swing then moves the X copy ratio on one side only, which
is a differential error, while without offset the term is absent and the locked CMRR row can pass.

Run: the ``cmrr`` bench takes the common-mode gain at electrode offset 0, +30 mV and -30 mV (each
the worst small-signal gain over the 20 mV swing, vcm and vcm +/- 20 mV), at vcm 0.3 and 0.7 V.
The offset cases are held by the project's own row ``cmrr_50hz_offset`` (at least 66 dB, 20
fixed-seed samples, every corner). The case holds: at tt, vcm 0.3 V, with no mismatch, CMRR is
128 dB at zero offset and 71 dB with +/-30 mV (common-mode gain to OUT -86.7 dB against
-29.5 dB).

2. CLK stopping during the FAST count
-------------------------------------

If CLK stops during the 512-cycle FAST count, the count freezes with FAST = 1 and the servo's
high-pass corner stays at 160-400 Hz until EN is cycled or CLK returns. The case holds by reading:
the planned ctrl counts only on CLK and has no other way to end FAST.

The settle logic is not built (FAST is tied low), so nothing was simulated. The rule for the chip
(CLK runs for all of EN = 1 or none of it) is in the part's description, ``docs/ctrl.md``, and the
case stands on the pending list until ctrl and its bench exist.
