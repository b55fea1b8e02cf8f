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
134 dB at zero offset and 69 dB with +/-30 mV (``signoff sim signoff/subcia.toml cmrr --corner tt
--samples 0 --at vcm=0.3``).

With mismatch the offset is not the only term. In the whole sign-off run the worst CMRR with
offset is 55.6 dB (ff_hot, vcm 0.3 V), 64.1 dB at ss_cold and 63.4 dB at tt, and without offset
59.6 dB (ff_hot), 63.9 dB (ss_cold) and 66.1 dB (tt). The cause is the same: the X stage's pull-up
or pull-down copies reach triode (Vds 17-63 mV), so the Z copy follows X's voltage. Five attempts
at the Z mirror's cascode bias are recorded in ``docs/failures.md``; the fourth is kept (ss_cold
from 50.5 to 64.1 dB with offset, and a latched DC state removed). Both rows stay in
``signoff/pending`` with these figures.

2. CLK stopping during the FAST count
-------------------------------------

If CLK stops during the 512-cycle FAST count, the count freezes with FAST = 1 and the servo's
high-pass corner stays at 160-400 Hz until EN is cycled or CLK returns. The case holds by reading:
the planned ctrl counts only on CLK and has no other way to end FAST.

The settle logic is not built (FAST is tied low), so nothing was simulated. The rule for the chip
(CLK runs for all of EN = 1 or none of it) is in the part's description, ``docs/ctrl.md``, and the
case stands on the pending list until ctrl and its bench exist.
