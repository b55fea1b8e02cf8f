SUBCIA design review
=====================

The project's review table: each finding of the design review of the architecture (R1-R9) and each
case of the second review of the plan, with the run that shows where it stands and that run's
figure. Figures are from the whole sign-off run ``signoff run signoff/subcia.toml`` of 2026-12-26 on
commit 8d38617 (ngspice 45 on the SKY130 kit; the pre-amplifier as its extracted layout, every other
block as transistors on the schematic; 20 fixed-seed mismatch samples on cmrr and outdc, every
operating point of those runs from a power-up) unless another run is named. Corners: tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C), ff_hot (1.98 V, 70 C).

Findings R1-R9
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 24 40 14

   * - Rn
     - finding
     - run
     - figure
     - stands
   * - R1
     - X and Z devices at different Vds
     - ``cmrr`` and ``func`` at vcm 0.3 and 0.7 V; Z1 current printed (``iz1_*_na``); ``make cmrr-terms`` for the copies' Vds margins
     - all 120 cmrr runs: CMRR at least 72.58 dB (ss_cold vcm 0.7), with offset 68.74 dB (limit 66); func gain 39.71-39.89 dB; least Vds - Vdsat of the X and Z copies 43-66 mV in the probe runs (schematic, first-cut servo, an earlier ``make cmrr-terms``)
     - fixed in the circuit (copies' cascode gates track their own current, pairs' wells on VDD, ``doc/failures.md``); met
   * - R2
     - output DC budget
     - ``outdc``, +/-30 mV, every corner; OTA input error and CS voltage printed
     - err 12.84 mV worst (ff_hot sample 8; limit 20) over all 60 runs; OTA input error at most 0.475 mV (x 16.8 = 8.0 mV), VMID error at most 5.9 mV
     - met
   * - R3
     - leakage into FB at ff_hot
     - ``outdc`` at ff_hot, ``ijfb_pa``
     - net junction current into FB -0.077 pA at ff_hot against the 0.1 pA budget; the servo's own nodes: the split units' common sources NSC/POC leak 10.3/12.9 % of their branch current at 70 C (budget 1 %, ``doc/crossings.md``)
     - FB met; the servo's node budget open (``signoff/pending``: crossings)
   * - R4
     - X-loop phase margin measurable
     - ``xloop_pm``, broken at XS by double injection, one value a DDCC
     - 51.2-93.5 deg over DDCC1-4 and the three corners (limit 45); worst DDCC3 at ff_hot (the servo's larger input pair on TAP and VMID cost ~2.5 deg); DDCC1-2 87-93 deg with no lobe above the crossing since the nulling resistors were halved (``doc/failures.md``)
     - met
   * - R5
     - noise budget with servo and NMOS flicker
     - ``noise`` at tt and ss_cold, largest contributors printed
     - 9.01 uVrms tt, 8.74 ss_cold (limit 20, stretch 10)
     - met
   * - R6
     - power-up with EN high; IREF missing
     - ``startup`` (row); ``iref_absent`` (the project's rows ``iref_absent``, ``iref_absent_peak``; ``make iref-absent``)
     - ready 372 us tt, 500 us ss_cold, 329 us ff_hot (limit 1 ms); IREF absent (1 ms record): RDY 0, SHORT high, supply 0.45 uA tt, 0.37 uA ss_cold, 0.61 uA ff_hot, peak 0.61 uA ff_hot (limit 2 uA; 16.4, 6.0, 27.6 uA before the DDCCs' bias-absent hold)
     - start-up and IREF-absent current met; the Icarus reset test (row ``logic_reset``, ``make logic``): 0 unknown outputs over 12 power-up and reset scenarios
   * - R7
     - servo bypass with electrode offset
     - ``make bypass`` (tt)
     - current design, pre-amplifier extracted, the settle logic acting (``make bypass``, tt, 2026-12-26, the design of 8d38617): DC gain 39.73 dB; over +/-30 mV of offset X3 current -3.62 to +3.58 uA, VMID current -4.68 to +4.61 uA, supply 13.7-19.87 uA; recovery after BYP falls 24.4 ms (54 ms with the first-cut servo, 76.2 ms with FAST tied low). Before the CMRR changes: 39.6 dB, X3 -3.6 to +1.6 uA, VMID -4.7 to +2.6 uA, supply 13.1-18.3 uA, 76.3 ms
     - shown (note below)
   * - R8
     - one-sided gain losses, C_FB
     - ``ac`` and ``func`` at every corner; R3/R4 = 84/5 units in ``netlist/subcia.spice``
     - ac gain 39.93 tt, 39.94 ss_cold, 39.62 ff_hot dB; func 39.71-39.89 dB (limit 40 +/- 1)
     - met
   * - R9
     - sheet resistance and areas
     - the datasheet's area table (``make area``: device area and footprint from the netlists, the other blocks' drawn area estimated from the pre-amplifier's); ``signoff run signoff/preamp.toml`` (the drawn pre-amplifier)
     - pre-amplifier 90 468 um2 drawn (``preamp_core.area_um2``), 4.4 times its devices' footprint; the servo the largest block (112 200 um2 of devices, 9 300 of them CS, 48 400 the split output's units); the settle logic 986 um2 of cells (``make flow``)
     - shown (``doc/datasheet.md``); the blocks other than the pre-amplifier are estimates

Notes on the open findings
~~~~~~~~~~~~~~~~~~~~~~~~~~


- **R1.** The X and Z copies' cascode gates are now set from replicas of the output stage's own
  current (VCPZ from 1/10 of the pull-up's, VCNZ from 1/20 of the pull-down's), the copies are wider,
  and the input pairs' n-wells sit on VDD; the common-mode error's terms and the three changes of
  design are in ``doc/failures.md``. Every one of the 120 cmrr runs now finds its operating points
  (from a power-up, below) and meets its limit, with and without offset.
- **R6, IREF absent.** With no IREF every DDCC's bias is off and its class-AB gates were left
  floating; DDCC4, whose X devices drive VMID with no cascode, then conducted 16-27 uA from VDD to
  VSS. Each DDCC now holds its class-AB gates and their bias nodes off while its own bias is absent
  (a copy of its VBN branch against a fixed long-PMOS pull-up, ``doc/failures.md``). Figures above
  are from the whole run (rows ``iref_absent``, ``iref_absent_peak``, ``startup``).
- **R7.** The bypass run is at tt only (figures in the table). With BYP high and 30 mV of offset the
  supply reaches 19.87 uA, within the idd row's 20 uA (taken with the servo closed) by 0.13 uA. The
  servo's split output (the
  peaking's fix, below) moved its mirror nodes' poles from ~35 Hz to ~1 kHz, so when FAST ends the
  OTA's nodes follow its tail within a few ms: OUT's mean dips 17 mV where it dipped ~0.5 V, and
  settle from EN is 27.6 ms (54.1 ms before) and recovery after BYP 24.4 ms (``doc/failures.md``).

Cases of the second review of the plan
---------------------------------------

Each case was found by reading the plan; each is entered here with what was run to show it and
where it stands.

1. CMRR with electrode offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

With mismatch the offset is not the only term. Before the changes of this round the whole run's
worst CMRR with offset was 55.6 dB (ff_hot, vcm 0.3 V) and without 59.6 dB, because the X stage's
pull-up copies sat in triode and the input pairs' Vds collapsed at the bottom of the common-mode
range. After them (``doc/failures.md``: input pairs' n-wells on VDD, wider copies with cascode gates
that track their own current), in the whole run with the pre-amplifier extracted, CMRR with offset
is at least 68.74 dB (ss_cold, vcm 0.7 V, the input pairs' term) and without offset 72.58 dB, over
all 120 runs, each with its operating points from a power-up; both rows are met.

2. CLK stopping during the FAST count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

If CLK stops during the 512-cycle FAST count, the count freezes with FAST = 1 and the servo's
high-pass corner stays at 160-400 Hz until EN is cycled or CLK returns. The case holds by reading:
the planned ctrl counts only on CLK and has no other way to end FAST.

Run: the settle logic's self-checking bench (``benches/logic/tb_logic.sv``, row ``logic_bench``,
``make logic``) stops CLK after 100 of the 512 cycles: FAST stays 1 for the 20 ms that CLK is
stopped, and the count runs on, 512 cycles in all, when CLK returns; the case holds as described.
The rule for the chip (CLK runs for all of EN = 1 or none of it) is in ``doc/ctrl.md`` and under
the CLK pin of ``doc/datasheet.md``.

Review of the changed DDCC (CMRR changes and the bias-absent hold)
------------------------------------------------------------------

The DDCC of DDCC1-3 changed to close the CMRR rows: input pairs' n-wells on VDD, wider X and Z
copies, cascode gates VCPZ and VCNZ that track the output stage's own current, and the bias-absent
hold (``doc/failures.md``). A reviewer who had not worked on it read the changed plan against the
specification, the architecture's budgets and the earlier review, and ran operating points and
benches on a scratch clone (``signoff sim`` at the corners named; the extracted pre-amplifier where
said). Its findings, and where each stands:

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 32 24

   * - n
     - severity
     - finding (evidence)
     - fix or reason for none; the run that covers it
     - stands
   * - D1
     - blocking
     - X-loop lobe: with the extracted pre-amplifier at ss_cold DDCC1's loop gain rose to +1.1 dB at
       1.33 MHz (20 deg; a 50 nA step into XS rang at 1.6 MHz); the same bench failed its operating
       point on the schematic
     - nulling resistors RZN/RZP L 400 -> 200 (a gate-tie CGG of 20 x 20 um first, which alone left
       the lobe at -0.01 dB); ``xloop_pm`` extracted at tt, ss_cold, ff_hot: no lobe, loop gain at most
       -5.5 dB above 0.6 MHz, DDCC1-2 87-94 deg, DDCC3 53 deg (ff_hot)
     - fixed
   * - D2
     - major
     - operating points more fragile (xloop at ss_cold, the nominal tt cmrr on the schematic, 2 of 5
       extracted cmrr samples)
     - the cause was gmin stepping's path through a latched branch that only its shunts create (case
       L1 below); the cmrr and outdc benches now find every operating point by plain Newton from a
       power-up's end state; the sign-off run on 8d38617 measures all 120 cmrr and 60 outdc runs
       (``gminfactor=3`` stays in the options for the benches that still step gmin)
     - fixed (the bench)
   * - D3
     - major
     - the kit's skew corner sf starves the class-AB stage (42 uA whole-amplifier supply at sf 1.8 V;
       the floating source carries 1-4 nA); already so before the change; the fold current is the
       difference of 14 NMOS sink units and 11 PMOS tail units
     - none yet: sf is not one of the specification's corners; a fold current set by a ratio of one
       device type is the fix named; the crossings table lists the corners that were run. A wider
       margin alone (sinks 14 -> 18 units, fold current 0.75 -> 1.75 IB) was built and reverted:
       the pre-amplifier's gain fell to 12.98 dB at ff_hot (extracted, ``signoff run
       signoff/preamp.toml``; 14.56 dB on the schematic with the fold mirror at twice its width) and
       the L=20 sink rows widened the layout by 81 um; the fold branch has to be re-sized with the
       current (``doc/failures.md``)
     - open
   * - D4
     - major
     - with the wells on VDD the pairs' body bias moves 0.33 V over the common-mode range; the kit's
       mismatch model varies the threshold only, so a body-coefficient mismatch (estimated -67 to
       -72 dB of conversion) is not in any simulated figure
     - none yet: a bootstrapped well (tail plus a fixed shift) or a budget line; not simulated
     - open
   * - D5
     - minor
     - the tracking replicas have no cascode, so their current is unbounded when X rails (21.7 uA
       for one cell with XS 10 mV off)
     - none: in the product's states it stays bounded (BYP at +/-30 mV 19.0-19.8 uA; +/-0.3 V
       electrode overload 32.5-33.1 uA, replicas 3.6 uA of it)
     - accepted
   * - D6
     - minor
     - matching of the tracking devices (MPZ sigma ~8 mV into VCPZ; replicas at Vds ~1 V against the
       copies' ~0.15 V, ratio 1/7.6-1/8 for 1/10; replicas at row ends with no dummy)
     - the sampled margins hold (least Vds - Vdsat 43-66 mV in the probe runs, ``make cmrr-terms``);
       dummies beside the replicas are a layout item
     - open (layout)
   * - D7
     - minor
     - the hold's pull-up (pfet W=0.42 L=20) fails the kit model's check at ss (Pclm not positive),
       hidden by the sign-off's ``ng_nomodcheck``; the hold releases at 8-40 % of the nominal IB
     - pull-up segments W=0.6: IREF-absent 0.45/0.37/0.61 uA (tt/ss_cold/ff_hot), start-up 317/500/139
       us, same as before; a slow IREF ramp is not simulated
     - fixed (release point: open)

Review of the operating points and the servo's high-pass
---------------------------------------------------------

Two gaps that kept the amplifier's main figures unsigned after the corners-and-layout work, each with
its failing case, its cause and the runs that cover it now.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 30 14

   * - n
     - failing case
     - cause
     - fix; the runs that cover it
     - stands
   * - L1
     - 31 of 120 cmrr runs and 12 of 60 outdc runs ended with no operating point (sign-off run on
       692deff), mostly the same samples at every corner (tt vcm 0.3 V: 4, 6, 7, 8, 12, 16, 17, 20)
     - not a state of the circuit: a power-up transient from nothing ends in the working state in
       failing and passing samples alike; the latched branch (VMID and OUT at the rail, FB at 0 V)
       exists only under gmin stepping's shunts, which collapse each DDCC's nA-level sink bias VBN so
       that nothing drives GP
     - the cmrr and outdc benches power the amplifier up (``benches/inc/powerup.spice``: supply and
       EN from 0 V in 1 us, CLK held low, 300 ms, Gear), read its end state back as ``.nodeset``
       lines of a second pass and find every operating point by plain Newton; the post step fails a
       run whose OUT or VMID drifts over 0.2 mV in the last 50 ms (at most 0.052 mV); every later
       operating point must keep VMID within 50 mV of VDD/2 and OUT within 20 mV of the power-up's
       end (at most 0.25 mV). Sign-off run on 8d38617: 120 of 120 cmrr runs, 60 of 60 outdc runs;
       another draw (``--seed 7``) in ``doc/failures.md``. On the schematic the power-up stops
       (``make cmrr-schematic``, open in ``signoff/pending``)
     - fixed (extracted); schematic open
   * - P1
     - the high-pass peaked 2.20 dB (ff_hot; 2.10 tt, 1.90 ss_cold) at ~33 Hz: baseline ringing
       after each electrode step, 1.6 dB more gain at 50 Hz than at 1 kHz
     - the servo OTA's weak-inversion mirror nodes (4 000-10 000 um2 of gate at ~200 pA) put poles
       near 20-35 Hz, not far above the loop's ~12 Hz crossover; the phase margin (66 deg) did not
       show it
     - the OTA's mirrors at 16 times the first cut's current, each side's copy split by 22 equal
       common-gate units (one to FB, 21 to the rail): the nodes' poles near 1 kHz while gm stays 1.08-1.23 nS on 18.6 pF
       of cap_mim_m3_1; sign-off run on 8d38617: hp_peak 0.370 / 0.339 / 0.386 dB (tt / ss_cold /
       ff_hot), hp_corner 8.73-9.52 Hz, servo_pm 86.9-87.6 deg, out_dc 12.84 mV, settle 27.6 ms.
       Costs: OTA offset sigma 0.295 mV against 0.212 mV (60 samples, ``servo_dc``), the split units'
       common sources leak 10-13 % of their current at 70 C (``doc/crossings.md``), ~70 000 um2 more
       gate (``doc/failures.md``)
     - fixed; leakage budget open
