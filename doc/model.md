# SUBCIA real-number model

`model/subcia.sv`, module `subcia_model`: a real-number SystemVerilog model of the whole amplifier for
chip-level simulation (Icarus 13, `-g2012`). It instantiates the settle logic `subcia_ctrl`
(rtl/subcia_ctrl.sv). Its ports are the chip's: `inp`, `inn` (V, after the 10 kOhm leads), `en`, `byp`,
`clk`, and `out` (V), `rdy`, `fast`.

## Equations

Each line is a block of netlist/subcia.spice; the file carries the same list beside the code.

| block | equation | parameters (bench) |
|---|---|---|
| pre-amplifier | VOD = A1 vd + A1CM vc; VOC = AOC vc | A1, A1CM, AOC (preamp) |
| servo capacitor | FB = VOM + vcs; (CS + CFB) dvcs/dt = i_ota - CFB dVOM/dt | CS, CFB (servo, stage2) |
| second stage | tau2 dy/dt = A2 (VOP - FB) + A2CM ((VOP + FB)/2 - VMID) - y; tau2 = 1/(2 pi F2) | A2, A2CM, F2 (stage2) |
| tap | V_TAP - VMID = KTAP y | KTAP (stage2) |
| servo OTA | i_in = GM (KTAP y - VOS), clipped to +/-ISLEW; tau_ota di_ota/dt = i_in - i_ota | GM, ISLEW, FP_OTA; x16 while FAST: GM_FAST, ISLEW_FAST, FP_OTA_FAST (servo) |
| SHORT | BYP or not RDY or not EN: vcs = 0 (FB = VOM), OTA off | |
| FB | within [0, VDD] | |
| output | OUT = VMID + y, within [0, VDD] | |
| RDY | T_RDY after EN rises, 0 while EN = 0 | T_RDY (bias_rdy) |

vd = inp - inn, vc = (inp + inn)/2 - VCM0, y = OUT - VMID. In band the servo holds the electrode
offset on CS and leaves OUT = VMID + VOS/KTAP (the OTA offset times R3/R3a through the tap). The loop
gain does not depend on A2 (KTAP A2 = 1 by the unit counts), and f_hp = GM/(2 pi (CS + CFB)) before
the OTA's pole, which lowers the -3 dB corner and lifts the gain above it (the transistors' peaking).

A fixed step DT: each pole (the second stage's, the OTA's) is discretised exactly for an input held
over the step, the integrator exactly for its current held over the step, and the loop is closed with
one step of delay. DT is 10 us for the 1 kHz tone and 50 us for the long record.

Not in the model: the OTA's finite DC gain and leakage, noise, the pre-amplifier's poles (above
200 kHz), the second stage's poles beyond R3 with the load (stage2 reads -51.7 deg at its -3 dB point,
one pole would be -45), mismatch (every parameter is taken at the nominal sample), the output's real
swing (the model clips at the rails), the small step that FAST's end gives the transistors' output (17 mV
of OUT's mean at tt in the settle run: the servo's nodes leave their FAST currents at different
rates; the model switches GM, ISLEW and FP_OTA at once; `doc/failures.md`), and the amplifier switched off: with EN = 0 the model holds SHORT and
keeps amplifying DC-coupled, where the transistors' bias is off.

## Parameter benches

`benches/model/model_bench.py`, a command bench of `signoff/subcia.toml`, runs each block deck with
the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (the pre-amplifier extracted, the other cells
on the schematic), two ngspice processes at a time, and shares nothing between runs:

| deck | block, in its place | figures |
|---|---|---|
| `benches/model/preamp.sp` | preamp_core with the bias cell, the leads, VMID, and DDCC3's stage with CS as its load (servo open, FB held by 10 GOhm) | a1 (1 kHz), a1cm, aoc (50 Hz) |
| `benches/model/stage2.sp` | DDCC3 with R4, R3a, R3b, 10 pF and the wire loads; Y1 through runit10, Y2 from a source | a2, f2_hz, ph2_deg, ktap, a2cm, cfb_y2_ff |
| `benches/model/servo.sp` | the servo cell alone with the bias cell (as benches/blocks/servo_dc.sp) | gm_ns, gm_fast_ns, vos_mv, islew_pa, islew_fast_pa, fp_ota_hz, fp_ota_fast_hz, cs_pf, cfb_servo_ff |
| `benches/model/bias_rdy.sp` | the bias cell with the SHORT logic on RDY, EN stepped | t_rdy_us |
| `benches/model/amp_ac.sp` | the whole amplifier, .ac from 0.1 Hz to 1 MHz (as benches/ac.sp) | gain_tr_db at 1 kHz, the sweep (compared with, never a parameter) |

The model then runs in Icarus (`benches/model/tb_model.sv`, every parameter passed with `-P`) on a
0.5 mV-peak 1 kHz tone; `gain_model_db` is its fitted amplitude over 0.1-0.2 s, and `gain_err_db =
|gain_model_db - gain_tr_db|`.

## Results

