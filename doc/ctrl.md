# ctrl: the settle logic (not built yet)

Planned as `rtl/subcia_ctrl.sv`, synthesisable SystemVerilog, simulated in ngspice through d_cosim
and built from sky130_fd_sc_hd by the stock OpenROAD flow. Until it exists, FAST is tied low in
`netlist/subcia.spice` and the CLK pin reads nothing; the servo then settles at its normal rate.

## Function
- Reset: rst_n = EN and RDY (asynchronous, no clock needed), so a power-up with EN high is held in
  reset until the bias is ready.
- FAST = 1 for 512 CLK cycles after reset is released, and again for 512 cycles after BYP falls
  (BYP synchronised in ctrl for the count only). Without CLK, FAST stays 0.
- Every state the register can hold outside the counting ones decodes to FAST = 0.
- SHORT is not ctrl's: SHORT = BYP or not RDY or not EN comes from the `shortlogic` cell, with no
  clock.

## Rule for the chip: CLK runs for all of EN = 1, or for none of it
CLK must either run for the whole time that EN is 1 or stay stopped for all of it. If CLK stops
during a FAST count, the count freezes with FAST = 1 and the servo stays 16 times too fast: the
high-pass corner sits at 16 x (10-25 Hz) = 160-400 Hz, outside the specification's 5-50 Hz, until
EN is cycled or CLK returns. A chip that gates CLK must do so only while EN is 0.

When ctrl is built, its bench holds a case with CLK stopped after 100 of the 512 cycles, which
must show FAST staying 1 (the behaviour this rule guards against) and the datasheet states the
rule under the pin description of CLK.
