* SUBCIA bench frame, shared by the whole-amplifier decks (a bench part, not IP).
* Electrodes: common mode ECM = vcm (+ a 50 Hz tone of vcmamp, + accm in .ac) and a differential
* source EDIF = voff (electrode offset, source voffs, which a deck may alter) + vsig sin(fsig)
* (+ acd in .ac), split +/- half onto the two
* electrodes; each reaches the chip through a 10 kOhm lead. The 50 nA reference comes from a bench
* current source with 1 GOhm output resistance. OUT carries the 10 pF load. CLK is the sensor chip's
* 32.768 kHz clock with 10 ns edges through 1 kOhm. The deck sets vdd's source, EN and BYP, and
* every .param used here.
vcmsrc ecm  0 dc {vcm} ac {accm} sin({vcm} {vcmamp} {fcm})
vdif   edx  0 dc 0 ac {acd} sin(0 {vsig} {fsig})
voffs  edif edx dc {voff}
eelp   elp  ecm edif 0 0.5
eeln   eln  ecm edif 0 -0.5
rleadp elp  inp 10k
rleadn eln  inn 10k
iref   vdd  iref 50n
rref   vdd  iref 1g
cload  out  0 10p
vclk   clk_s 0 pulse(0 {vdd} 5u 10n 10n 15.25u 30.52u)
rclk   clk_s clk 1k