From the whole sign-off run `signoff run signoff/subcia.toml` on commit 8d38617 (2026-12-26; the
model bench at tt, ss_cold and ff_hot, model_ecg at tt). Parameters are from the block benches (the
pre-amplifier extracted, the other blocks on the schematic); the `tr_` figures and `gain_tr_db` are
the whole amplifier on transistors (pre-amplifier extracted, the rest schematic); `model_` figures
and `gain_model_db` are the model's.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamp_a1 | 5.987 | 5.990 | 5.868 |
| preamp_a1cm | 1.7e-9 | 2.1e-9 | 1.4e-9 |
| preamp_aoc | 1.9e-4 | 2.2e-4 | 1.7e-4 |
| stage2_a2 | 16.747 | 16.752 | 16.495 |
| stage2_f2_hz | 18 468 | 16 674 | 20 757 |
| stage2_ktap | 0.05952 | 0.05952 | 0.05952 |
| stage2_a2cm | 1.0e-4 | -4.5e-4 | 3.4e-4 |
| stage2_cfb_y2_ff | 320.9 | 335.1 | 310.5 |
| servo_gm_ns (FAST 0 / 1) | 1.175 / 18.03 | 1.228 / 17.73 | 1.081 / 17.10 |
| servo_islew_pa (FAST 0 / 1) | 75.7 / 1264 | 73.8 / 1192 | 77.3 / 1300 |
| servo_fp_ota_hz (FAST 0 / 1) | 171 / 1490 | 177 / 1478 | 165 / 1432 |
| servo_vos_mv | 0.029 | -0.0032 | 0.0071 |
| servo_cs_pf | 18.79 | 21.08 | 16.62 |
| servo_cfb_servo_ff | 1.07 | 1.25 | 1.01 |
| bias_t_rdy_us | 24.9 | 24.3 | 25.4 |
| model_fhp_hz (GM/(2 pi (CS+CFB))) | 9.78 | 9.12 | 10.16 |
| model_out_offset_mv (VOS/KTAP) | 0.49 | -0.053 | 0.12 |
| gain_model_db (model) | 39.953 | 39.962 | 39.642 |
| gain_tr_db (transistors) | 39.929 | 39.942 | 39.618 |
| **gain_err_db** (row model_gain, <= 0.3 dB) | **0.024** | **0.019** | **0.024** |
| high-pass -3 dB, model / transistors (Hz) | 9.26 / 9.32 | 8.68 / 8.73 | 9.45 / 9.52 |
| upper -3 dB, model / transistors (kHz) | 18.38 / 18.54 | 16.60 / 16.72 | 20.65 / 20.82 |
| high-pass peaking, model / transistors (dB) | 0.378 / 0.370 | 0.348 / 0.339 | 0.395 / 0.386 |

The last three rows are `model_hp_hz`, `model_bw_hz`, `model_hp_peak_db` (the model on 38 tones from
2 Hz to 40 kHz) against `tr_hp_hz`, `tr_bw_hz`, `tr_hp_peak_db` (the transistors' .ac sweep), both
read by `benches/post/subcia_meas.ac_figures`, the ac bench's own measurement; no row judges them.

The long record (bench model_ecg, tt, from the same sign-off run): 62 s of the ECG-like record of
`tests/cases/ecg_record.py` (72 beats a minute, R wave 1 mV) with +30 mV of electrode offset, run with
and without 20 mV of 50 Hz common mode; the first 2 s hold EN rising, RDY, FAST and the servo's
settling, the next 60 s are the record.

| figure | tt | row |
|---|---|---|
| record_s (carried without touching a rail) | 60 s | model_ecg_length, >= 60 s |
| hum_in_uv (50 Hz of the difference of the two runs, over the record, / the model's 1 kHz gain) | 0.011 uV | model_ecg_hum, <= 10 uV |

The hum figure rests on the pre-amplifier's common-mode gain at the nominal sample (a1cm 1.7e-9),
that is on its systematic part alone; the CMRR under mismatch is the `cmrr` row's, on the
transistors (72.6 dB worst over its 120 runs), and the model does not carry it.

![model response](model_response.png)

The model's gain at tt (`make model-plots`: tones through the model with the tt parameters of
`make model`'s run) over the transistors' .ac sweep from the same run (the pre-amplifier extracted).

![model ECG record](model_ecg.png)

OUT of the model at tt (`make model-plots`, from make model's model_ecg run with common mode): the
first 100 ms after EN rises (OUT at the rail while SHORT holds with +30 mV of offset, then FAST), and
4 s of the record. The 5-50 Hz high-pass of the specification shapes each QRS into a biphasic pulse.

## Planted fault

`tests/faults/servo_ref_pair_narrow.patch` draws the servo OTA's REF-side input device MPR at W=400
instead of W=4000. The servo bench reads servo_vos_mv = 131 mV at tt (against 0.029 mV), the model's
output sits at a rail and carries none of the record: `model_ecg.record_s` = 0 s (row
model_ecg_length), run by hand with `signoff sim signoff/subcia.toml model_ecg --corner tt` in a
patched copy; the sign-off run above caught it too (its fault check: 4 of 4 faults).

## Tests

`tests/test_model_meas.py` (the measurement code of benches/model/meas.py and the record generator)
and `tests/test_model_sv.py` (the model in Icarus against known answers: gain 100.2, the pole's
-3 dB, the servo's -3 dB corner, the offset's sign and size, clipping at both rails, BYP's DC
coupling and FAST's settling after BYP falls with and without CLK, and RDY and FAST around EN with
the self-checking `tests/cases/tb_model_en.sv`); both run in `make unit`.
